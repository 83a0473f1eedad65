# pelosc core layout

import argparse
import math
import pathlib

import gdstk

# Kit layers as (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

GRID = 0.005

# Source and drain pitch: licon 0.17 with 0.06 to each gate (licon.11 asks 0.055)
SD = 0.29
# Tap between varactor fingers: licon 0.17 with 0.265 to each gate (licon.10 asks 0.25)
VAR_SD = 0.70
# Gate bar: 0.25 off the diffusion, licon 0.17 with 0.08 of poly above and below (licon.8a)
BAR_GAP = 0.25
BAR = 0.33

# Electromigration limits of the kit's technology LEF (sky130_fd_sc_hd__nom.tlef,
# average current at Tj = 90 C): met1 and met2 2.8 mA/um, met3 and met4 6.8 mA/um,
# one via 0.29 mA, one via2 or via3 0.48 mA, one mcon 0.36 mA.
# The tail carries up to 1.8 mA at code 31 and ff, so its drain strap and the
# pair's source bus are sized for 2 mA.
EM_CURRENT = 2.0          # mA
TAIL_DRAIN_STRAP = 1.8    # met2, 2 mA needs 0.72 um
PAIR_SOURCE_BUS = 2.0     # met2, 2 mA needs 0.72 um
VIA1_LIMIT = 0.29         # mA a cut, so 2 mA needs 7 cuts


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, layer, text, x, y):
        number, kind = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))

    def squares(self, layer, size, space, x0, y0, x1, y1):
        """Fill a box with a centred array of cuts."""
        pitch = size + space
        columns = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
        rows = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
        left = (x0 + x1 - (columns - 1) * pitch - size) / 2
        bottom = (y0 + y1 - (rows - 1) * pitch - size) / 2
        left, bottom = snap(left), snap(bottom)
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def contact_column(self, x, y0, y1):
        """Licon, li, mcon and met1 on a diffusion strip, centred on x, from y0 to y1."""
        self.squares(LICON, 0.17, 0.19, x - 0.085, y0, x + 0.085, y1)
        count = max(1, math.floor((y1 - y0 - 0.17) / 0.36 + 1e-6) + 1)
        first = snap((y0 + y1 - (count - 1) * 0.36 - 0.17) / 2)
        last = first + (count - 1) * 0.36 + 0.17
        self.box(LI, x - 0.085, first - 0.08, x + 0.085, last + 0.08)
        self.squares(MCON, 0.17, 0.19, x - 0.085, y0, x + 0.085, y1)
        self.box(MET1, x - 0.13, first - 0.06, x + 0.13, last + 0.06)
        return first - 0.06, last + 0.06

    def via1_column(self, x, y0, y1, strip=None):
        """Via1 cuts on a met1 strip at x, inside a met2 bus from y0 to y1."""
        if strip:
            y0, y1 = max(y0, strip[0]), min(y1, strip[1])
        return self.squares(VIA1, 0.15, 0.17, x - 0.075, y0 + 0.085, x + 0.075, y1 - 0.085)

    def stack(self, x0, y0, x1, y1, top=MET4):
        """Via2 and via3 from a met2 wire up to met3 or met4 over the box."""
        self.squares(VIA2, 0.2, 0.2, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)
        self.box(MET3, x0, y0, x1, y1)
        if top == MET4:
            self.squares(VIA3, 0.2, 0.2, x0 + 0.09, y0 + 0.09, x1 - 0.09, y1 - 0.09)

    def ring(self, x0, y0, x1, y1, implant, middle=()):
        """Tap guard ring 0.41 wide outside the box, with li and met1, and optional inner bars at the y given."""
        width = 0.41
        outer = (x0 - width, y0 - width, x1 + width, y1 + width)
        sides = [(outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
                 (outer[0], y0, x0, y1), (x1, y0, outer[2], y1)]
        sides += [(x0, y, x1, y + width) for y in middle]
        for side in sides:
            self.box(TAP, *side)
            self.box(implant, side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
            self.box(LI, *side)
            self.box(MET1, *side)
        for horizontal in sides[:2] + sides[4:]:
            inside = (horizontal[0] + 0.12, horizontal[1] + 0.12, horizontal[2] - 0.12, horizontal[3] - 0.12)
            self.squares(LICON, 0.17, 0.19, *inside)
            self.squares(MCON, 0.17, 0.19, *inside)
        # Keep the side contacts 0.24 clear of those of the crossing bars
        breaks = sorted([y0 - width, *middle, y1])
        for vertical in sides[2:4]:
            for low, high in zip(breaks, breaks[1:]):
                self.squares(LICON, 0.17, 0.19, vertical[0] + 0.12, low + width + 0.12, vertical[2] - 0.12, high - 0.12)
                self.squares(MCON, 0.17, 0.19, vertical[0] + 0.12, low + width + 0.12, vertical[2] - 0.12, high - 0.12)
        return outer


def mos_row(draw, x0, y0, length, width, gates, bar_up, kind, tie):
    """One diffusion strip of gate fingers.

    gates holds a gate net name per finger; a run of equal names gets one poly bar.
    Fingers named tie are dummies, tied through li to the outer region beside them.
    Returns the source and drain centres, their met1 spans, the bars as
    (net, x0, x1, contact xs, bar met1 box) and the diffusion's box.
    """
    count = len(gates)
    total = count * length + (count + 1) * SD
    y1 = y0 + width
    draw.box(DIFF, x0, y0, x0 + total, y1)
    implant = NSDM if kind == "n" else PSDM
    draw.box(implant, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y1 + 0.125)

    centres = [x0 + SD / 2 + index * (length + SD) for index in range(count + 1)]
    fingers = [x0 + SD + index * (length + SD) for index in range(count)]
    if bar_up:
        bar_y0, bar_y1 = y1 + BAR_GAP, y1 + BAR_GAP + BAR
    else:
        bar_y0, bar_y1 = y0 - BAR_GAP - BAR, y0 - BAR_GAP
    # Run the fingers from a 0.15 end cap to the bar (poly.8 asks 0.13)
    for left in fingers:
        draw.box(POLY, left, min(y0 - 0.15, bar_y0), left + length, max(y1 + 0.15, bar_y1))

    # Contact every source and drain
    strips = [draw.contact_column(centre, y0 + 0.12, y1 - 0.12) for centre in centres]

    # Join each run of equal gates with one bar
    bars = []
    start = 0
    while start < count:
        end = start
        while end + 1 < count and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        if net == tie:
            outer = start if start == 0 else end + 1
            bar_x0 = min(fingers[start], centres[outer] - SD / 2)
            bar_x1 = max(fingers[end] + length, centres[outer] + SD / 2)
            draw.box(POLY, bar_x0, bar_y0, bar_x1, bar_y1)
            contact_y = bar_y0 + 0.08
            draw.box(LICON, centres[outer] - 0.085, contact_y, centres[outer] + 0.085, contact_y + 0.17)
            if bar_up:
                draw.box(LI, centres[outer] - 0.085, strips[outer][1] - 0.1, centres[outer] + 0.085, contact_y + 0.25)
            else:
                draw.box(LI, centres[outer] - 0.085, contact_y - 0.08, centres[outer] + 0.085, strips[outer][0] + 0.1)
        else:
            bar_x0, bar_x1 = fingers[start], fingers[end] + length
            draw.box(POLY, bar_x0, bar_y0, bar_x1, bar_y1)
            contact_y = bar_y0 + 0.08
            xs = centres[start + 1:end + 1] or [(bar_x0 + bar_x1) / 2]
            for x in xs:
                draw.box(LICON, x - 0.085, contact_y, x + 0.085, contact_y + 0.17)
                draw.box(MCON, x - 0.085, contact_y, x + 0.085, contact_y + 0.17)
            draw.box(LI, xs[0] - 0.165, contact_y, xs[-1] + 0.165, contact_y + 0.17)
            metal = (xs[0] - 0.145, contact_y - 0.045, xs[-1] + 0.145, contact_y + 0.215)
            draw.box(MET1, *metal)
            bars.append((net, bar_x0, bar_x1, xs, metal))
        start = end + 1
    draw.box(NPC, x0 - 0.1, bar_y0 - 0.02, x0 + total + 0.1, bar_y1 + 0.02)
    return centres, strips, bars, (x0, y0, x0 + total, y1)


def varactor_group(draw, x0, y0, fingers, width, length):
    """Varactor fingers over one n-well tap: gate bars below and above, well contacts between."""
    total = fingers * length + (fingers + 1) * VAR_SD
    y1 = y0 + width
    draw.box(TAP, x0, y0, x0 + total, y1)
    draw.box(NSDM, x0 - 0.125, y0 - 0.125, x0 + total + 0.125, y1 + 0.125)
    centres = [x0 + VAR_SD / 2 + index * (length + VAR_SD) for index in range(fingers + 1)]
    lefts = [x0 + VAR_SD + index * (length + VAR_SD) for index in range(fingers)]
    low = (y0 - BAR_GAP - BAR, y0 - BAR_GAP)
    high = (y1 + BAR_GAP, y1 + BAR_GAP + BAR)
    for left in lefts:
        draw.box(POLY, left, low[0], left + length, high[1])
    metals = []
    for bar_y0, bar_y1 in (low, high):
        draw.box(POLY, lefts[0], bar_y0, lefts[-1] + length, bar_y1)
        contact_y = bar_y0 + 0.08
        xs = centres[1:-1]
        for x in xs:
            draw.box(LICON, x - 0.085, contact_y, x + 0.085, contact_y + 0.17)
            draw.box(MCON, x - 0.085, contact_y, x + 0.085, contact_y + 0.17)
        draw.box(LI, xs[0] - 0.165, contact_y, xs[-1] + 0.165, contact_y + 0.17)
        draw.box(NPC, lefts[0] - 0.1, contact_y - 0.1, lefts[-1] + length + 0.1, contact_y + 0.27)
        metals.append((contact_y - 0.045, contact_y + 0.215, xs))
    for centre in centres:
        draw.contact_column(centre, y0 + 0.12, y1 - 0.12)
    well = (x0 - 0.18, low[0] - 0.15, x0 + total + 0.18, high[1] + 0.15)
    draw.box(NWELL, *well)
    return centres, metals, well, (x0, y0, x0 + total, y1)


def draw_tail(draw, y0):
    """Tail mirror row in its own n-well and n+ ring: dummy, 5 units, diode, 5 units, dummy."""
    length, finger, fingers = 0.35, 5.5, 10
    units = ["CT"] * 5 + ["TAILG"] + ["CT"] * 5
    gates = ["VDD"] + ["TAILG"] * (fingers * len(units)) + ["VDD"]
    regions = ["VDD", "VDD"]
    for drain in units:
        for index in range(fingers):
            regions.append(drain if index % 2 == 0 else "VDD")
    regions.append("VDD")
    total = len(gates) * length + (len(gates) + 1) * SD
    x0 = -total / 2
    centres, strips, bars, extent = mos_row(draw, x0, y0, length, finger, gates, True, "p", "VDD")

    # Run supply, drain strap and gate buses over the row
    vdd = (y0 + 0.4, y0 + 1.8)
    ct = (y0 + 2.2, y0 + 2.2 + TAIL_DRAIN_STRAP)
    tailg = (ct[1] + 0.4, bars[0][4][3])
    buses = {"VDD": vdd, "CT": ct, "TAILG": tailg}
    cuts = {net: 0 for net in buses}
    for centre, net, strip in zip(centres, regions, strips):
        cuts[net] += draw.via1_column(centre, *buses[net], strip)
    if cuts["CT"] * VIA1_LIMIT < EM_CURRENT:
        raise ValueError(f"{cuts['CT']} via1 cuts on the drain strap carry less than {EM_CURRENT} mA")
    for net, bar_x0, bar_x1, xs, metal in bars:
        for x in xs[1:-1]:
            draw.box(VIA1, x - 0.075, metal[1] + 0.055, x + 0.075, metal[1] + 0.205)

    # Enclose the row in its n+ ring and n-well
    inner = (extent[0] - 1.0, y0 - 1.0, extent[2] + 1.0, tailg[1] + 1.0)
    outer = draw.ring(*inner, NSDM)
    draw.box(NWELL, outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    draw.box(MET2, inner[0] - 0.41, vdd[0], inner[2] + 0.41, vdd[1])
    for x in (inner[0] - 0.205, inner[2] + 0.205):
        draw.via1_column(x, *vdd)
    draw.box(MET2, extent[0], ct[0], extent[2], ct[1])
    draw.box(MET2, extent[0], tailg[0], extent[2], tailg[1])
    draw.label(MET2, "VDD", inner[0] + 0.5, sum(vdd) / 2)
    draw.label(MET2, "CT", 0, sum(ct) / 2)
    draw.label(MET2, "TAILG", 0, sum(tailg) / 2)
    return (outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)


def draw_pair(draw, centre_y, bus_x):
    """Cross-coupled pair, ABBA over BAAB, around one shared source bus."""
    length, finger = 0.18, 5.0
    drain = {"A": "TANKP", "B": "TANKN"}
    gate = {"A": "TANKN", "B": "TANKP"}
    half_gap = PAIR_SOURCE_BUS / 2 + 0.4
    lines = {}
    rows = []
    for order, upper in (("ABBA", True), ("BAAB", False)):
        gates, regions = ["VSS"], ["VSS", "VSS"]
        for device in order:
            for index in range(4):
                gates.append(gate[device])
                regions.append(drain[device] if index % 2 == 0 else "VSS")
        gates.append("VSS")
        regions.append("VSS")
        total = len(gates) * length + (len(gates) + 1) * SD
        y0 = centre_y + half_gap if upper else centre_y - half_gap - finger
        centres, strips, bars, extent = mos_row(draw, -total / 2, y0, length, finger, gates, upper, "n", "VSS")
        rows.append((centres, strips, regions, extent))

        # Run the drain buses over the row, TANKP nearer the source bus
        sign = 1 if upper else -1
        near = centre_y + sign * (half_gap + 0.7), centre_y + sign * (half_gap + 2.1)
        far = centre_y + sign * (half_gap + 2.9), centre_y + sign * (half_gap + 4.3)
        buses = {"TANKP": tuple(sorted(near)), "TANKN": tuple(sorted(far))}
        reach = bus_x[1] + 0.1
        for net, (low, high) in buses.items():
            draw.box(MET2, -reach, low, reach, high)
            side = -1 if net == "TANKP" else 1
            draw.stack(min(side * bus_x[0], side * bus_x[1]), low, max(side * bus_x[0], side * bus_x[1]), high)
        for centre, net in zip(centres, regions):
            if net in buses:
                draw.via1_column(centre, *buses[net])

        # Cross-couple on two full-width lines beyond the bars, inner devices on the nearer one
        edge = bars[0][4][3] if upper else bars[0][4][1]
        inner_net = gate[order[1]]
        for net in (inner_net, gate[order[0]]):
            offset = 0.3 if net == inner_net else 1.3
            low, high = sorted((edge + sign * offset, edge + sign * (offset + 0.6)))
            draw.box(MET2, -reach, low, reach, high)
            side = -1 if net == "TANKP" else 1
            draw.stack(min(side * bus_x[0], side * bus_x[1]), low, max(side * bus_x[0], side * bus_x[1]), high)
            lines[(upper, net)] = (low, high)
            for bar_net, bar_x0, bar_x1, xs, metal in bars:
                if bar_net != net:
                    continue
                x = xs[len(xs) // 2]
                end = high if upper else low
                draw.box(MET1, x - 0.13, min(metal[1], end), x + 0.13, max(metal[3], end))
                draw.via1_column(x, low, high)

    # Run the source strips of both rows across the shared source bus
    low, high = centre_y - PAIR_SOURCE_BUS / 2, centre_y + PAIR_SOURCE_BUS / 2
    upper_rows, lower_rows = rows
    cuts = 0
    for centre, net in zip(upper_rows[0], upper_rows[2]):
        if net == "VSS":
            top = upper_rows[3][1] + 1.0
            bottom = lower_rows[3][3] - 1.0
            draw.box(MET1, centre - 0.13, bottom, centre + 0.13, top)
            cuts += draw.via1_column(centre, low, high)
    if cuts * VIA1_LIMIT < EM_CURRENT:
        raise ValueError(f"{cuts} via1 cuts on the source bus carry less than {EM_CURRENT} mA")
    bottom = min(value[0] for value in lines.values())
    top = max(value[1] for value in lines.values())
    return (-reach, reach), (low, high), bottom, top


def draw_varactors(draw, y0, rows, per_group, spine, strap_x):
    """Varactor rows across the axis, P and N swapping sides from row to row."""
    # No end dummies: with the lines swapping sides, each line owns one group on each side of
    # the axis, so both see the same outer fingers at the cell edge and at the spine. An end
    # finger's shift then moves both lines alike, which the trim absorbs, and skews neither
    # the amplitude nor the duty cycle.
    width, length = 10.0, 0.3
    group = per_group * length + (per_group + 1) * VAR_SD
    axis_gap = 1.5
    pitch = width + 2 * (BAR_GAP + BAR + 0.15) + 1.3
    first_tap = y0 + BAR_GAP + BAR + 0.15
    top = y0
    for row in range(rows):
        tap_y = first_tap + row * pitch
        nets = ("TANKP", "TANKN") if row % 2 == 0 else ("TANKN", "TANKP")
        straps = {"TANKP": (tap_y + 2.5, tap_y + 3.7), "TANKN": (tap_y + 6.3, tap_y + 7.5)}
        for side, net in zip((-1, 1), nets):
            x0 = -axis_gap - group if side < 0 else axis_gap
            centres, metals, well, tap = varactor_group(draw, x0, tap_y, per_group, width, length)
            for centre in centres:
                draw.via1_column(centre, *straps[net])
            for low, high, xs in metals:
                if side < 0:
                    draw.box(MET1, xs[0] - 0.145, low, spine[0] + 0.01, high)
                else:
                    draw.box(MET1, spine[1] - 0.01, low, xs[-1] + 0.145, high)
            top = max(top, well[3])
        # Run each strap from its own group to its own bus only, to keep the lines apart
        outer_x = axis_gap + group
        for group_side, net in zip((-1, 1), nets):
            low, high = straps[net]
            bus_side = -1 if net == "TANKP" else 1
            end = group_side * axis_gap if bus_side == group_side else bus_side * strap_x[1]
            draw.box(MET2, group_side * outer_x, low, end, high)
            draw.stack(min(bus_side * strap_x[0], bus_side * strap_x[1]), low,
                       max(bus_side * strap_x[0], bus_side * strap_x[1]), high)
    draw.box(MET1, spine[0], y0, spine[1], top)
    return axis_gap + group + 0.18, top


def build(path):
    draw = Drawing("pelosc_core")

    # Draw the tail row at the bottom
    print("pelosc_core: tail row, 11 units and 2 dummies", flush=True)
    tail_well = draw_tail(draw, 0.0)

    # Draw the pair and the varactors inside one p+ ring with a bar between them
    # Leave 0.85 between the tail's n-well and the p+ ring, whose outer edge lies 10.06 below the pair's centre
    bus_x = (3.0, 5.2)
    pair_centre = tail_well[3] + 1.0 + 0.41 + 9.5
    print("pelosc_core: pair, ABBA over BAAB", flush=True)
    pair_extent, source_bus, pair_bottom, pair_top = draw_pair(draw, pair_centre, bus_x)
    divider = pair_top + 0.8
    spine = (-0.5, 0.5)
    print("pelosc_core: varactors, 2 rows of 8 units a side", flush=True)
    varactor_x, varactor_top = draw_varactors(draw, divider + 0.41 + 0.6, 2, 8, spine, bus_x)
    half = max(varactor_x, pair_extent[1]) + 0.7
    inner = (-half, pair_bottom - 0.8, half, varactor_top + 0.6)
    outer = draw.ring(*inner, PSDM, middle=(divider,))

    # Tie the source bus to the ring
    draw.box(MET2, inner[0] - 0.41, source_bus[0], inner[2] + 0.41, source_bus[1])
    for x in (inner[0] - 0.205, inner[2] + 0.205):
        draw.via1_column(x, *source_bus)
    draw.label(MET2, "VSS", inner[0] + 0.5, sum(source_bus) / 2)

    # Take the VCTRL spine up to the top edge on met3
    top_edge = outer[3] + 1.0
    spine_top = varactor_top - 0.2
    draw.box(MET2, spine[0], spine_top - 0.6, spine[1], spine_top)
    draw.via1_column(0.0, spine_top - 0.6, spine_top)
    draw.stack(spine[0], spine_top - 0.6, spine[1], spine_top, top=MET3)
    draw.box(MET3, spine[0], spine_top - 0.6, spine[1], top_edge)
    draw.label(MET3, "VCTRL", 0.0, top_edge - 0.3)

    # Run the tank buses on met4, mirrored, from the pair to the top edge
    for net, side in (("TANKP", -1), ("TANKN", 1)):
        x0, x1 = sorted((side * (bus_x[0] - 0.5), side * (bus_x[1] + 0.3)))
        draw.box(MET4, x0, pair_bottom, x1, top_edge)
        draw.label(MET4, net, (x0 + x1) / 2, top_edge - 0.5)

    path.parent.mkdir(parents=True, exist_ok=True)
    draw.library.write_gds(str(path))
    return draw.cell


def main():
    parser = argparse.ArgumentParser(description="Draw the pelosc core")
    parser.add_argument("--out", default="build/gds/pelosc_core.gds")
    arguments = parser.parse_args()
    path = pathlib.Path(arguments.out)
    cell = build(path)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"pelosc_core: {x1 - x0:.2f} x {y1 - y0:.2f} um written to {path}")


if __name__ == "__main__":
    main()
