#!/usr/bin/env python3
"""Quadrant layout for IHP SG13G2: python3 layout/quadrant.py [GDS], by default build/layout/quadrant.gds."""

import os
import pathlib
import sys

import gdstk

KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"
OUTPUT = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/quadrant.gds")

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, PSD = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (14, 0)
VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
SALBLOCK, POLYRES, EXTBLOCK, HEATRES, HEATTRANS, SUBSTRATE = (28, 0), (128, 0), (111, 0), (52, 0), (51, 0), (40, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]

top = gdstk.Cell("quadrant")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    top.add(
        gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer[0], datatype=layer[1])
    )


def wire(layer, x0, y0, x1, y1, width=0.3):
    """Straight horizontal or vertical wire with square ends."""
    h = width / 2
    if y0 == y1:
        box(layer, min(x0, x1) - h, y0 - h, max(x0, x1) + h, y0 + h)
    else:
        box(layer, x0 - h, min(y0, y1) - h, x0 + h, max(y0, y1) + h)


def via(x, y, lower, upper):
    """Via stack between two metal levels (1 = Metal1) with 0.4 um landing pads."""
    for level in range(lower, upper + 1):
        box(METALS[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    for level in range(lower, upper):
        box(VIAS[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def contacts_column(x, y0, y1):
    """Cont column centred at x between y0 and y1, 0.16 squares at 0.34 pitch."""
    count = int((y1 - y0 - 0.16) / 0.34 + 1e-6) + 1
    start = (y0 + y1) / 2 - ((count - 1) * 0.34 + 0.16) / 2
    for k in range(count):
        box(CONT, x - 0.08, start + k * 0.34, x + 0.08, start + k * 0.34 + 0.16)


def contacts_row(x0, x1, y):
    count = int((x1 - x0 - 0.16) / 0.34 + 1e-6) + 1
    start = (x0 + x1) / 2 - ((count - 1) * 0.34 + 0.16) / 2
    for k in range(count):
        box(CONT, start + k * 0.34, y - 0.08, start + k * 0.34 + 0.16, y + 0.08)


def poly_contact(x, y):
    """Contacted poly head: 0.36 poly square, one contact, 0.32 Metal1 pad."""
    box(GATPOLY, x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(METAL1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)


# Devices

def mos(x0, y0, width, length, fingers):
    """sg13_lv_nmos with vertical fingers from (x0, y0); returns the stripe x and gate x ranges.

    Gates end 0.18 um past the diffusion, as in the PCell, and the caller takes them
    on to its own contact heads.
    """
    finger_width = width / fingers
    total = 0.68 + fingers * length + (fingers - 1) * 0.38
    box(ACTIV, x0, y0, x0 + total, y0 + finger_width)
    stripes, gates = [x0 + 0.15], []
    for k in range(fingers):
        g0 = x0 + 0.34 + k * (length + 0.38)
        gates.append((g0, g0 + length))
        box(GATPOLY, g0, y0 - 0.18, g0 + length, y0 + finger_width + 0.18)
        box(HEATTRANS, g0, y0 - 0.18, g0 + length, y0 + finger_width + 0.18)
        stripes.append(g0 + length + 0.19 if k < fingers - 1 else x0 + total - 0.15)
    for x in stripes:
        contacts_column(x, y0 + 0.07, y0 + finger_width - 0.07)
        box(METAL1, x - 0.13, y0 + 0.02, x + 0.13, y0 + finger_width - 0.02)
    return stripes, gates


def rppd(x0, y0, width, length):
    """Vertical rppd body from (x0, y0), heads below and above; returns the head centres."""
    box(GATPOLY, x0, y0 - 0.43, x0 + width, y0 + length + 0.43)
    box(PSD, x0 - 0.18, y0 - 0.61, x0 + width + 0.18, y0 + length + 0.61)
    box(EXTBLOCK, x0 - 0.2, y0 - 0.61, x0 + width + 0.2, y0 + length + 0.61)
    box(SALBLOCK, x0 - 0.2, y0, x0 + width + 0.2, y0 + length)
    box(POLYRES, x0, y0, x0 + width, y0 + length)
    box(HEATRES, x0, y0, x0 + width, y0 + length)
    heads = []
    for y in (y0 - 0.28, y0 + length + 0.28):
        box(CONT, x0 + 0.07, y - 0.08, x0 + width - 0.07, y + 0.08)
        box(METAL1, x0 + 0.02, y - 0.15, x0 + width - 0.02, y + 0.15)
        heads.append((x0 + width / 2, y))
    return heads


def cmim(x0, y0, width, length):
    """cap_cmim from (x0, y0): Metal5 bottom plate, TopMetal1 top plate through Vmim."""
    box(MIM, x0, y0, x0 + width, y0 + length)
    box(METAL5, x0 - 0.6, y0 - 0.6, x0 + width + 0.6, y0 + length + 0.6)
    box(TOPMETAL1, x0 + 0.265, y0 + 0.265, x0 + width - 0.265, y0 + length - 0.265)

    def positions(start, size):
        count = int((size - 1.2 - 0.42) / 1.26) + 1
        first = start + (size - (count - 1) * 1.26 - 0.42) / 2
        return [first + k * 1.26 for k in range(count)]

    for x in positions(x0, width):
        for y in positions(y0, length):
            box(VMIM, x, y, x + 0.42, y + 0.42)


def top_plate_tap(x, y):
    """TopMetal1 to Metal3 at (x, y), outside any bottom plate."""
    box(TOPMETAL1, x - 0.9, y - 0.9, x + 0.9, y + 0.9)
    box(TOPVIA1, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box(METAL5, x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    via(x, y, 3, 5)


def ptap(x, y, width=1.0, height=1.0):
    """Substrate tap centred at (x, y) on Metal1."""
    x0, y0 = x - width / 2, y - height / 2
    box(ACTIV, x0, y0, x0 + width, y0 + height)
    box(SUBSTRATE, x0, y0, x0 + width, y0 + height)
    box(PSD, x0 - 0.03, y0 - 0.03, x0 + width + 0.03, y0 + height + 0.03)
    box(METAL1, x0 + 0.08, y0 + 0.03, x0 + width - 0.08, y0 + height - 0.03)
    for k in range(int((height - 0.16) / 0.34 + 1e-6) + 1):
        contacts_row(x0 + 0.08, x0 + width - 0.08, y0 + 0.16 + k * 0.34)


def pin(layer, name, x, y, size=0.3):
    box((layer[0], 2), x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    top.add(gdstk.Label(name, (snap(x), snap(y)), layer=layer[0], texttype=2))


# Floor plan: every vertical trunk is Metal4, horizontal buses Metal2,
# the calibration cells' own verticals Metal3

PITCH = 3.4
CELLS = 26
X_CELL = [(k - (CELLS - 1) / 2) * PITCH for k in range(CELLS)]
Y_LOGIC, Y_REF, Y_GND, Y_IB = 1.0, 2.0, 3.0, 4.0
Y_TAIL = {"tq": 13.0, "ti": 14.0, "t01": 15.0, "t02": 16.0}
EDGE_LEFT, EDGE_RIGHT = -47.0, 47.0

TRUNK = {
    "t01": X_CELL[8] - 1.02, "o0n": -17.5, "ti": X_CELL[7], "o45n": -19.9, "ap": -21.0, "bp": -22.2,
    "t02": X_CELL[17], "o0p": 16.5, "tq": X_CELL[18] - 1.02, "o45p": 18.9, "an": 20.0, "bn": 21.1,
    "ib": X_CELL[5], "gnd_l": X_CELL[4], "ref": X_CELL[20], "gnd_r": X_CELL[21], "logic": X_CELL[19],
    "lvl_l": -40.0, "lvl_r": 40.0, "vcc": 0.0,
}


def trunk(name, y0, y1, width=0.6):
    wire(METAL4, TRUNK[name], y0, TRUNK[name], y1, width)


def slot_kind(slot):
    """'d' dummy, 'k' 45-degree cell, 'm' 0-degree cell; mirrored about the axis."""
    if slot in (0, CELLS - 1):
        return "d"
    side = slot if slot <= (CELLS - 2) // 2 else CELLS - 1 - slot
    return "k" if side % 2 else "m"


def centre_out(count):
    """Positions 0..count-1 ordered from the axis outwards, alternating sides."""
    half = count // 2
    order = []
    for k in range(half):
        order += [half - 1 - k, half + k]
    return order


def calibration_row():
    k_slots = [s for s in range(CELLS) if slot_kind(s) == "k"]
    m_slots = [s for s in range(CELLS) if slot_kind(s) == "m"]
    # thermometer bits fill from the axis outwards, so every code keeps its centroid near it
    gate = {k_slots[p]: f"c{bit}" for bit, p in enumerate(centre_out(12))}
    # the 0-degree cells alternate tied high and tied low, mirrored
    for p, slot in enumerate(m_slots):
        side = p if p < 6 else 11 - p
        gate[slot] = "vdd_logic" if side % 2 == 0 else "gnd"
    for slot, x in enumerate(X_CELL):
        cell(x, slot_kind(slot), gate.get(slot))

    # buses below and above the cells
    for y, width in ((Y_LOGIC, 0.5), (Y_REF, 0.4), (Y_GND, 0.5), (Y_IB, 0.4)):
        wire(METAL2, EDGE_LEFT + 0.5, y, EDGE_RIGHT - 0.5, y, width)
    for y in Y_TAIL.values():
        wire(METAL2, X_CELL[0] - 1.2, y, X_CELL[-1] + 1.2, y, 0.6)


def cell(x, kind, gate):
    """Unit source, steering pair and substrate tap of one cell (or a dummy) at x.

    The steering pair is one diffusion of four 4 um fingers, q outside and i
    inside (Dq q S i Di i S q Dq): the q fingers join under it, the i fingers above.
    """
    unit, _ = mos(x - 0.84, 4.6, 1.24, 1.0, 1)
    box(GATPOLY, x - 0.5, Y_IB - 0.18, x + 0.5, 4.6)
    box(CONT, x - 0.08, Y_IB - 0.08, x + 0.08, Y_IB + 0.08)
    steer, gates = mos(x - 1.17, 7.4, 16.0, 0.13, 4)
    (q1, _), (i1, _), (i2, _), (q2, _) = gates
    for g0 in (q1, q2):
        box(GATPOLY, g0, 6.44, g0 + 0.13, 7.22)
    box(GATPOLY, q1, 6.44, q2 + 0.13, 6.8)
    box(GATPOLY, i1, 11.58, i2 + 0.13, 11.98)
    poly_contact(x, 6.62)
    poly_contact(x, 11.8)
    # common source on Metal2, down the right stripe to the unit drain
    for stripe in (steer[1], steer[3]):
        box(VIA1, stripe - 0.095, 7.905, stripe + 0.095, 8.095)
    wire(METAL2, steer[1], 8.0, steer[3], 8.0, 0.4)
    wire(METAL1, steer[3], 7.42, steer[3], 6.15, 0.26)
    wire(METAL1, steer[3], 6.15, unit[1], 6.15, 0.26)
    wire(METAL1, unit[1], 6.15, unit[1], 5.78, 0.26)
    # unit source to the ground bus, with a tap beside it
    wire(METAL1, unit[0], 5.78, unit[0], Y_GND, 0.26)
    via(unit[0], Y_GND, 1, 2)
    ptap(x - 1.25, Y_GND)
    box(METAL1, x - 1.25, Y_GND - 0.47, unit[0] + 0.13, Y_GND + 0.47)
    if kind == "d":
        box(METAL1, x - 1.2, Y_IB - 0.2, x + 1.2, 12.0)
        return
    via(x, Y_IB, 1, 2)
    # gates: code (or tie) on the left line, ref on the right one
    for y, line in ((6.62, x - 1.3), (11.8, x + 1.3)):
        box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        wire(METAL2, x, y, line, y)
        via(line, y, 2, 3)
    wire(METAL3, x + 1.3, 11.8, x + 1.3, Y_REF)
    via(x + 1.3, Y_REF, 2, 3)
    if gate.startswith("c"):
        wire(METAL3, x - 1.3, 6.62, x - 1.3, 0.15)
        pin(METAL3, gate, x - 1.3, 0.35)
    else:
        tie = Y_LOGIC if gate == "vdd_logic" else Y_GND
        wire(METAL3, x - 1.3, 6.62, x - 1.3, tie)
        via(x - 1.3, tie, 2, 3)
    # drains up to the tail buses: both q stripes on Metal2, the i stripe alone
    tail_q, tail_i = ("tq", "ti") if kind == "k" else ("t01", "t02")
    for stripe in (steer[0], steer[4]):
        box(VIA1, stripe - 0.095, 8.905, stripe + 0.095, 9.095)
    wire(METAL2, steer[0], 9.0, steer[4], 9.0, 0.4)
    via(steer[0], 9.0, 2, 3)
    wire(METAL3, steer[0], 9.0, steer[0], Y_TAIL[tail_q])
    via(steer[0], Y_TAIL[tail_q], 2, 3)
    box(VIA1, steer[2] - 0.095, 10.305, steer[2] + 0.095, 10.495)
    via(steer[2], 10.4, 2, 3)
    wire(METAL3, steer[2], 10.4, steer[2], Y_TAIL[tail_i])
    via(steer[2], Y_TAIL[tail_i], 2, 3)


def tail(y0, net):
    """Fixed tail, 19 fingers of 2/1 um, centred on the axis."""
    x0 = -(0.68 + 19 * 1.0 + 18 * 0.38) / 2
    stripes, gates = mos(x0, y0, 38.0, 1.0, 19)
    box(GATPOLY, gates[0][0], y0 + 2.18, gates[-1][1], y0 + 2.66)
    for g0, g1 in gates:
        box(CONT, (g0 + g1) / 2 - 0.08, y0 + 2.4, (g0 + g1) / 2 + 0.08, y0 + 2.56)
    # gates on Metal1 to the ib trunk
    wire(METAL1, TRUNK["ib"], y0 + 2.48, gates[-1][1] - 0.1, y0 + 2.48, 0.3)
    via(TRUNK["ib"], y0 + 2.48, 1, 4)
    # sources down to the ground bar, drains up through Via1 to the tail bar
    for k, x in enumerate(stripes):
        if k % 2 == 0:
            box(METAL1, x - 0.13, y0 - 0.7, x + 0.13, y0 + 0.1)
        else:
            box(VIA1, x - 0.095, y0 + 0.905, x + 0.095, y0 + 1.095)
    wire(METAL1, stripes[0] - 0.13, y0 - 0.7, stripes[-1] + 0.13, y0 - 0.7, 0.4)
    for x in (stripes[0] - 1.5, stripes[-1] + 1.5):
        ptap(x, y0 - 0.7, 1.0, 1.0)
        wire(METAL1, x, y0 - 0.7, stripes[0] if x < 0 else stripes[-1], y0 - 0.7, 0.4)
    side = -1 if TRUNK[net] < 0 else 1
    wire(METAL2, stripes[1] if side > 0 else stripes[-1], y0 + 1.0, TRUNK[net], y0 + 1.0, 0.4)
    via(TRUNK[net], y0 + 1.0, 2, 4)
    for name in ("gnd_l", "gnd_r"):
        via(TRUNK[name], y0 - 0.7, 1, 4)
        wire(METAL1, TRUNK[name], y0 - 0.7, stripes[0] if TRUNK[name] < 0 else stripes[-1], y0 - 0.7, 0.4)


def pair_row(y, emitter, collector_p, collector_n, base_p, base_n, npn):
    """Halves of the p and n devices as p n n p, on Metal2 buses to their trunks.

    The n halves sit inside, so the inner buses (y + 4.3 and y - 4.1) run right
    and the outer ones left; every trunk on the left gets the p side.
    """
    places = [(-10.8, "p"), (-3.6, "n"), (3.6, "n"), (10.8, "p")]
    c_inner, c_outer, b_inner, b_outer = y + 4.3, y + 5.1, y - 4.1, y - 4.9
    for x, side in places:
        top.add(gdstk.Reference(npn, (x, y)))
        c_y, b_y = (c_outer, b_outer) if side == "p" else (c_inner, b_inner)
        wire(METAL1, x, y + 1.13, x, c_y)
        via(x, c_y, 1, 2)
        wire(METAL1, x, y - 1.14, x, b_y)
        via(x, b_y, 1, 2)
    wire(METAL2, 10.8, c_outer, TRUNK[collector_p], c_outer, 0.4)
    wire(METAL2, -3.6, c_inner, TRUNK[collector_n], c_inner, 0.4)
    wire(METAL2, 10.8, b_outer, TRUNK[base_p], b_outer, 0.4)
    wire(METAL2, -3.6, b_inner, TRUNK[base_n], b_inner, 0.4)
    for net, yy in ((collector_p, c_outer), (collector_n, c_inner), (base_p, b_outer), (base_n, b_inner)):
        via(TRUNK[net], yy, 2, 4)
    # emitters on one bar through the four Metal2 pads
    end = TRUNK[emitter]
    wire(METAL2, -11.7 if end > 0 else 11.7, y, end, y, 0.8)
    via(end, y, 2, 4)


def loads(y0):
    """R0 and R45 under the shared feed, outputs up the trunks to the top edge."""
    tap_y = y0 - 0.28
    for sign in (-1, 1):
        inner, outer = ("o0n", "o45n") if sign < 0 else ("o0p", "o45p")
        (r45_low, r45_high) = rppd(sign * 11.0 - 2.0, y0, 4.0, 3.03)
        (r0_low, r0_high) = rppd(sign * 5.5 - 2.0, y0, 4.0, 2.06)
        # outer jog on Metal2, inner one on Metal3, so they may overlap
        via(r45_low[0], tap_y, 1, 2)
        wire(METAL2, r45_low[0], tap_y, TRUNK[outer], tap_y, 0.4)
        via(TRUNK[outer], tap_y, 2, 4)
        via(r0_low[0], tap_y, 1, 3)
        wire(METAL3, r0_low[0], tap_y, TRUNK[inner], tap_y, 0.4)
        via(TRUNK[inner], tap_y, 3, 4)
        for head in (r45_high, r0_high):
            wire(METAL1, head[0], head[1], head[0], y0 + 4.0, 0.4)
            via(head[0], y0 + 4.0, 1, 2)
    wire(METAL2, -11.0, y0 + 4.0, 11.0, y0 + 4.0, 0.6)
    # shared feed from vcc
    low, high = rppd(-5.0, y0 + 5.2, 10.0, 0.58)
    wire(METAL1, -4.0, low[1], 4.0, low[1], 0.3)
    for x in (-4.0, -2.0, 0.0, 2.0, 4.0):
        wire(METAL1, x, low[1], x, y0 + 4.0, 0.4)
        via(x, y0 + 4.0, 1, 2)
        wire(METAL1, x, high[1], x, y0 + 7.0, 0.4)
        via(x, y0 + 7.0, 1, 2)
    return y0 + 7.0


def output_caps(y):
    """C0 on the 0-degree outputs: 3.05 um MIMs beside the pair rows, top plate on the output."""
    for sign, net in ((-1, "o0n"), (1, "o0p")):
        x_mim = sign * 25.0 - (3.05 if sign < 0 else 0.0)
        cmim(x_mim, y, 3.05, 3.05)
        tap_x = TRUNK[net]
        box(TOPMETAL1, tap_x - sign * 0.9, y + 0.705, x_mim + 1.525, y + 2.345)
        top_plate_tap(tap_x, y + 1.525)
        # bottom plate to the ground trunk
        ground = TRUNK["gnd_l" if sign < 0 else "gnd_r"]
        box(METAL5, ground + sign * 0.5, y - 0.6, x_mim + 1.5, y + 0.6)
        via(ground, y, 4, 5)


def bias_corner(npn):
    """Mirror diode, base level and base feeds on the left; base feeds and steering level on the right."""
    # base feeds: bottoms to the base trunks, tops to the level
    for sign, near, far in ((-1, "ap", "bp"), (1, "an", "bn")):
        for x, net, jog in ((sign * 33.0, near, 61.22), (sign * 35.0, far, 60.4)):
            low, high = rppd(x - 0.5, 61.5, 1.0, 15.3)
            wire(METAL1, x, low[1], x, jog, 0.3)
            via(x, jog, 1, 2)
            wire(METAL2, x, jog, TRUNK[net], jog, 0.4)
            via(TRUNK[net], jog, 2, 4)
            via(x, high[1], 1, 2)
        lvl = "lvl_l" if sign < 0 else "lvl_r"
        wire(METAL2, sign * 33.0, 77.08, TRUNK[lvl], 77.08, 0.4)
        via(TRUNK[lvl], 77.08, 2, 4)

    # base level resistor from vcc
    low, high = rppd(-37.5, 69.7, 1.0, 20.7)
    via(-37.0, low[1], 1, 2)
    wire(METAL2, -37.0, low[1], TRUNK["lvl_l"], low[1], 0.4)
    via(TRUNK["lvl_l"], low[1], 2, 4)
    wire(METAL1, -37.0, high[1], -37.0, 91.0, 0.3)
    via(-37.0, 91.0, 1, 2)

    # level sink: two fingers, drain in the middle
    stripes, gates = mos(-42.0, 40.0, 4.0, 1.0, 2)
    box(GATPOLY, gates[0][0], 42.18, gates[1][1], 42.66)
    for g0, g1 in gates:
        box(CONT, (g0 + g1) / 2 - 0.08, 42.34, (g0 + g1) / 2 + 0.08, 42.5)
    wire(METAL1, gates[0][0] + 0.1, 42.42, gates[1][1] - 0.1, 42.42, 0.3)
    via(gates[1][1] - 0.3, 42.42, 1, 2)
    wire(METAL2, gates[1][1] - 0.3, 42.42, TRUNK["ib"], 42.42, 0.4)
    via(TRUNK["ib"], 42.42, 2, 4)
    # drain up on Metal3, beside the mirror diode, to the series resistor
    low, high = rppd(-39.5, 47.5, 1.0, 9.0)
    via(stripes[1], 41.0, 1, 3)
    wire(METAL3, stripes[1], 41.0, stripes[1], low[1])
    wire(METAL3, stripes[1], low[1], low[0], low[1])
    via(low[0], low[1], 1, 3)
    # diode under the level trunk: collector tied to base beside the emitter
    x, y = TRUNK["lvl_l"], 61.0
    top.add(gdstk.Reference(npn, (x, y)))
    box(METAL1, x + 0.64, y - 1.2, x + 0.9, y + 1.2)
    wire(METAL1, x, y + 1.13, x, y + 2.3)
    via(x, y + 2.3, 1, 4)
    via(high[0], high[1], 1, 2)
    wire(METAL2, high[0], high[1], x, high[1], 0.4)
    wire(METAL2, x, high[1], x, y, 0.4)
    wire(METAL1, stripes[0] - 0.13, 39.3, stripes[2] + 0.13, 39.3, 0.4)
    for x in (stripes[0], stripes[2]):
        box(METAL1, x - 0.13, 39.3, x + 0.13, 40.1)
    via(stripes[2], 39.3, 1, 2)
    wire(METAL2, stripes[2], 39.3, TRUNK["gnd_l"], 39.3, 0.4)
    via(TRUNK["gnd_l"], 39.3, 2, 4)
    ptap(-43.6, 39.3, 1.0, 1.0)
    wire(METAL1, -43.6, 39.3, stripes[0], 39.3, 0.4)

    # mirror reference diode
    stripes, gates = mos(-42.0, 45.0, 2.0, 1.0, 1)
    g0, g1 = gates[0]
    box(GATPOLY, g0, 47.18, g1, 47.78)
    box(CONT, (g0 + g1) / 2 - 0.08, 47.52, (g0 + g1) / 2 + 0.08, 47.68)
    wire(METAL1, (g0 + g1) / 2, 47.6, stripes[1], 47.6, 0.3)
    wire(METAL1, stripes[1], 46.98, stripes[1], 47.6, 0.26)
    via(stripes[1], 46.0, 1, 2)
    wire(METAL2, stripes[1], 46.0, TRUNK["ib"], 46.0, 0.4)
    via(TRUNK["ib"], 46.0, 2, 4)
    wire(METAL1, stripes[0], 45.02, stripes[0], 44.3, 0.26)
    via(stripes[0], 44.3, 1, 2)
    wire(METAL2, stripes[0], 44.3, TRUNK["gnd_l"], 44.3, 0.4)
    via(TRUNK["gnd_l"], 44.3, 2, 4)
    ptap(-43.6, 44.3, 1.0, 1.0)
    wire(METAL1, -43.6, 44.3, stripes[0], 44.3, 0.3)

    # steering level: vdd_logic, 18 um, ref, 36 um, replica diode
    low1, high1 = rppd(37.75, 36.0, 0.5, 18.0)
    low2, high2 = rppd(41.75, 18.0, 0.5, 36.0)
    wire(METAL1, 38.0, 54.28, 42.0, 54.28, 0.3)
    wire(METAL1, 38.0, 54.28, 38.0, 50.0, 0.3)
    via(38.0, 50.0, 1, 2)
    wire(METAL2, 38.0, 50.0, TRUNK["ref"], 50.0, 0.4)
    via(TRUNK["ref"], 50.0, 2, 4)
    via(38.0, low1[1], 1, 2)
    wire(METAL2, 38.0, low1[1], TRUNK["logic"], low1[1], 0.4)
    via(TRUNK["logic"], low1[1], 2, 4)
    stripes, gates = mos(37.9, 18.5, 8.0, 0.13, 2)
    box(GATPOLY, gates[0][0], 22.68, gates[1][1], 23.04)
    poly_contact(stripes[1], 22.86)
    wire(METAL1, stripes[1], 22.48, stripes[1], 22.86, 0.26)
    wire(METAL1, stripes[1], 18.52, stripes[1], 17.72, 0.26)
    wire(METAL1, stripes[1], 17.72, 42.0, 17.72, 0.26)
    for x in (stripes[0], stripes[2]):
        box(VIA1, x - 0.095, 20.405, x + 0.095, 20.595)
    wire(METAL2, stripes[2], 20.5, TRUNK["gnd_r"], 20.5, 0.4)
    via(TRUNK["gnd_r"], 20.5, 2, 4)
    ptap(40.5, 20.5, 1.0, 1.0)
    wire(METAL1, stripes[2], 20.5, 40.5, 20.5, 0.26)

    # steering level decoupling over the right end of the cell row
    cmim(31.5, 1.0, 11.5, 11.5)
    box(TOPMETAL1, TRUNK["ref"] - 0.9, 5.18, 31.8, 6.82)
    top_plate_tap(TRUNK["ref"], 6.0)
    box(METAL5, TRUNK["gnd_r"] - 0.5, 9.0, 31.0, 12.0)
    via(TRUNK["gnd_r"], 10.5, 4, 5)


def level_cap():
    """Base level to vcc, 26 um MIM over the tails; its top plate joins both level trunks."""
    cmim(-13.0, 2.0, 26.0, 26.0)
    box(TOPMETAL1, TRUNK["lvl_l"] - 0.9, 26.0, TRUNK["lvl_r"] + 0.9, 27.64)
    for name in ("lvl_l", "lvl_r"):
        top_plate_tap(TRUNK[name], 26.8)
    via(TRUNK["vcc"], 28.3, 4, 5)


def main():
    library = gdstk.Library("rodoc", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(str(KIT_CELLS))
    npn = {c.name: c for c in kit.cells}["npn13G2"]
    library.add(top)
    library.add(npn, *npn.dependencies(True))

    calibration_row()
    for y0, net in ((18.0, "t01"), (22.4, "ti"), (26.8, "tq"), (31.2, "t02")):
        tail(y0, net)
    rows = ((40.5, "t02", "o0n", "o0p", "ap", "an"), (52.5, "tq", "o45n", "o45p", "bp", "bn"),
            (64.5, "ti", "o45n", "o45p", "ap", "an"), (76.5, "t01", "o0n", "o0p", "ap", "an"))
    for row in rows:
        pair_row(*row, npn)
    # vcc shields between one row's collector buses and the next row's base buses
    for y in (46.6, 58.6, 70.6):
        wire(METAL2, TRUNK["bp"] - 0.5, y, TRUNK["bn"] + 0.5, y, 0.4)
        via(TRUNK["vcc"], y, 2, 4)
    vcc_y = loads(84.0)
    output_caps(36.0)
    bias_corner(npn)
    level_cap()

    # trunks
    top_y = 92.5
    trunk("t01", Y_TAIL["t01"], 76.5, 1.0)
    trunk("t02", Y_TAIL["t02"], 40.5, 1.0)
    trunk("ti", Y_TAIL["ti"], 64.5, 1.0)
    trunk("tq", Y_TAIL["tq"], 52.5, 1.0)
    for name in ("o0n", "o0p"):
        trunk(name, 37.5, top_y)
    for name in ("o45n", "o45p"):
        trunk(name, 56.8, top_y)
    trunk("ap", 35.6, 71.6)
    trunk("an", 36.4, 72.4)
    trunk("bp", 47.6, 60.4)
    trunk("bn", 48.4, 60.4)
    trunk("ib", Y_IB, 47.6, 1.0)
    trunk("gnd_l", Y_GND, 44.3, 1.0)
    trunk("gnd_r", Y_GND, 36.0, 1.0)
    trunk("ref", Y_REF, 50.0)
    trunk("logic", Y_LOGIC, 35.72)
    trunk("lvl_l", 26.8, 77.08)
    trunk("lvl_r", 26.8, 77.08)
    trunk("vcc", 28.3, vcc_y, 1.0)
    for name, y in (("ib", Y_IB), ("gnd_l", Y_GND), ("gnd_r", Y_GND), ("ref", Y_REF), ("logic", Y_LOGIC)):
        via(TRUNK[name], y, 2, 4)
    for name in ("t01", "t02", "ti", "tq"):
        x = TRUNK[name]
        via(x, Y_TAIL[name], 3, 4)

    # supply and input pins
    wire(METAL2, EDGE_LEFT, vcc_y, 4.0, vcc_y, 0.6)
    via(TRUNK["vcc"], vcc_y, 2, 4)
    pin(METAL2, "vcc", EDGE_LEFT + 0.3, vcc_y)
    for name, x, y in (("ib", -45.2, Y_IB), ("gnd", -46.0, Y_GND), ("vdd_logic", 45.6, Y_LOGIC)):
        via(x, y, 2, 3)
        wire(METAL3, x, y, x, 0.15)
        pin(METAL3, name, x, 0.35)
    for name, y in (("ap", 53.0), ("bp", 54.0)):
        wire(METAL2, EDGE_LEFT, y, TRUNK[name], y, 0.4)
        via(TRUNK[name], y, 2, 4)
        pin(METAL2, name, EDGE_LEFT + 0.3, y)
    for name, y in (("an", 53.0), ("bn", 54.0)):
        wire(METAL2, TRUNK[name], y, EDGE_RIGHT, y, 0.4)
        via(TRUNK[name], y, 2, 4)
        pin(METAL2, name, EDGE_RIGHT - 0.3, y)
    for name in ("o0n", "o45n", "o0p", "o45p"):
        pin(METAL4, name, TRUNK[name], top_y - 0.2)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    print(f"{OUTPUT}: {top.bounding_box()}")


if __name__ == "__main__":
    main()
