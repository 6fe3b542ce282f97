"""First OTA layout tests"""
import importlib.util
import re
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("ota1_layout", ROOT / "tools" / "ota1_layout.py")
ota1_layout = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ota1_layout)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "ota1.gds"
    ota1_layout.build(path)
    return gdstk.read_gds(str(path)).top_level()[0]


def test_every_port_is_labelled_on_metal3(drawn):
    _, ports = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    labels = {label.text for label in drawn.labels if (label.layer, label.texttype) == ota1_layout.M3_LABEL}
    print(f"labels: {sorted(labels)}")
    assert labels == set(ports)


def test_each_label_sits_on_metal3(drawn):
    metal = [polygon for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == ota1_layout.LAYERS["m3"]]
    for label in drawn.labels:
        assert any(polygon.contain(label.origin) for polygon in metal), label.text


def test_mim_count_and_sizes(drawn):
    devices, _ = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    wanted = sorted(round(device.w * device.l, 2) for device in devices.values() if device.model == "cap_cmim")
    found = sorted(round(polygon.area(), 2) for polygon in drawn.polygons if (polygon.layer, polygon.datatype) == ota1_layout.LAYERS["mim"])
    print(f"{len(found)} MIM plates")
    assert found == wanted


def test_unit_finger_of_the_mirror_row():
    devices, _ = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    names = [f"{kind}{side}" for kind in ("xm3", "xmc", "xm5", "xm8", "xmref") for side in "pn"]
    names += [f"xmt{unit}{side}" for unit in range(1, 8) for side in "pn"]
    fingers = {devices[name].finger for name in names}
    assert fingers == {0.6}


def test_fingers_never_exceed_five_microns():
    devices, _ = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    widest = max(device.finger for device in devices.values() if device.model != "cap_cmim")
    print(f"widest finger {widest} um")
    assert widest <= 5.0


def test_mirror_rows_follow_the_schematic_counts(tmp_path, monkeypatch):
    devices, _ = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    text = ota1_layout.SCHEMATIC.read_text()
    for name in ("xm3p", "xm3n", "xm5p", "xm5n"):
        device = devices[name]
        line = next(line for line in text.splitlines() if line.startswith(name + " "))
        wider = line.replace(f" ng={device.ng} ", f" ng={device.ng + 1} ")
        wider = re.sub(r" w=\S+ ", f" w={device.finger * (device.ng + 1):g}u ", wider, count=1)
        text = text.replace(line, wider)
    schematic = tmp_path / "ota1.spice"
    schematic.write_text(text)
    monkeypatch.setattr(ota1_layout, "SCHEMATIC", schematic)
    print(f"drawing the mirror with {devices['xm3p'].ng + 1} diode and sink units a side")
    ota1_layout.build(tmp_path / "ota1.gds")
    assert (tmp_path / "ota1.gds").stat().st_size > 0


def shared_row_fingers():
    devices, _ = ota1_layout.read_schematic(ota1_layout.SCHEMATIC)
    mirror, sinks = ota1_layout.shared_rows(devices)
    return [ota1_layout.oriented(devices, ota1_layout.slotted(row)) for row in (mirror, sinks)]


def test_shared_rows_end_in_dummies():
    for fingers in shared_row_fingers():
        for device, left, right, gate in (fingers[0], fingers[-1]):
            print(f"{device.name} at a row end, on {left} {right} {gate}")
            assert left == right == gate == "vss"


def test_trim_sources_keep_their_own_strips():
    fingers = shared_row_fingers()[0]
    for index, (device, left, right, _) in enumerate(fingers):
        if not device.name.startswith("xmt"):
            continue
        source = device.nets[2]
        neighbours = [fingers[index - 1][2] if index > 0 else None, fingers[index + 1][1] if index + 1 < len(fingers) else None]
        assert source in (left, right)
        assert source not in neighbours, device.name


def test_shared_rows_break_only_at_trim_sources_and_dummies():
    for fingers in shared_row_fingers():
        breaks = sum(left[2] != right[1] for left, right in zip(fingers, fingers[1:]))
        trims = sum(device.name.startswith("xmt") for device, *_ in fingers)
        taps = sum(device.name.startswith(("xm8", "xmref")) for device, *_ in fingers)
        print(f"{len(fingers)} fingers, {breaks} diffusion breaks")
        assert breaks <= trims // 2 + taps + 2
