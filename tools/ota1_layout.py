"""First OTA layout"""
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "ota1.spice"
GRID = 0.005

LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "mim": (36, 0), "vmim": (129, 0),
          "topvia1": (125, 0), "topmetal1": (126, 0)}
M3_LABEL = (30, 25)

# device rules (um)
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.07
CONTACT_TO_GATE = 0.11
POLY_ENDCAP = 0.18
STRIP = 0.26
VIA = 0.19
ISLAND_GAP = 0.4
PSD_GATE_ENCLOSURE = 0.3
NWELL_ENCLOSURE = 0.31

# A finger's own diffusion in a shared row reaches past its gate by more than Act.c (0.23) and
# stops more than Gat.d (0.07) short of the next gate, so one finger of another width stays legal.
OVERHANG = 0.27

# routing pitches (um)
TRACK = 0.28
PITCH = 0.8
TRUNK_PITCH = 1.2
MIRROR_TRUNK_PITCH = 1.0
CAP_GAP = 5.0

# The mirror nodes set the OTA's second pole, so their tracks lie next to the devices with a
# quiet net between them, which keeps their stubs short and their coupling to each other low.
# Gate channels take them in the opposite order, so that both nodes see about the same wiring.
MIRROR = ("mirp", "vss", "mirn")

# The refresh kicks on cmref must not reach the bias pin, so ibias takes the tracks next to the
# devices with vdd beside it, on a shield track where the channel has no vdd of its own.
BIAS = ("ibias", "vdd")

# The CMFB control node is sensed through 150 fF per output, so it keeps quiet neighbours and
# equal wiring to both outputs. Its refresh nets stay away from it.
CMFB_CHANNEL = ("refreshpa", "refreshpb", "refreshp", "outp", "cmref", "cmfb", "vdd", "outn", "refreshn", "refreshnb", "refreshna")


def snap(value):
    return round(value / GRID) * GRID


def number(text):
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6}
    text = text.lower()
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text) * 1e6


@dataclass
class Device:
    name: str
    model: str
    nets: list
    w: float
    l: float
    ng: int

    @property
    def finger(self):
        return snap(self.w / self.ng)

    @property
    def pmos(self):
        return self.model == "sg13_lv_pmos"


def read_schematic(path):
    devices, ports = {}, []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].strip()
        if line.startswith(".subckt ota1"):
            ports = line.split()[2:]
        if not line.lower().startswith("x"):
            continue
        words = line.split()
        values = dict(word.split("=") for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        devices[words[0]] = Device(words[0], model, nets, number(values["w"]), number(values["l"]), int(values.get("ng", 1)))
    return devices, ports


class Drawing:
    def __init__(self, devices, ports):
        self.cell = gdstk.Cell("ota1")
        self.devices = devices
        self.ports = ports
        self.drawn = defaultdict(int)
        self.tracks = defaultdict(list)  # net: [(y, leftmost x, rightmost x)] of its Metal2 tracks
        self.taps = []  # (net, y, x) Metal1 lines that a trunk must reach

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), *LAYERS[layer]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def contacts_along(self, x0, x1, y):
        count = int((x1 - x0 - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6)
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        start = snap(x0 + (x1 - x0 - span) / 2)
        for index in range(count):
            left = start + index * (CONTACT + CONTACT_SPACE)
            self.box("cont", left, y - CONTACT / 2, left + CONTACT, y + CONTACT / 2)

    # transistor islands

    def island(self, x, y, device, fingers, nets=None):
        """Fingers of one device on one diffusion, sources at the even strips. Returns (width, terminals)."""
        drain, gate, source = nets or device.nets[:3]
        self.drawn[device.name] += 0 if nets else fingers
        width, length = device.finger, device.l
        pitch = length + 2 * CONTACT_TO_GATE + CONTACT
        right = x + fingers * pitch + 2 * CONTACT_ENCLOSURE + CONTACT
        top = y + width
        self.box("activ", x, y, right, top)
        terminals = []
        for strip in range(fingers + 1):
            centre = self.contact_strip(x + CONTACT_ENCLOSURE + strip * pitch, y, width)
            terminals.append(("sd", source if strip % 2 == 0 else drain, centre, y))
        for finger in range(fingers):
            left = x + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE + finger * pitch
            self.box("poly", left, y - POLY_ENDCAP, left + length, top + POLY_ENDCAP)

        # tie the fingers with a bar and contact it
        first_gate = x + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE
        last_gate = first_gate + (fingers - 1) * pitch + length
        middle = snap((first_gate + last_gate) / 2)
        bar = (min(first_gate, middle - 0.15), max(last_gate, middle + 0.15))
        self.box("poly", bar[0], top + 0.18, bar[1], top + 0.48)
        self.box("cont", middle - CONTACT / 2, top + 0.25, middle + CONTACT / 2, top + 0.41)
        self.box("m1", middle - STRIP / 2, top + 0.2, middle + STRIP / 2, top + 0.46)
        terminals.append(("g", gate, middle, top + 0.46))
        if device.pmos:
            self.box("psd", x - PSD_GATE_ENCLOSURE, y - PSD_GATE_ENCLOSURE, right + PSD_GATE_ENCLOSURE, top + PSD_GATE_ENCLOSURE)
        return right - x, terminals

    def shared_island(self, x, y, fingers):
        """Fingers on one diffusion, a gate head to each run of one gate net. Fingers are (device, left net, right net, gate net)."""
        pitch = max(device.l for device, *_ in fingers) + 2 * CONTACT_TO_GATE + CONTACT
        strips = [fingers[0][1]] + [finger[2] for finger in fingers]
        terminals = []
        for index, (device, left_net, right_net, gate) in enumerate(fingers):
            self.drawn[device.name] += 0 if left_net == right_net == gate else 1
            width, length = device.finger, device.l
            left = x + index * pitch
            gate_left = left + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE
            low = x if index == 0 else gate_left - OVERHANG
            high = left + pitch + 2 * CONTACT_ENCLOSURE + CONTACT if index == len(fingers) - 1 else gate_left + length + OVERHANG
            self.box("activ", low, y, high, y + width)
            self.box("poly", gate_left, y - POLY_ENDCAP, gate_left + length, y + width + 0.18)

        # join neighbouring gates of one net with a bar and one contact, so that a run takes a single stub
        top = y + max(device.finger for device, *_ in fingers)
        start = 0
        for index in range(1, len(fingers) + 1):
            if index < len(fingers) and fingers[index][3] == fingers[start][3]:
                continue
            first = x + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE + start * pitch
            last = first + (index - 1 - start) * pitch + fingers[index - 1][0].l
            centre = snap((first + last) / 2)
            self.box("poly", first, top + 0.18, last, top + 0.48)
            for finger in range(start, index):
                gate_left = first + (finger - start) * pitch
                self.box("poly", gate_left, top, gate_left + fingers[finger][0].l, top + 0.18)
            self.box("cont", centre - CONTACT / 2, top + 0.25, centre + CONTACT / 2, top + 0.41)
            self.box("m1", centre - STRIP / 2, top + 0.2, centre + STRIP / 2, top + 0.46)
            terminals.append(("g", fingers[start][3], centre, top + 0.46))
            start = index

        # contact every strip, as tall as the narrower finger beside it allows
        for index, net in enumerate(strips):
            beside = [fingers[i][0].finger for i in (index - 1, index) if 0 <= i < len(fingers)]
            centre = self.contact_strip(x + CONTACT_ENCLOSURE + index * pitch, y, min(beside))
            terminals.append(("sd", net, centre, y))
        return len(fingers) * pitch + 2 * CONTACT_ENCLOSURE + CONTACT, terminals

    def contact_strip(self, left, y, width):
        """Contacts and a metal 1 strip across a diffusion of the given width; returns the strip's centre."""
        count = max(1, int((width - 2 * CONTACT_ENCLOSURE + CONTACT_SPACE) / (CONTACT + CONTACT_SPACE) + 1e-6))
        span = count * CONTACT + (count - 1) * CONTACT_SPACE
        first = snap(y + (width - span) / 2)
        for row in range(count):
            bottom = first + row * (CONTACT + CONTACT_SPACE)
            self.box("cont", left, bottom, left + CONTACT, bottom + CONTACT)
        centre = left + CONTACT / 2
        self.box("m1", centre - STRIP / 2, y, centre + STRIP / 2, first + span + 0.05)
        return centre

    def shared_row(self, x, y, items):
        """Unit fingers left to right, neighbours on one net sharing a strip. Items as for row, one finger each."""
        terminals, fingers = [], []
        for finger in oriented(self.devices, slotted(items)):
            if fingers and fingers[-1][2] != finger[1]:
                width, found = self.shared_island(x, y, fingers)
                terminals += found
                x += width + ISLAND_GAP
                fingers = []
            fingers.append(finger)
        width, found = self.shared_island(x, y, fingers)
        return x + width, terminals + found

    def row(self, x, y, items):
        """Islands left to right, bottom edges at y. Items are (device, fingers) or (device, fingers, dummy net)."""
        terminals = []
        for item in items:
            device, fingers = self.devices[item[0]], item[1]
            nets = [item[2]] * 3 if len(item) > 2 else None
            width, found = self.island(x, y, device, fingers, nets)
            terminals += found
            x += width + ISLAND_GAP
        return x - ISLAND_GAP, terminals

    # routing

    def channel(self, terminals, top, stub="m1", near=(), above=False, shield=()):
        """One Metal2 track a net below top. Stubs run straight from each terminal to its track. Returns the bottom.

        The nets in near take the tracks next to the devices, in that order, so that their stubs stay short.
        A net in shield gets a track along the whole channel even where it has no terminal.
        """
        nets = list(dict.fromkeys(net for _, net, _, _ in terminals))
        nets = [net for net in near if net in nets or net in shield] + [net for net in nets if net not in near]
        nets = nets[::-1] if above else nets
        levels = {net: top - PITCH / 2 - index * PITCH for index, net in enumerate(nets)}
        spans = defaultdict(list)
        for _, net, x, y in terminals:
            level = levels[net]
            end = level - 0.15 if y > level else level + 0.15
            if stub == "m1":
                self.box("m1", x - STRIP / 2, y, x + STRIP / 2, end)
                self.square("via1", x, level, VIA)
                spans[net].append(x)
            else:
                self.box("m4", x - TRACK / 2, y - 0.15 if level > y else y + 0.15, x + TRACK / 2, end)
                self.square("via3", x, level, VIA)
                self.box("m3", x - 0.2, level - TRACK / 2, x + 0.6, level + TRACK / 2)
                self.square("via2", x + 0.4, level, VIA)
                spans[net] += [x, x + 0.4]
        for net in shield:
            if net in levels:
                spans[net] += [min(x for _, _, x, _ in terminals), max(x for _, _, x, _ in terminals)]
        for net, xs in spans.items():
            self.tracks[net].append((levels[net], min(xs), max(xs)))
        return top - len(nets) * PITCH

    def tap_strip(self, x0, x1, y, net, pmos_well):
        """Substrate or well tie along a row, its Metal1 carried left to the trunk."""
        self.box("activ", x0, y - 0.18, x1, y + 0.18)
        if not pmos_well:
            self.box("psd", x0 - 0.1, y - 0.28, x1 + 0.1, y + 0.28)
        self.contacts_along(x0, x1, y)
        self.box("m1", x0, y - 0.13, x1, y + 0.13)
        self.taps.append((net, y, x0))

    def device_row(self, items, top, x=0.0, near=(), gate_near=None, shield=(), shared=False):
        """Tie, gate channel, islands and source-drain channel, from top down. Returns (bottom, right)."""
        units = [unit for slot in slotted(items) for unit in slot]
        pmos = self.devices[units[0][0]].pmos
        highest = max(self.devices[unit[0]].finger for unit in units)
        trial = Drawing(self.devices, self.ports)
        draw = trial.shared_row if shared else trial.row
        right, found = draw(x, 0, items)
        gates = [terminal for terminal in found if terminal[0] == "g"]
        gate_nets = list(dict.fromkeys(net for _, net, _, _ in gates)) + [net for net in shield if net in (gate_near or near)]
        # The shared rows carry the mirror nodes, so their channels sit right against the devices and
        # the tie, which keeps the stubs short.
        tie_gap, gate_gap, drain_gap = (0.4, 0.2, -0.1) if shared else (0.8, 0.9, 0.6)
        tie = top - 0.3
        channel_top = tie - tie_gap
        base = channel_top - len(gate_nets) * PITCH - gate_gap - highest
        right, terminals = (self.shared_row if shared else self.row)(x, base, items)
        self.tap_strip(x, right, tie, "vdd" if pmos else "vss", pmos)
        gate_near = near[::-1] if gate_near is None else gate_near
        self.channel([t for t in terminals if t[0] == "g"], channel_top, near=gate_near, above=True, shield=shield)
        bottom = self.channel([t for t in terminals if t[0] == "sd"], base - drain_gap, near=near)
        if pmos:
            self.box("nwell", x - NWELL_ENCLOSURE - 0.1, base - NWELL_ENCLOSURE - 0.1, right + NWELL_ENCLOSURE + 0.1, tie + 0.5)
        return bottom - 0.8, right

    def ring(self, x0, y0, x1, y1, pmos_well):
        """Tie ring on Activ and Metal1 with its inner edge at the box given."""
        width = 0.36
        for left, bottom, right, top in ((x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                                         (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)):
            self.box("activ", left, bottom, right, top)
            self.box("m1", left, bottom, right, top)
            if not pmos_well:
                self.box("psd", left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)
            if right - left > top - bottom:
                self.contacts_along(left + 0.4, right - 0.4, (bottom + top) / 2)
            else:
                for index in range(int((top - bottom - 0.8) / 0.4)):
                    centre = bottom + 0.6 + index * 0.4
                    self.box("cont", (left + right) / 2 - CONTACT / 2, centre - CONTACT / 2, (left + right) / 2 + CONTACT / 2, centre + CONTACT / 2)

    # capacitors

    def mim(self, name, x, y, upward):
        """A cap_cmim at (x, y), with its plate contacts toward the channel above or below."""
        device = self.devices[name]
        self.drawn[name] += 1
        top_net, bottom_net = device.nets
        w, l = device.w, device.l
        self.box("mim", x, y, x + w, y + l)
        self.box("m5", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)

        # TopMetal1 covers the whole bottom plate, so that none of its edges runs near the MIM edge (MIM.e)
        self.box("topmetal1", x - 0.6, y - 0.6, x + w + 0.6, y + l + 0.6)
        columns = int((w - 0.72 + 0.84) / 1.26 + 1e-6)
        rows = int((l - 0.72 + 0.84) / 1.26 + 1e-6)
        start_x = snap(x + (w - (columns * 1.26 - 0.84)) / 2)
        start_y = snap(y + (l - (rows * 1.26 - 0.84)) / 2)
        for column in range(columns):
            for row in range(rows):
                left, bottom = start_x + column * 1.26, start_y + row * 1.26
                self.box("vmim", left, bottom, left + 0.42, bottom + 0.42)

        # bring the top plate out to a Metal5 island, and drop a via on the bottom plate
        centre = x + w / 2
        side = 1 if upward else -1
        edge = y + l + 0.6 if upward else y - 0.6
        island_y = edge + side * 1.6
        tab = centre - 1.2
        self.box("topmetal1", tab - 1.0, edge - side * 0.6, tab + 1.0, island_y + side * 0.9)
        self.box("m5", tab - 0.6, island_y - 0.6, tab + 1.2, island_y + 0.6)
        self.square("topvia1", tab, island_y, 0.42)
        self.square("via4", tab + 0.8, island_y, VIA)
        plate = centre + 1.2
        self.square("via4", plate, edge - side * 0.4, VIA)
        return [("cap", top_net, tab + 0.8, island_y), ("cap", bottom_net, plate, edge - side * 0.4)]

    # trunks

    def trunks(self, spine):
        """One Metal3 trunk a net, left of spine except the two mirror trunks, sharing columns where the nets do not overlap in height."""
        points = defaultdict(list)
        for net, tracks in self.tracks.items():
            points[net] += [level for level, _, _ in tracks]
        for net, y, _ in self.taps:
            points[net].append(y)
        wanted = {net: ys for net, ys in points.items() if len(ys) > 1 or net in self.ports}
        # run the mirror trunks down through the rows, inside the span of every mirror track, so that no track grows
        spans = [(x0, x1) for net in MIRROR[::2] for _, x0, x1 in self.tracks[net]]
        middle = snap((max(x0 for x0, _ in spans) + min(x1 for _, x1 in spans)) / 2)
        place = {MIRROR[0]: middle - MIRROR_TRUNK_PITCH / 2, MIRROR[2]: middle + MIRROR_TRUNK_PITCH / 2}
        columns = []
        for net in sorted(set(wanted) - set(place), key=lambda net: -max(wanted[net])):
            high, low = max(wanted[net]) + 0.5, min(wanted[net]) - 0.5
            for index, lowest in enumerate(columns):
                if lowest > high:
                    columns[index] = low
                    break
            else:
                index = len(columns)
                columns.append(low)
            place[net] = spine - index * TRUNK_PITCH
        for net, tracks in self.tracks.items():
            for level, x0, x1 in tracks:
                if net in place:
                    x0, x1 = min(x0, place[net]), max(x1, place[net])
                    self.square("via2", place[net], level, VIA)
                self.box("m2", x0 - 0.15, level - TRACK / 2, x1 + 0.15, level + TRACK / 2)
        for net, y, x in self.taps:
            self.box("m1", place[net] - 0.2, y - 0.13, x, y + 0.13)
            self.square("via1", place[net], y, VIA)
            self.square("m2", place[net], y, 0.4)
            self.square("via2", place[net], y, VIA)
        for net, x in place.items():
            ys = wanted[net]
            self.box("m3", x - TRACK / 2, min(ys) - 0.2, x + TRACK / 2, max(max(ys) + 0.2, min(ys) + 0.6))
            if net in self.ports:
                self.cell.add(gdstk.Label(net, (x, snap(max(ys))), layer=M3_LABEL[0], texttype=M3_LABEL[1]))
        return spine - len(columns) * TRUNK_PITCH


def slotted(items):
    """Items of a row as slots, a bare unit making a slot of its own."""
    return [item if isinstance(item, list) else [item] for item in items]


def oriented(devices, slots):
    """Order each slot and turn each finger so that as many neighbours as possible share a strip.

    A slot may be reversed, at a small cost so that the given order wins a tie. Returns
    (device, left net, right net, gate net) a finger, found by dynamic programming along the row.
    """
    options = []
    for slot in slots:
        found = []
        for order, units in enumerate((slot, slot[::-1]) if len(slot) > 1 else (slot,)):
            turns = [[]]
            for item in units:
                device = devices[item[0]]
                drain, gate, source = [item[2]] * 3 if len(item) > 2 else device.nets[:3]
                turns = [done + [finger] for done in turns for finger in ((device, drain, source, gate), (device, source, drain, gate))]
            for fingers in turns:
                inside = sum(left[2] != right[1] for left, right in zip(fingers, fingers[1:]))
                found.append((inside + 0.01 * order, fingers))
        options.append(found)

    # cheapest chain of options, left to right
    costs = [cost for cost, _ in options[0]]
    picks = [[None] * len(options[0])]
    for index in range(1, len(options)):
        row, chosen = [], []
        for cost, fingers in options[index]:
            joins = [costs[last] + (options[index - 1][last][1][-1][2] != fingers[0][1]) for last in range(len(costs))]
            best = joins.index(min(joins))
            row.append(joins[best] + cost)
            chosen.append(best)
        costs, picks = row, picks + [chosen]

    # trace it back from the right end
    pick = costs.index(min(costs))
    path = []
    for index in range(len(options) - 1, -1, -1):
        path = options[index][pick][1] + path
        pick = picks[index][pick]
    return path


def spread(groups):
    """Interleave unit lists so that each group is spread evenly along the row."""
    keyed = []
    for group in groups:
        for index, unit in enumerate(group):
            keyed.append(((index + 0.5) / len(group), unit))
    return [unit for _, unit in sorted(keyed, key=lambda pair: pair[0])]


def pair_side(kind, count):
    """p and n units of one kind, alternating which side leads."""
    out = []
    for index in range(count):
        p, n = (f"{kind}p", 1), (f"{kind}n", 1)
        out.append([p, n] if index % 2 == 0 else [n, p])
    return out


def shared_rows(devices):
    """Slots of the mirror row (diodes, cross-coupled pair, trim units) and the sink row (sinks, class-AB and
    CMFB reference taps), each kind spread evenly and a dummy at both ends."""
    units = {kind: devices[f"{kind}p"].ng for kind in ("xm3", "xmc", "xm5", "xm8", "xmref")}
    trims = [[(f"xmt{index}p", 1), (f"xmt{index}n", 1)] for index in range(1, 8)]
    mirror = spread([pair_side("xm3", units["xm3"]), pair_side("xmc", units["xmc"]), trims])
    sinks = spread([pair_side("xm5", units["xm5"]), pair_side("xm8", units["xm8"]), pair_side("xmref", units["xmref"])])
    return [("xm3p", 1, "vss")] + mirror + [("xm3p", 1, "vss")], [("xm5p", 1, "vss")] + sinks + [("xm5p", 1, "vss")]


def build(out_path):
    devices, ports = read_schematic(SCHEMATIC)
    drawing = Drawing(devices, ports)
    top = 0.0

    # draw the input pair, common centroid in two rows, inside its well ring and a substrate ring
    pair_unit = 2
    a, b = ("xm1p", pair_unit), ("xm1n", pair_unit)
    dummy = ("xm1p", pair_unit, "tail")
    pair_rows = [[dummy, a, b, b, a, dummy], [dummy, b, a, a, b, dummy]]
    x0 = 6.0
    inner_top = top - 2.6
    cursor = inner_top - 0.8
    right = x0
    highest = devices["xm1p"].finger
    for items in pair_rows:
        channel_top = cursor
        gate_nets = len({drawing.devices[item[0]].nets[1] if len(item) == 2 else "tail" for item in items})
        base = channel_top - gate_nets * PITCH - 0.9 - highest
        right, terminals = drawing.row(x0, base, items)
        drawing.channel([t for t in terminals if t[0] == "g"], channel_top, near=("inp", "tail", "inn"), above=True)
        cursor = drawing.channel([t for t in terminals if t[0] == "sd"], base - 0.6, near=("mirp", "tail", "mirn")) - 0.6
    inner = (x0 - 1.2, cursor - 0.2, right + 1.2, inner_top)
    drawing.ring(*inner, pmos_well=True)
    for level, _, _ in drawing.tracks["tail"]:
        drawing.square("via1", inner[0] - 0.18, level, VIA)
    well = (inner[0] - 0.36 - 0.3, inner[1] - 0.36 - 0.3, inner[2] + 0.36 + 0.3, inner[3] + 0.36 + 0.3)
    drawing.box("nwell", *well)
    outer = (well[0] - 0.6, well[1] - 0.6, well[2] + 0.6, well[3] + 0.6)
    drawing.ring(*outer, pmos_well=False)
    drawing.taps.append(("vss", outer[1] - 0.18, outer[0] - 0.36))
    top = outer[1] - 0.36 - 1.2

    # interdigitate the mirror and sink rows
    mirror, sinks = shared_rows(devices)
    top, _ = drawing.device_row(mirror, top, near=MIRROR, shared=True)
    top, _ = drawing.device_row(sinks, top, near=MIRROR, shared=True)

    # place the output sources, class-AB mirrors and bias legs
    pmos_row = ["xm6p", "xm7p", "xm9p", "xm9dp", "xmrefap", "xmbias", "xmbn", "xmtail", "xmcnb", "xmcasd",
                "xmrefd", "xmrefan", "xm9dn", "xm9n", "xm7n", "xm6n"]
    top, _ = drawing.device_row([(name, devices[name].ng) for name in pmos_row], top, near=BIAS, gate_near=BIAS, shield=("vdd",))

    # place the cascodes and NMOS bias diodes
    cascodes = ["xm4p", "xmrefc", "xmbnd", "xmcasn", "xmcnd", "xm4n"]
    top, _ = drawing.device_row([(name, devices[name].ng) for name in cascodes], top)

    # place the trim switches
    switches = [f"xms{i}{side}" for i in range(1, 8) for side in "pn"]
    top, _ = drawing.device_row([(name, 1) for name in switches], top)

    # place the decoder, phase inverters and CMFB switches
    logic = [name for name in devices if name.startswith(("xmd", "xmiphi", "xmr")) and devices[name].l < 0.2]
    top, _ = drawing.device_row([(name, 1) for name in logic if devices[name].pmos], top, near=("cmfb", "vdd"))
    top, device_right = drawing.device_row([(name, 1) for name in logic if not devices[name].pmos], top, near=("cmfb", "vss"))

    # place the CMFB capacitors, mirrored about the middle
    small = ["xcrpa", "xcrpb", "xcsp", "xcref", "xcsn", "xcrnb", "xcrna"]
    x, terminals = 2.0, []
    highest = max(devices[name].l for name in small)
    small_nets = {net for name in small for net in devices[name].nets}
    base = top - len(small_nets) * PITCH - 3.0 - highest - 0.6
    for name in small:
        terminals += drawing.mim(name, x, base + (highest - devices[name].l) / 2, upward=True)
        x += devices[name].w + CAP_GAP
    drawing.channel(terminals, top, stub="m4", near=CMFB_CHANNEL)

    # place the output loads, common centroid in two by two
    size = devices["xclp0"].w
    top = base - 3.0
    load_top = top - 3 * PITCH - 3.0
    upper = drawing.mim("xclp0", 2.0, load_top - size, True) + drawing.mim("xcln0", 2.0 + size + CAP_GAP, load_top - size, True)
    drawing.channel(upper, top, stub="m4")
    lower_y = load_top - size - 1.2 - CAP_GAP - size
    lower = drawing.mim("xcln1", 2.0, lower_y, False) + drawing.mim("xclp1", 2.0 + size + CAP_GAP, lower_y, False)
    drawing.channel(lower, lower_y - 3.0, stub="m4")

    spine = drawing.trunks(-1.0)

    # check that every device of the schematic is drawn, every finger once
    missing = [name for name, device in devices.items() if drawing.drawn[name] != (1 if device.model == "cap_cmim" else device.ng)]
    if missing:
        sys.exit(f"devices not drawn as in the schematic: {', '.join(missing)}")

    library = gdstk.Library("huitrim", unit=1e-6, precision=1e-9)
    library.add(drawing.cell)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out_path)
    (x_min, y_min), (x_max, y_max) = drawing.cell.bounding_box()
    print(f"wrote {out_path}: {len(devices)} devices, {x_max - x_min:.1f} x {y_max - y_min:.1f} um, spine {-spine:.1f} um")


if __name__ == "__main__":
    build(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "ota1.gds")
