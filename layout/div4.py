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
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

# rules of the kit's KLayout deck, um
GRID = 0.005
ACT_SPACE = 0.21  # Act.b
GAT_END = 0.18  # Gat.c
GAT_SPACE = 0.18  # Gat.b
GAT_ACT = 0.07  # Gat.d
CNT = 0.16  # Cnt.a
CNT_SPACE = 0.18  # Cnt.b
CNT_IN_ACT = 0.07  # Cnt.c
CNT_IN_GAT = 0.07  # Cnt.d
CNT_GAT_ACT = 0.14  # Cnt.e
CNT_ACT_GAT = 0.11  # Cnt.f
M1_SPACE = 0.18  # M1.b
M1_WIDE_SPACE = 0.22  # M1.e
M1_END = 0.05  # M1.c1
VIA = 0.19  # V1.a
VIA_IN_M1 = 0.01  # V1.c
VIA_END = 0.05  # V1.c1, M2.c1
VIA_IN_M2 = 0.005  # M2.c
M2_WIDTH = 0.20  # M2.a
M2_SPACE = 0.21  # M2.b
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
TRACK_PITCH = M2_WIDTH + M2_SPACE

# floorplan
RAIL = 0.48
COLUMN_SPACE = ACT_SPACE
CHANNEL_TRACK = 0.45  # p180 runs above the link row, off the other ring nodes
JOIN_SPACE = 0.5
TOP_PITCH = 1.0  # the upper clock pair is spread in free space to cut clk to clkb coupling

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
    centred(METAL1, x, y, VIA_BAR, VIA + 2 * VIA_END)
    centred(METAL2, x, y, VIA + 2 * VIA_END, max(M2_WIDTH, VIA + 2 * VIA_IN_M2))


def m1_column(x, y0, y1, width=CNT):
    box(METAL1, x - width / 2, y0, x + width / 2, y1)


def m2_column(x, y0, y1):
    box(METAL2, x - M2_WIDTH / 2, y0, x + M2_WIDTH / 2, y1)


def m2_track(y, x0, x1):
    box(METAL2, x0, y - M2_WIDTH / 2, x1, y + M2_WIDTH / 2)


def label(text, layer, pin, x0, y0, x1, y1):
    box(pin, x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer[0], texttype=layer[1]))


def read_devices(path):
    sizes, gates, pmos = {}, {}, set()
    for line in path.read_text().splitlines():
        code = line.split(";")[0].split()
        if len(code) < 7 or not code[5].startswith("sg13_lv_"):
            continue
        values = dict(re.findall(r"\b(w|l|ng)=([0-9.]+)u?(?=\s|$)", " ".join(code[6:])))
        name = code[0].upper()
        sizes[name] = (float(values["w"]), float(values["l"]), int(values.get("ng", 1)))
        gates[name] = code[2]
        if code[5] == "sg13_lv_pmos":
            pmos.add(name)
    return sizes, gates, pmos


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
            for row in self.rows:
                contact(strip, row)
            m1_column(strip, self.strip_low, self.strip_high)
            if self.narrow:
                centred(ACTIV, strip, self.rows[0], NARROW, NARROW)
        for left, right in self.gates:
            box(GATPOLY, left, self.bottom - GAT_END, right, self.top + GAT_END)

    def gate_centre(self, finger=0):
        left, right = self.gates[finger]
        return (left + right) / 2


def layout(sizes, gate_nets, pmos):
    devices = {name: Mos(size) for name, size in sizes.items()}

    def device(name):
        if name not in devices:
            raise KeyError(f"{name} is not in {SCHEMATIC.name}")
        return devices[name]

    # one row from Q to the ring's end at p180
    row = [("buffer", "XMB3N", "XMB3P"), ("buffer", "XMB2N", "XMB2P"), ("buffer", "XMB1N", "XMB1P"),
           ("inverter", "XMN3", "XMP3"), ("gate", "XMT3N", "XMT3P"),
           ("inverter", "XMN4", "XMP4"), ("gate", "XMT4N", "XMT4P"),
           ("inverter", "XMN5", "XMP5"), ("inverter", "XMN1", "XMP1"), ("gate", "XMT1N", "XMT1P"),
           ("inverter", "XMN2", "XMP2"), ("gate", "XMT2N", "XMT2P")]
    ring = [(n, p) for kind, n, p in row if kind == "inverter"]
    gates = [(n, p) for kind, n, p in row if kind == "gate"]
    buffers = [(n, p) for kind, n, p in row if kind == "buffer"]
    for n_name, p_name in ring:
        if device(n_name).fingers > 2 or device(p_name).fingers not in (1, 2, 4):
            raise ValueError(f"{n_name}, {p_name}: the ring's columns draw up to two nmos and four pmos fingers")
    for pair in gates + buffers:
        common = max(device(name).gap for name in pair)
        for name in pair:
            devices[name].gap = common
            if device(name).fingers > 2 or (pair in gates and device(name).fingers != 1):
                raise ValueError(f"{name}: too many fingers for its column")

    # heights of the nmos row
    probe = {name: Mos(sizes[name], devices[name].gap).place(0.0, 0.0) for name in sizes}
    nmos = [name for name in sizes if name not in pmos]
    tap_psd_top = RAIL / 2 + NARROW / 2 + PSD_TAP
    low_track = RAIL + M1_WIDE_SPACE + VIA_END + VIA / 2
    high_track = low_track + TRACK_PITCH
    tg_gate_bottom = high_track + VIA / 2 + M1_END
    tg_gate_top = tg_gate_bottom + CNT
    n_top = 0.0
    for name in nmos:
        mos = probe[name]
        low = tap_psd_top + PSD_NGATE
        if any(name == n_name for n_name, p_name in gates):
            low = max(low, tg_gate_top + CNT_GAT_ACT, tg_gate_top + M1_END + M1_WIDE_SPACE - mos.strip_low)
        n_top = max(n_top, low + mos.high)
    n_top = snap(n_top)

    # mid channel
    source_top = n_top + max(probe[name].strip_high - probe[name].high for name in nmos)
    link = snap(max(source_top + M1_SPACE + PAD / 2, n_top + CNT_GAT_ACT + CNT / 2, n_top + GAT_ACT + GATE_PAD / 2))
    track = snap(link + CHANNEL_TRACK)
    source_bottom = min(probe[name].strip_low for name in pmos)
    p_bottom = snap(max(n_top + 2 * NW_PACT,
                        track + VIA / 2 + VIA_END + M1_SPACE - source_bottom,
                        link + PAD / 2 + 2 * M1_SPACE + CNT - source_bottom))

    # place the columns
    columns = []
    x = 0.0

    def nmos_at(mos, left):
        return mos.place(left, n_top - mos.height)

    for kind, n_name, p_name in row:
        n, p = device(n_name), device(p_name)
        if kind == "inverter":
            # the nmos drain lines up under the load's drain
            offset = Mos(sizes[p_name], p.gap).place(0, 0).strips[1] - Mos(sizes[n_name], n.gap).place(0, 0).strips[1]
            p.place(x + max(0.0, -offset), p_bottom)
            nmos_at(n, p.x + offset)
        else:
            p.place(x, p_bottom)
            nmos_at(n, x)
        columns.append((kind, n, p))
        x = max(n.x + n.width, p.x + p.width) + COLUMN_SPACE
    x_min = 0.0
    x_max = x - COLUMN_SPACE

    # heights of the pmos row
    tg_p = [p for kind, n, p in columns if kind == "gate"]
    p_gate_bottom = snap(max(max(p.strip_high for p in tg_p) + M1_WIDE_SPACE + M1_END,
                             max(p.high for p in tg_p) + CNT_GAT_ACT))
    top_low = snap(p_gate_bottom + CNT + VIA / 2)
    top_high = snap(top_low + TOP_PITCH)
    loads = [p for kind, n, p in columns if kind == "inverter"]
    others = [p for kind, n, p in columns if kind == "buffer"]
    bar = snap(max(max(p.top for p in loads) + GAT_END,
                   max(p.top for p in others) + GAT_END + GAT_SPACE,
                   p_gate_bottom + CNT + CNT_IN_GAT + GAT_SPACE))
    bar_top = bar + GATE_PAD
    p_high = max(p.high for kind, n, p in columns)
    psd_top = snap(p_high + PSD_PGATE)
    vbp_top = bar_top - CNT_IN_GAT + M1_END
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
    label("VSS", METAL1_TEXT, METAL1_PIN, x_min, 0.0, x_max, RAIL)
    label("VDD", METAL1_TEXT, METAL1_PIN, x_min, vdd_bottom, x_max, vdd_top)

    def link_row(x0, x1):
        box(METAL1, x0, link - PAD / 2, x1, link + PAD / 2)

    def to_vss(mos, strip):
        m1_column(mos.strips[strip], RAIL / 2, mos.strip_high)

    def to_vdd(mos, strip):
        m1_column(mos.strips[strip], mos.strip_low, vdd_top - RAIL / 2)

    def gate_pad(mos, side):
        # the pad sits beside the first finger on the side away from the drain strip
        left, right = mos.gates[0] if side < 0 else mos.gates[-1]
        if side < 0:
            pad_x = right + mos.gap - M1_SPACE - PAD / 2
        else:
            pad_x = left - mos.gap + M1_SPACE + PAD / 2
        gate_contact(pad_x, link)
        first, last = mos.gates[0][0], mos.gates[-1][1]
        box(GATPOLY, min(first, pad_x - GATE_PAD / 2), link - GATE_PAD / 2,
            max(last, pad_x + GATE_PAD / 2), link + GATE_PAD / 2)
        return pad_x

    # columns
    pad, drain, left, right = {}, {}, {}, {}
    clock_vias = {(clock, side): [] for clock in ("CLK", "CLKB") for side in ("bottom", "top")}
    bottom_track = {"CLK": low_track, "CLKB": high_track}
    top_track = {"CLKB": top_low, "CLK": top_high}
    for kind, n_name, p_name in row:
        n, p = devices[n_name], devices[p_name]
        for mos in (n, p):
            mos.draw()
        if kind == "buffer":
            middle = 1 if n.fingers == 2 else 0
            for strip in range(len(n.strips)):
                if strip != middle:
                    to_vss(n, strip)
                    to_vdd(p, strip)
            m1_column(n.strips[middle], n.strip_low, p.strip_high)
            for finger_left, finger_right in n.gates:
                box(GATPOLY, finger_left, n.top, finger_right, p.bottom)
            pad[n_name] = gate_pad(n, +1)
            drain[n_name] = n.strips[middle]
        elif kind == "inverter":
            for strip in range(0, len(n.strips), 2):
                to_vss(n, strip)
            for strip in range(0, len(p.strips), 2):
                to_vdd(p, strip)
            m1_column(n.strips[1], n.strip_low, p.strip_high)
            if len(p.strips) > 3:
                # four load fingers: both drains meet under the load
                join = p.strip_low - M1_SPACE
                box(METAL1, p.strips[1] - CNT / 2, join - CNT, p.strips[3] + CNT / 2, join)
                m1_column(p.strips[3], join - CNT, p.strip_high)
            for finger_left, finger_right in n.gates:
                box(GATPOLY, finger_left, n.top, finger_right, link)
            for finger_left, finger_right in p.gates:
                box(GATPOLY, finger_left, p.top, finger_right, bar_top)
            pad[n_name] = gate_pad(n, -1)
            drain[n_name] = n.strips[1]
        else:
            for strip in (0, 1):
                m1_column(n.strips[strip], n.strip_low, p.strip_high)
            left[n_name], right[n_name] = n.strips
            centre = n.gate_centre()

            # nmos gate below, to the lower clock pair
            clock = gate_nets[n_name]
            gate_y = tg_gate_bottom + CNT / 2
            box(GATPOLY, n.gates[0][0], gate_y, n.gates[0][1], n.bottom)
            gate_contact(centre, gate_y)
            m1_column(centre, bottom_track[clock] - VIA / 2 - VIA_END, gate_y + CNT / 2 + M1_END, VIA_BAR)
            via(centre, bottom_track[clock])
            clock_vias[clock, "bottom"].append(centre)

            # pmos gate above, to the upper clock pair
            clock = gate_nets[p_name]
            gate_y = p_gate_bottom + CNT / 2
            box(GATPOLY, p.gates[0][0], p.top, p.gates[0][1], gate_y)
            gate_contact(centre, gate_y)
            m1_column(centre, gate_y - CNT / 2 - M1_END, top_track[clock] + VIA / 2 + VIA_END, VIA_BAR)
            via(centre, top_track[clock])
            clock_vias[clock, "top"].append(centre)

    # output stage, right to left
    link_row(drain["XMB1N"], pad["XMB2N"] + PAD / 2)  # qa
    link_row(drain["XMB2N"], pad["XMB3N"] + PAD / 2)  # qb
    link_row(pad["XMB1N"] - PAD / 2, pad["XMN3"] + PAD / 2)  # p180
    stub = (pad["XMB1N"] + pad["XMN3"]) / 2
    m1_column(stub, link, track + VIA / 2 + VIA_END, VIA_BAR)
    via(stub, track)

    # ring
    link_row(drain["XMN3"], left["XMT3N"])  # p0
    link_row(right["XMT3N"], pad["XMN4"] + PAD / 2)  # p45
    link_row(drain["XMN4"], left["XMT4N"])  # p225
    link_row(right["XMT4N"], pad["XMN5"] + PAD / 2)  # p270
    link_row(drain["XMN5"], pad["XMN1"] + PAD / 2)  # p90
    link_row(drain["XMN1"], left["XMT1N"])  # p90b
    link_row(right["XMT1N"], pad["XMN2"] + PAD / 2)  # p315
    link_row(drain["XMN2"], left["XMT2N"])  # p135

    # p180 back along the channel
    end = right["XMT2N"]
    m1_column(end, track - VIA / 2 - VIA_END, track + VIA / 2 + VIA_END, VIA_BAR)
    via(end, track)
    m2_track(track, stub - VIA / 2 - VIA_END, end + VIA / 2 + VIA_END)

    # bias bar over the loads, contacted past the last gate column
    vbp_x = snap(x_max - GATE_PAD / 2)
    first_load = min(left for p in loads for left, right in p.gates)
    box(GATPOLY, first_load, bar, vbp_x + GATE_PAD / 2, bar_top)
    contact(vbp_x, bar + GATE_PAD / 2)
    vbp = (vbp_x - 0.25, bar + CNT_IN_GAT - M1_END, vbp_x + CNT / 2 + M1_END, vbp_top)
    box(METAL1, *vbp)
    label("VBP", METAL1_TEXT, METAL1_PIN, *vbp)

    # clocks: a pair under the nmos row, a pair over the gate columns, joined at the ends
    clk_join = x_min - JOIN_SPACE
    clkb_join = x_max + JOIN_SPACE
    reach = VIA / 2 + VIA_END
    for side, tracks in (("bottom", bottom_track), ("top", top_track)):
        m2_track(tracks["CLK"], clk_join - M2_WIDTH / 2, max(clock_vias["CLK", side]) + reach)
        m2_track(tracks["CLKB"], min(clock_vias["CLKB", side]) - reach, clkb_join + M2_WIDTH / 2)
    m2_column(clk_join, bottom_track["CLK"] - M2_WIDTH / 2, top_track["CLK"] + M2_WIDTH / 2)
    m2_column(clkb_join, bottom_track["CLKB"] - M2_WIDTH / 2, top_track["CLKB"] + M2_WIDTH / 2)
    half = M2_WIDTH / 2
    label("CLK", METAL2_TEXT, METAL2_PIN, clk_join - half, link - 0.3, clk_join + half, link + 0.3)
    label("CLKB", METAL2_TEXT, METAL2_PIN, clkb_join - half, link - 0.3, clkb_join + half, link + 0.3)
    q = drain["XMB3N"]
    label("Q", METAL1_TEXT, METAL1_PIN, q - CNT / 2, link - 0.3, q + CNT / 2, link + 0.3)

    return x_max - x_min + 2 * JOIN_SPACE, vdd_top


def main():
    width, height = layout(*read_devices(SCHEMATIC))
    library = gdstk.Library("div4", unit=1e-6, precision=1e-9)
    library.add(cell)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"{OUTPUT}: {width:.2f} x {height:.2f} um")


if __name__ == "__main__":
    sys.exit(main())
