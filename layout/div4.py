#!/usr/bin/env python3
import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "cells" / "div4.sp"
OUTPUT = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "build" / "layout" / "div4.gds"

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# rules of the kit's KLayout deck, um
GRID = 0.005
ACT_SPACE = 0.21  # Act.b
GAT_END = 0.18  # Gat.c
GAT_SPACE = 0.18  # Gat.b
GAT_ACT = 0.07  # Gat.d
GAT_WIDTH = 0.13  # Gat.a
CNT = 0.16  # Cnt.a
CNT_SPACE = 0.18  # Cnt.b
CNT_IN_ACT = 0.07  # Cnt.c
CNT_IN_GAT = 0.07  # Cnt.d
CNT_GAT_ACT = 0.14  # Cnt.e
CNT_ACT_GAT = 0.11  # Cnt.f
M1_SPACE = 0.18  # M1.b
M1_WIDE_SPACE = 0.22  # M1.e
M1_END = 0.05  # M1.c1
M1_AREA = 0.09  # M1.d
VIA = 0.19  # V1.a
VIA_IN_M1 = 0.01  # V1.c
VIA_END = 0.05  # V1.c1, M2.c1
VIA_IN_M2 = 0.005  # M2.c
M2_WIDTH = 0.20  # M2.a
PSD_ACT = 0.18  # pSD.c
PSD_PGATE = 0.30  # pSD.i
PSD_NGATE = 0.30  # pSD.j
PSD_TAP = 0.03  # pSD.c1, pSD.d1
NW_PACT = 0.31  # NW.c, NW.d
NW_TAP = 0.24  # NW.e

CNT_PITCH = CNT + CNT_SPACE
NARROW = CNT + 2 * CNT_IN_ACT
PAD = CNT + 2 * M1_END
GATE_PAD = CNT + 2 * CNT_IN_GAT
VIA_BAR = VIA + 2 * VIA_IN_M1
VIA_LONG = VIA + 2 * VIA_END
VIA_M2 = max(M2_WIDTH, VIA + 2 * VIA_IN_M2)
POLY_CLEAR = max(CNT_GAT_ACT + CNT / 2, GAT_ACT + GATE_PAD / 2)  # contacted poly pad centre to activ
LANDING = round(math.ceil(M1_AREA / VIA_BAR / GRID - 1e-6) * GRID, 3)  # metal1 under a lone via
SQUARE = round(math.ceil(math.sqrt(M1_AREA) / GRID - 1e-6) * GRID, 3)  # metal1 pad of a lone contact

# floorplan
RAIL = 0.48
COLUMN_SPACE = ACT_SPACE
BAND_PITCH = 0.9  # tracks of a band that run side by side stay this far apart, as coupling at M2.b is about 0.2 fF/um
CLOCK_SPACE = 0.8  # between the CLK and CLKB poly bars, for the same reason
GATE_SPACE = 0.31  # around transmission gates, whose strips all carry different ring nodes
CROSS_STEP = 0.5  # bridge contacts to the other clock's poly, 0.1 um past Gat.b to keep CLK and CLKB apart

# one row, left to right; the transmission gates either side of the crossing share the clock on their nmos
ROW = [("inverter", "XMN5", "XMP5"), ("inverter", "XMN1", "XMP1"), ("inverter", "XMN2", "XMP2"),
       ("gate", "XMT1N", "XMT1P"), ("gate", "XMT3N", "XMT3P"), ("crossing", None, None),
       ("gate", "XMT4N", "XMT4P"), ("gate", "XMT2N", "XMT2P"),
       ("inverter", "XMN4", "XMP4"), ("inverter", "XMN3", "XMP3"),
       ("buffer", "XMB1N", "XMB1P"), ("buffer", "XMB2N", "XMB2P"), ("buffer", "XMB3N", "XMB3P")]

# the net on the left strip of each transmission gate
GATE_LEFT = {"XMT1N": "P90B", "XMT3N": "P45", "XMT4N": "P270", "XMT2N": "P135"}

# inverter outputs run over the pmos row and storage nodes under the nmos row, on the track given (0 is the innermost)
ABOVE = {"P0": 0, "P90B": 0, "P225": 1, "P135": 2}
BELOW = {"P180": 0, "P270": 0, "P315": 1, "P45": 1}

cell = gdstk.Cell("div4")


def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def centred(layer, x, y, width, height):
    box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def contact(x, y):
    centred(CONT, x, y, CNT, CNT)


def gate_contact(x, y):
    centred(GATPOLY, x, y, GATE_PAD, GATE_PAD)
    contact(x, y)
    centred(METAL1, x, y, PAD, PAD)


def via(x, y):
    # metal1 runs vertically and metal2 horizontally through every via
    centred(VIA1, x, y, VIA, VIA)
    centred(METAL1, x, y, VIA_BAR, VIA_LONG)
    centred(METAL2, x, y, VIA_LONG, VIA_M2)


def m1_column(x, y0, y1, width=CNT):
    box(METAL1, x - width / 2, y0, x + width / 2, y1)


def m1_track(y, x0, x1):
    box(METAL1, x0, y - CNT / 2, x1, y + CNT / 2)


def m2_track(y, x0, x1):
    box(METAL2, x0, y - M2_WIDTH / 2, x1, y + M2_WIDTH / 2)


def label(text, x0, y0, x1, y1):
    box(METAL1_PIN, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=METAL1_TEXT[0],
                         texttype=METAL1_TEXT[1]))


def read_devices(path):
    devices = {}
    for line in path.read_text().splitlines():
        code = line.split(";")[0].split()
        if len(code) < 7 or not code[5].startswith("sg13_lv_"):
            continue
        values = dict(re.findall(r"\b(w|l|ng)=([0-9.]+)u?(?=\s|$)", " ".join(code[6:])))
        size = (float(values["w"]), float(values["l"]), int(values.get("ng", 1)))
        drain, gate, source = (net.upper() for net in code[1:4])
        devices[code[0].upper()] = (size, drain, gate, source)
    return devices


class Mos:
    def __init__(self, size, gap=0.0):
        width, self.length, self.fingers = size
        self.finger = snap(width / self.fingers)
        if abs(self.finger * self.fingers - width) > 1e-6:
            raise ValueError(f"finger width {width}/{self.fingers} is off the {GRID} um grid")
        self.narrow = self.finger < NARROW - 1e-9
        least = CNT_IN_ACT + GAT_ACT if self.narrow else CNT_ACT_GAT
        self.gap = max(gap, least)
        self.height = max(self.finger, NARROW)

    def place(self, x, y):
        # x is the left edge of the activ, y the bottom of the activ with its contact islands
        self.x = x
        end = CNT_IN_ACT + CNT + self.gap
        inner = 2 * self.gap + CNT
        self.width = 2 * end + self.fingers * self.length + (self.fingers - 1) * inner
        self.gates = []
        self.strips = [x + CNT_IN_ACT + CNT / 2]
        for finger in range(self.fingers):
            left = x + end + finger * (self.length + inner)
            self.gates.append((left, left + self.length))
            self.strips.append(left + self.length + self.gap + CNT / 2)
        lift = max(0.0, (NARROW - self.finger) / 2)
        self.bottom = y + lift
        self.top = self.bottom + self.finger
        self.high = y + self.height
        if self.narrow:
            self.rows = [self.bottom + self.finger / 2]
        else:
            count = max(1, math.floor((self.finger - 2 * CNT_IN_ACT + CNT_SPACE) / CNT_PITCH + 1e-6))
            first = self.bottom + self.finger / 2 - (count - 1) * CNT_PITCH / 2
            self.rows = [first + row * CNT_PITCH for row in range(count)]
        self.strip_low = self.rows[0] - CNT / 2 - M1_END
        self.strip_high = self.rows[-1] + CNT / 2 + M1_END
        return self

    def draw(self):
        box(ACTIV, self.x, self.bottom, self.x + self.width, self.top)
        for strip in self.strips:
            if self.narrow:
                centred(ACTIV, strip, self.rows[0], NARROW, NARROW)
        for left, right in self.gates:
            box(GATPOLY, left, self.bottom - GAT_END, right, self.top + GAT_END)

    def strip(self, index, low=None, high=None):
        # contacts on every row that the metal covers
        low = self.strip_low if low is None else low
        high = self.strip_high if high is None else high
        for row in self.rows:
            if low + M1_END + CNT / 2 - 1e-9 <= row <= high - M1_END - CNT / 2 + 1e-9:
                contact(self.strips[index], row)
        m1_column(self.strips[index], low, high)


def layout(devices):
    def size(name):
        if name not in devices:
            raise KeyError(f"{name} is not in {SCHEMATIC.name}")
        return devices[name][0]

    def drain(name):
        return devices[name][1]

    def gate_net(name):
        return devices[name][2]

    def source(name):
        return devices[name][3]

    columns = [(kind, n, p) for kind, n, p in ROW if kind != "crossing"]
    mos = {}
    for kind, n_name, p_name in columns:
        n_size, p_size = size(n_name), size(p_name)
        if kind == "inverter" and (n_size[2] > 2 or p_size[2] not in (1, 2, 4)):
            raise ValueError(f"{n_name}, {p_name}: an inverter column draws up to two nmos and four pmos fingers")
        if kind != "inverter" and max(n_size[2], p_size[2]) > 2:
            raise ValueError(f"{n_name}, {p_name}: too many fingers for its column")
        common = 0.0 if kind == "inverter" else max(Mos(n_size).gap, Mos(p_size).gap)
        mos[n_name], mos[p_name] = Mos(n_size, common), Mos(p_size, common)
    gates = [(n, p) for kind, n, p in columns if kind == "gate"]
    ring = [(n, p) for kind, n, p in columns if kind == "inverter"]
    buffers = [(n, p) for kind, n, p in columns if kind == "buffer"]
    inverting = ring + buffers
    probe = {name: Mos(size(name), device.gap).place(0.0, 0.0) for name, device in mos.items()}
    joined = {p for n, p in ring if mos[p].fingers == 4}

    # tracks under the nmos row, then the nmos row hung from n_top
    below_count = 1 + max(BELOW.values())
    below = [RAIL + M1_WIDE_SPACE + VIA_LONG / 2 + (below_count - 1 - level) * BAND_PITCH
             for level in range(below_count)]
    tap_psd_top = RAIL / 2 + NARROW / 2 + PSD_TAP

    def pad_drop(name):
        # a gate contacted under its nmos, clear of the drain strip above it
        device = probe[name]
        return max(POLY_CLEAR, device.bottom - device.strip_low + M1_SPACE + VIA_LONG / 2)

    n_top = 0.0
    for n_name, p_name in inverting:
        device = probe[n_name]
        low = tap_psd_top + PSD_NGATE
        if gate_net(n_name) in BELOW:
            low = max(low, below[0] + pad_drop(n_name))
        n_top = max(n_top, low - device.bottom + device.height)
    n_top = snap(n_top)

    # channel: gate pads and links of the nets that stay in it
    source_top = n_top + max(probe[n].strip_high - probe[n].height for n, p in inverting)
    link = snap(max(source_top + M1_SPACE + PAD / 2, n_top + POLY_CLEAR))
    p_low = min(probe[p].strip_low - (M1_SPACE + CNT) * (p in joined) for n, p in buffers + ring)

    # gate cluster: CLK and CLKB run as poly bars between the TG rows, the TG nmos hung low enough to part them
    inset = snap(GAT_ACT + GAT_WIDTH / 2)
    tg_least = below[0] + VIA_LONG / 2 + M1_SPACE + max(probe[n].height - probe[n].strip_low for n, p in gates)
    p_bottom = snap(max(n_top + 2 * NW_PACT, link + PAD / 2 + M1_SPACE - p_low,
                        link + GATE_PAD / 2 + GAT_SPACE + GAT_END, tg_least + 2 * inset + CLOCK_SPACE))
    clock_high = p_bottom - inset
    clock_low = clock_high - CLOCK_SPACE
    tg_top = clock_low - inset

    # tracks over the pmos row: load drains are contacted below them, load sources above
    tg_p_top = p_bottom + max(probe[p].strip_high for n, p in gates) + VIA_LONG / 2
    above = [snap(tg_p_top + level * BAND_PITCH) for level in range(1 + max(ABOVE.values()))]
    split = above[-1] + VIA_LONG / 2

    # place the columns
    x = 0.0
    previous = None
    for kind, n_name, p_name in ROW:
        if kind == "crossing":
            # the strips either side stay clear of the bridge pads
            x += 2 * (CROSS_STEP + SQUARE / 2 + M1_SPACE + CNT / 2) - 2 * (CNT_IN_ACT + CNT / 2) - GATE_SPACE
            continue
        if "gate" in (kind, previous):
            x += GATE_SPACE - COLUMN_SPACE
        previous = kind
        n, p = mos[n_name], mos[p_name]
        n_hang = tg_top if kind == "gate" else n_top
        if kind == "inverter":
            # the nmos drain lines up under the load's drain
            offset = probe[p_name].strips[1] - probe[n_name].strips[1]
            p.place(x + max(0.0, -offset), p_bottom)
            n.place(p.x + offset, n_hang - n.height)
        else:
            p.place(x, p_bottom)
            n.place(x, n_hang - n.height)
        x = max(n.x + n.width, p.x + p.width) + COLUMN_SPACE
    x_min = 0.0
    x_max = x - COLUMN_SPACE

    # heights over the pmos row
    loads = [mos[p] for n, p in ring]
    others = [mos[p] for kind, n, p in columns if kind != "inverter"]
    bar = snap(max(max(p.top for p in loads) + GAT_END, max(p.top for p in others) + GAT_END + GAT_SPACE))
    bar_top = bar + GATE_PAD
    p_high = max(mos[p].high for kind, n, p in columns)
    psd_top = snap(p_high + PSD_PGATE)
    vbp_top = bar + GATE_PAD / 2 + SQUARE / 2
    ntap = snap(max(bar_top + GAT_ACT, psd_top + PSD_TAP, vbp_top + M1_WIDE_SPACE + (RAIL - NARROW) / 2))
    vdd_bottom = ntap - (RAIL - NARROW) / 2
    vdd_top = vdd_bottom + RAIL

    # wells, implant and taps
    box(NWELL, x_min - NW_PACT, p_bottom - NW_PACT, x_max + NW_PACT, ntap + NARROW + NW_TAP)
    box(PSD, x_min - PSD_ACT, p_bottom - PSD_PGATE, x_max + PSD_ACT, psd_top)
    tap_y = RAIL / 2
    box(ACTIV, x_min, tap_y - NARROW / 2, x_max, tap_y + NARROW / 2)
    box(PSD, x_min - PSD_TAP, tap_y - NARROW / 2 - PSD_TAP, x_max + PSD_TAP, tap_y + NARROW / 2 + PSD_TAP)
    box(ACTIV, x_min, ntap, x_max, ntap + NARROW)
    count = math.floor((x_max - x_min - 2 * CNT_IN_ACT + CNT_SPACE) / CNT_PITCH)
    first = (x_min + x_max) / 2 - (count - 1) * CNT_PITCH / 2
    for index in range(count):
        contact(first + index * CNT_PITCH, tap_y)
        contact(first + index * CNT_PITCH, ntap + NARROW / 2)

    # rails
    box(METAL1, x_min, 0.0, x_max, RAIL)
    box(METAL1, x_min, vdd_bottom, x_max, vdd_top)
    label("VSS", x_min, 0.0, x_max, RAIL)
    label("VDD", x_min, vdd_bottom, x_max, vdd_top)

    # ends of the routed nets: strips, and gate pads under the nmos row
    above_at = {net: [] for net in ABOVE}
    below_at = {net: [] for net in BELOW}
    channel_at = {}
    drain_top = {}

    # inverters and output stage: sources to the rails, drain strip across the channel
    for n_name, p_name in inverting:
        n, p = mos[n_name], mos[p_name]
        n.draw()
        p.draw()
        for strip in range(0, len(n.strips), 2):
            n.strip(strip, RAIL / 2, n.strip_high)
        load = (n_name, p_name) in ring
        net = drain(n_name)
        if load:
            # a load's drain is contacted up to its own output track and its sources above every track
            top = above[ABOVE[net]] + VIA_LONG / 2 if net in ABOVE else above[0] - VIA_LONG / 2
            top = max(top, p.strip_low + CNT + 2 * M1_END)
            low = min(split, p.strip_high - CNT - 2 * M1_END)
            for strip in range(0, len(p.strips), 2):
                p.strip(strip, low, vdd_top - RAIL / 2)
        else:
            top = p.strip_high
            for strip in range(0, len(p.strips), 2):
                p.strip(strip, p.strip_low, vdd_top - RAIL / 2)
        n.strip(1)
        p.strip(1, p.strip_low, top)
        if load:
            drain_top[p.strips[1]] = top
        m1_column(n.strips[1], n.strip_low, p.strip_low)
        if len(p.strips) > 3:
            # four load fingers: both drains meet under the load
            p.strip(3, p.strip_low, top)
            join = p.strip_low - M1_SPACE
            box(METAL1, p.strips[1] - CNT / 2, join - CNT, p.strips[3] + CNT / 2, join)
            m1_column(p.strips[3], join - CNT, p.strip_low)
        for left, right in p.gates:
            box(GATPOLY, left, p.top, right, bar_top if load else p.top)
        if not load:
            # one poly bar in the channel joins every finger of both devices
            for device in (n, p):
                for left, right in device.gates:
                    box(GATPOLY, left, link, right, device.top if device is n else device.bottom)
            box(GATPOLY, min(n.gates[0][0], p.gates[0][0]), link - GAT_WIDTH / 2,
                max(n.gates[-1][1], p.gates[-1][1]), link + GAT_WIDTH / 2)
        if net in ABOVE:
            above_at[net].append(p.strips[1])
        else:
            channel_at.setdefault(net, []).append((n.strips[1] - CNT / 2, n.strips[1] + CNT / 2))

        gate = gate_net(n_name)
        first, last = n.gates[0][0], n.gates[-1][1]
        if gate in BELOW:
            # storage node: contacted under the nmos, below the drain strip
            pad_x, pad_y = n.strips[1], n.bottom - pad_drop(n_name)
            gate_contact(pad_x, pad_y)
            box(GATPOLY, min(first, pad_x - GATE_PAD / 2), pad_y - GATE_PAD / 2,
                max(last, pad_x + GATE_PAD / 2), pad_y + GATE_PAD / 2)
            for left, right in n.gates:
                box(GATPOLY, left, pad_y, right, n.bottom)
            below_at[gate].append((pad_x, pad_y))
        else:
            # driven by an output: contacted in the channel beside the first finger
            pad_x = n.gates[0][1] + n.gap - M1_SPACE - PAD / 2
            gate_contact(pad_x, link)
            box(GATPOLY, min(first, pad_x - GATE_PAD / 2), link - GATE_PAD / 2, last, link + GATE_PAD / 2)
            if load:
                for left, right in n.gates:
                    box(GATPOLY, left, n.top, right, link)
            channel_at.setdefault(gate, []).append((pad_x - PAD / 2, pad_x + PAD / 2))

    # transmission gates: strips straight across the channel, gates joined by the clock bars
    crossing = ROW.index(("crossing", None, None))
    left_half = {n for kind, n, p in ROW[:crossing] if kind == "gate"}
    clocks = {}
    for n_name, p_name in gates:
        n, p = mos[n_name], mos[p_name]
        n.draw()
        p.draw()
        left_net = GATE_LEFT[n_name]
        if left_net not in (drain(n_name), source(n_name)):
            raise ValueError(f"{n_name}: {left_net} is not one of its nets")
        right_net = source(n_name) if left_net == drain(n_name) else drain(n_name)
        for strip in range(max(len(n.strips), len(p.strips))):
            net = left_net if strip % 2 == 0 else right_net
            x_strip = (n if strip < len(n.strips) else p).strips[strip]
            low = n.strip_low if strip < len(n.strips) else p.strip_low
            high = p.strip_high if strip < len(p.strips) else n.strip_high
            if net in BELOW:
                low = below[BELOW[net]] - VIA_LONG / 2
                below_at[net].append((x_strip, None))
            elif net in ABOVE:
                high = above[ABOVE[net]] + VIA_LONG / 2
                above_at[net].append(x_strip)
            else:
                raise ValueError(f"{n_name}: {net} must run above or below the rows")
            for device in (n, p):
                if strip < len(device.strips):
                    device.strip(strip, max(low, device.strip_low), min(high, device.strip_high))
            m1_column(x_strip, low, high)
        side = "left" if n_name in left_half else "right"
        for name, device, y, end in ((n_name, n, clock_low, n.top), (p_name, p, clock_high, p.bottom)):
            for left, right in device.gates:
                box(GATPOLY, left, y, right, end)
                clocks.setdefault((side, y), (gate_net(name), []))[1].extend((left, right))
    bridged, stepping = clocks["left", clock_low][0], clocks["left", clock_high][0]
    if (clocks["right", clock_high][0], clocks["right", clock_low][0]) != (bridged, stepping) or bridged == stepping:
        raise ValueError("each half of the gate cluster needs one clock on its nmos and the other on its pmos")

    # clock bars: one clock steps down across the crossing in poly, the other bridges it in metal1
    split_x = (max(mos[n].strips[-1] for n in left_half) +
               min(mos[n].strips[0] for n, p in gates if n not in left_half)) / 2
    half = GAT_WIDTH / 2

    def clock_bar(y, x0, x1):
        box(GATPOLY, x0, y - half, x1, y + half)

    clock_bar(clock_low, min(clocks["left", clock_low][1]), split_x - CROSS_STEP)
    clock_bar(clock_high, split_x + CROSS_STEP, max(clocks["right", clock_high][1]))
    clock_bar(clock_high, min(clocks["left", clock_high][1]), split_x + half)
    clock_bar(clock_low, split_x - half, max(clocks["right", clock_low][1]))
    box(GATPOLY, split_x - half, clock_low - half, split_x + half, clock_high + half)
    bridge = ((split_x - CROSS_STEP, clock_low), (split_x + CROSS_STEP, clock_high))
    port = (split_x + CROSS_STEP, clock_low)
    for x_pad, y in bridge + (port,):
        centred(GATPOLY, x_pad, y, GATE_PAD, GATE_PAD)
        contact(x_pad, y)
    step = clock_low + SQUARE / 2 + M1_SPACE + CNT / 2
    m1_column(bridge[0][0], clock_low - CNT / 2 - M1_END, step + CNT / 2)
    m1_track(step, bridge[0][0] - CNT / 2, bridge[1][0] + CNT / 2)
    m1_column(bridge[1][0], step - CNT / 2, clock_high + CNT / 2 + M1_END)
    label(bridged, bridge[0][0] - CNT / 2, step - CNT / 2, bridge[1][0] + CNT / 2, step + CNT / 2)
    pad = (port[0] - SQUARE / 2, port[1] - SQUARE / 2, port[0] + SQUARE / 2, port[1] + SQUARE / 2)
    box(METAL1, *pad)
    label(stepping, *pad)

    # inverter outputs over the pmos row
    for net, level in ABOVE.items():
        y = above[level]
        for x_at in above_at[net]:
            via(x_at, y)
        m2_track(y, min(above_at[net]) - VIA_LONG / 2, max(above_at[net]) + VIA_LONG / 2)

    # storage nodes under the nmos row
    for net, level in BELOW.items():
        y = below[level]
        for x_at, pad_y in below_at[net]:
            if pad_y is not None:
                m1_column(x_at, min(y, pad_y + VIA_LONG / 2 - LANDING), pad_y, VIA_BAR)
            via(x_at, y)
        points = [x_at for x_at, pad_y in below_at[net]]
        m2_track(y, min(points) - VIA_LONG / 2, max(points) + VIA_LONG / 2)

    # links in the channel
    for net, spans in channel_at.items():
        if len(spans) > 1:
            box(METAL1, min(left for left, right in spans), link - PAD / 2,
                max(right for left, right in spans), link + PAD / 2)
    q_left, q_right = channel_at["Q"][0]
    label("Q", q_left, link - 0.3, q_right, link + 0.3)

    # bias bar over the loads, contacted over the shortest load drain, between the load's source strips
    box(GATPOLY, min(p.gates[0][0] for p in loads), bar, max(p.gates[-1][1] for p in loads), bar_top)
    vbp_x = min(drain_top, key=lambda x_drain: (drain_top[x_drain], -x_drain))
    contact(vbp_x, bar + GATE_PAD / 2)
    vbp = (vbp_x - SQUARE / 2, vbp_top - SQUARE, vbp_x + SQUARE / 2, vbp_top)
    box(METAL1, *vbp)
    label("VBP", *vbp)

    return x_max - x_min, vdd_top


def main():
    width, height = layout(read_devices(SCHEMATIC))
    library = gdstk.Library("div4", unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"{OUTPUT}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
