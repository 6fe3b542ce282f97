#!/usr/bin/env python3
"""Reduction of an extracted netlist"""
import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZES = ("as", "ad", "ps", "pd")
COUPLING_FLOOR = 0.5e-15
GROUNDS = ("vss", "0")
UNIT = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not found:
        raise ValueError(f"cannot read the value {text}")
    return float(found.group(1)) * UNIT[found.group(2)]


def merged(lines):
    """Join transistors that share every terminal, model and finger size into one multi-finger device."""
    groups = OrderedDict()
    others = []
    dummies = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X") or not any("=" in word for word in words):
            others.append(("line", line))
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if not re.fullmatch(r"sg13_(lv|hv)_[np]mos", nodes[-1]):
            others.append(("line", line))
            continue
        if len(nodes) != 5:
            raise ValueError(f"a transistor needs four nodes and a model: {line}")
        drain, gate, source, bulk, model = nodes

        # drop dummies with every terminal on one net, as LVS does
        if drain == gate == source == bulk:
            dummies += 1
            continue
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        missing = [name for name in ("w", "l") + SIZES if name not in parameters]
        if missing:
            raise ValueError(f"{words[0]} has no {', '.join(missing)}")
        if "ng" in parameters or "m" in parameters:
            raise ValueError(f"{words[0]} is already a multiple device")

        # Drain and source swap along a shared-diffusion row, so the pair is kept in one order
        if source < drain:
            drain, source = source, drain
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        rest = tuple(sorted((name, value) for name, value in parameters.items() if name not in ("w",) + SIZES))
        key = (drain, gate, source, bulk, model, parameters["w"], rest)
        if key not in groups:
            groups[key] = {"name": words[0], "count": 0, **{name: 0.0 for name in SIZES}}
            others.append(("group", key))
        group = groups[key]
        group["count"] += 1
        for name in SIZES:
            group[name] += number(parameters[name])

    # write each group where its first finger stood
    text = []
    for kind, item in others:
        if kind == "line":
            text.append(item)
            continue
        drain, gate, source, bulk, model, width, rest = item
        group = groups[item]
        count = group["count"]
        words = [group["name"], drain, gate, source, bulk, model, f"w={number(width) * count:.6g}", f"ng={count}"]
        words += [f"{name}={group[name]:.6g}" for name in SIZES]
        words += [f"{name}={value}" for name, value in rest]
        text.append(" ".join(words))
    return text, sum(group["count"] for group in groups.values()), len(groups), dummies


def grounded(lines, floor=COUPLING_FLOOR):
    """Move coupling capacitors under the floor to ground at both ends, keeping each net's total."""
    kept = []
    to_ground = OrderedDict()
    moved = 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("C") or len(words) != 4:
            kept.append(line)
            continue
        name, first, second, value = words
        farad = number(value.lower().rstrip("f") + "f") if value.lower().endswith("ff") else float(value)
        if first in GROUNDS or second in GROUNDS or farad >= floor:
            kept.append(line)
            continue
        moved += 1
        for node in (first, second):
            to_ground[node] = to_ground.get(node, 0.0) + farad
    ends = [index for index, line in enumerate(kept) if line.lower().startswith(".ends")]
    if to_ground and not ends:
        raise ValueError("the netlist has no .ends to place the grounded capacitors before")
    added = [f"Cground{index} {node} vss {farad:.6g}" for index, (node, farad) in enumerate(to_ground.items())]
    if ends:
        kept[ends[-1]:ends[-1]] = added
    return kept, moved


def main(argv=None):
    parser = argparse.ArgumentParser(description="join parallel fingers and ground small couplings of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    arguments = parser.parse_args(argv)
    try:
        lines, fingers, devices, dummies = merged(arguments.source.read_text().splitlines())
        lines, moved = grounded(lines)
    except (OSError, ValueError) as error:
        sys.exit(f"reduce_extracted: {error}")
    header = (f"* Generated by tools/reduce_extracted.py from {arguments.source}, parallel fingers joined "
              f"and coupling under {COUPLING_FLOOR * 1e15:g} fF grounded")
    arguments.target.write_text("\n".join([header] + lines) + "\n")
    print(f"wrote {arguments.target}: {fingers} fingers in {devices} devices, {dummies} shorted dummies dropped, "
          f"{moved} coupling capacitors grounded")


if __name__ == "__main__":
    main()
