#!/usr/bin/env python3
"""Mirror-node capacitance of an extracted netlist"""
import argparse
import sys
from collections import defaultdict
from pathlib import Path

from reduce_extracted import number

# zero-bias junction capacitance of the kit's lv models (bottom F/m2, STI edge F/m, gate edge F/m)
JUNCTION = {"sg13_lv_nmos": (0.97636e-3, 2.5279e-11, 3e-11), "sg13_lv_pmos": (0.86306e-3, 3.1915e-11, 2.7474e-11)}


def measure(lines, nets):
    wiring = {net: defaultdict(float) for net in nets}
    junction = {net: 0.0 for net in nets}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue

        # wiring capacitors, by the net at the far side
        if words[0][0] in "cC" and len(words) >= 4:
            for near, far in ((words[1], words[2]), (words[2], words[1])):
                if near in nets:
                    wiring[near][far] += number(words[3])
            continue

        # drain and source junctions at zero bias
        nodes = [word for word in words[1:] if "=" not in word]
        if words[0][0] not in "xX" or len(nodes) != 5 or nodes[-1] not in JUNCTION:
            continue
        values = {key: number(value) for key, value in (word.split("=", 1) for word in words[1:] if "=" in word) if key in ("w", "as", "ad", "ps", "pd")}
        bottom, edge, gate = JUNCTION[nodes[-1]]
        for net, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            if net in nets:
                junction[net] += bottom * values[area] + edge * values[perimeter] + gate * values["w"]
    return wiring, junction


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the capacitance of the mirror nodes in an extracted netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nets", nargs="+", default=["mirp", "mirn"])
    arguments = parser.parse_args(argv)
    try:
        wiring, junction = measure(arguments.netlist.read_text().splitlines(), set(arguments.nets))
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"mirror_capacitance: {error}")

    print(f"{arguments.netlist}")
    print(f"{'net':6} {'wiring':>8} {'to vss':>8} {'coupled':>8} {'junction':>9} {'total':>8}  (fF)")
    for net in arguments.nets:
        total_wiring = sum(wiring[net].values())
        if total_wiring == 0:
            sys.exit(f"mirror_capacitance: no wiring capacitor on {net}")
        to_ground = wiring[net].get("vss", 0.0)
        print(f"{net:6} {total_wiring * 1e15:8.1f} {to_ground * 1e15:8.1f} {(total_wiring - to_ground) * 1e15:8.1f} "
              f"{junction[net] * 1e15:9.1f} {(total_wiring + junction[net]) * 1e15:8.1f}")
        largest = sorted(((value, far) for far, value in wiring[net].items() if far != "vss"), reverse=True)[:4]
        print("       largest couplings: " + ", ".join(f"{far} {value * 1e15:.2f}" for value, far in largest))


if __name__ == "__main__":
    main()
