#!/usr/bin/env python3
"""gm/ID sizing tables for sg13_lv devices."""
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
OSDI = PDK / "libs.tech/ngspice/osdi"

CONDITIONS = {
    "tt": ("tt", 27.0),
    "ss_cold": ("ss", -20.0),
    "ff_hot": ("ff", 85.0),
}
LENGTHS_UM = [0.13, 0.3, 0.5, 0.7, 1.0, 2.0]
WIDTH_UM = 10.0
VDS = 0.3
FIELDS = ["ids", "gm", "gds", "cgg", "vdss", "vth"]


def deck(device, process, temp, length_um):
    sign = 1 if device == "nmos" else -1
    name = f"n.xm1.nsg13_lv_{device}"
    saves = " ".join(f"@{name}[{f}]" for f in FIELDS)
    area = WIDTH_UM * 0.3e-6 * 1e-6
    perim = 2 * (WIDTH_UM + 0.3) * 1e-6
    return f"""gmid sweep {device} L={length_um}u
.lib {MODELS}/cornerMOSlv.lib mos_{process}
.temp {temp}
vg g 0 0
vd d 0 {sign * VDS}
xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u as={area} ad={area} ps={perim} pd={perim}
.control
set num_threads=1
save {saves}
dc vg 0 {sign * 1.0} {sign * 0.01}
wrdata table.txt {saves}
.endc
.end
"""


def sweep(device, process, temp, length_um):
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        init = "\n".join(f"osdi '{OSDI}/{f}'" for f in ["psp103.osdi"])
        (work / ".spiceinit").write_text(init + "\n")
        (work / "sweep.sp").write_text(deck(device, process, temp, length_um))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work,
                                capture_output=True, text=True)
        table = work / "table.txt"
        if result.returncode != 0 or not table.exists():
            sys.exit(f"ngspice failed for {device} L={length_um}u:\n{result.stdout[-2000:]}")
        raw = np.loadtxt(table)
    vgs = np.abs(raw[:, 0])
    values = {f: np.abs(raw[:, 2 * i + 1]) for i, f in enumerate(FIELDS)}
    keep = values["ids"] > 1e-9
    ids = values["ids"][keep]
    return {
        "vgs": vgs[keep],
        "gm_id": values["gm"][keep] / ids,
        "id_w": ids / (WIDTH_UM * 1e-6),
        "gm_gds": values["gm"][keep] / values["gds"][keep],
        "ft_ghz": values["gm"][keep] / (2 * np.pi * values["cgg"][keep]) / 1e9,
        "vdsat": values["vdss"][keep],
        "vth": values["vth"][keep],
    }


def main():
    out = ROOT / "build" / "gmid"
    out.mkdir(parents=True, exist_ok=True)
    columns = ["vgs", "gm_id", "id_w", "gm_gds", "ft_ghz", "vdsat", "vth"]
    for corner, (process, temp) in CONDITIONS.items():
        for device in ["nmos", "pmos"]:
            rows = []
            for length in LENGTHS_UM:
                data = sweep(device, process, temp, length)
                for i in range(len(data["vgs"])):
                    rows.append([length] + [data[c][i] for c in columns])
            path = out / f"{device}_{corner}.csv"
            np.savetxt(path, np.array(rows), delimiter=",", fmt="%.6g",
                       header="l_um," + ",".join(columns), comments="")
            print(f"wrote {path.relative_to(ROOT)} ({len(rows)} points)")

    # print the design points the cells are sized from
    print("\ncorner device L_um | gm/ID=10,12,16,20: ID/W (uA/um), gm/gds, fT (GHz), Vdsat (V)")
    for corner in CONDITIONS:
        for device in ["nmos", "pmos"]:
            table = np.loadtxt(out / f"{device}_{corner}.csv", delimiter=",", skiprows=1)
            for length in LENGTHS_UM:
                part = table[table[:, 0] == length]
                order = np.argsort(part[:, 2])
                cells = []
                for target in [10, 12, 16, 20]:
                    row = [np.interp(target, part[order, 2], part[order, k]) for k in (3, 4, 5, 6)]
                    cells.append(f"{row[0]:6.2f} {row[1]:5.1f} {row[2]:5.1f} {row[3]:.3f}")
                print(f"{corner:8s} {device} {length:4.2f} | " + " | ".join(cells))


if __name__ == "__main__":
    main()
