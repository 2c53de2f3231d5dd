# Sense amplifier layout

import os
import klayout.db as db

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {MET1: (68, 5), MET2: (69, 5)}

# interface, um from the bottom left
WIDTH = 7.0
HEIGHT = 19.62
CENTRE = WIDTH / 2
RBL_X = 3.07                 # met2 from the top edge
CREF_X = 3.93                # met2 from the top edge
Q_X = 1.225                  # met2 to the bottom edge
VSS_RAILS = [(0.06, 0.54), (19.05, 19.53)]  # met1, full width
VDD_RAIL = (4.31, 4.79)      # met1, full width
SAE_RAIL = (4.93, 5.23)      # met1, full width

# wiring columns
OUT_SPINE_X = 0.63           # outr on met2, outc at the mirror
VSS_STRAP_X = 0.23           # met2 between the VSS rails, both sides
XC_X = 2.62                  # xc on met2, xr at the mirror

# NMOS quad columns, left half (the right half mirrors it)
LATCH_OUTER_X, LATCH_GATE_X, LATCH_INNER_X = 0.95, 1.29, 1.58   # outer contact, gate, xr or xc contact
PAIR_DUMMY = (1.80, 2.40)    # dummy poly beside the pair
PAIR_GATE = (2.76, 3.36)     # left input gate
PAIR_W, LATCH_W, PMOS_W = 0.75, 0.75, 0.42  # finger widths
BUFFER_PMOS_W = 0.84         # Q buffer and its dummy

# rows and tracks, bottom to top
LATCH_NMOS, LATCH_PMOS = 0.74, 2.85
SET_Y, RESET_Y, LATCH_OUT_Y = 1.69, 2.11, 2.53
WELL = (2.4, 10.5)           # n-well edges clear of every paired track
RESET_ROW = 5.38
LOWER_OUTC_Y, LOWER_OUTR_Y = 6.12, 6.58
PMOS_BOTTOM, PMOS_TOP = 6.93, 9.04
PMOS_BOTTOM_GATE_Y, PMOS_DUMMY_Y, PMOS_TOP_GATE_Y = 8.25, 8.67, 10.36
MIDDLE_OUTC_Y, MIDDLE_OUTR_Y = 10.78, 11.20
NMOS_BOTTOM_GATE_Y, NMOS_BOTTOM = 11.62, 11.95
NMOS_BOTTOM_INPUT_Y = 13.475
CREF_JOG_Y, XC_Y, XR_Y, RBL_JOG_Y = 13.895, 14.315, 14.735, 15.155
NMOS_TOP = 15.36
NMOS_TOP_GATE_Y = 16.885
UPPER_OUTC_Y, UPPER_OUTR_Y = 17.345, 17.765
TAIL = 17.92


def mirror(x):
    return round(WIDTH - x, 4)


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*layer)).insert(
        db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def vertical(cell, layer, x, y0, y1, width):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def licon_column(cell, x0, y0, y1):
    """Diffusion contacts from x0 over y0 to y1, under an li strap"""
    count = int((y1 - y0 - 0.08 + 0.17) / 0.34 + 1e-6)
    start = round((y0 + y1) / 2 - (count * 0.34 - 0.17) / 2, 3)
    for index in range(count):
        box(cell, LICON, x0, start + index * 0.34, x0 + 0.17, start + index * 0.34 + 0.17)
    box(cell, LI, x0, start - 0.08, x0 + 0.17, start + count * 0.34 - 0.09)


def poly_contact(cell, x, y):
    """Poly pad, licon, li pad and npc"""
    box(cell, POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
    box(cell, LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def via(cell, x, y):
    """Met1 to met2"""
    box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def stack(cell, x, y, metal2=False):
    """Li to met1, optionally on to met2"""
    box(cell, LI, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    if metal2:
        via(cell, x, y)


def track(cell, y, x0, x1):
    """Met1 from x0 to x1, room for a cut at each end"""
    box(cell, MET1, min(x0, x1) - 0.16, y - 0.13, max(x0, x1) + 0.16, y + 0.13)


def drop(cell, x, y0, y1):
    """Li from y0 to an mcon at y1"""
    vertical(cell, LI, x, min(y0, y1 - 0.085), max(y0, y1 + 0.085), 0.17)
    stack(cell, x, y1)


def rail(cell, rail_y, tap_y, implant, inset=0.0):
    """Full-width met1 over a tap row"""
    box(cell, MET1, 0, rail_y[0], WIDTH, rail_y[1])
    box(cell, TAP, inset, tap_y[0], WIDTH - inset, tap_y[1])
    box(cell, LI, 0, tap_y[0], WIDTH, tap_y[1])
    box(cell, implant, 0, tap_y[0] - 0.125, WIDTH, tap_y[1] + 0.125)
    middle = (tap_y[0] + tap_y[1]) / 2
    for index in range(19):
        box(cell, LICON, 0.3 + index * 0.34, middle - 0.085, 0.47 + index * 0.34, middle + 0.085)
        box(cell, MCON, 0.2 + index * 0.36, middle - 0.085, 0.37 + index * 0.36, middle + 0.085)


def to_spines(cell, outr_y, outc_y):
    via(cell, OUT_SPINE_X, outr_y)
    via(cell, mirror(OUT_SPINE_X), outc_y)


def draw_sense_amp(layout):
    """Top to bottom: VSS rail, tail, NMOS quad (input pair and cross-coupled NMOS), PMOS quad,
    reset row, SAE and VDD rails, latch and inverters, VSS rail. The r half (RBL, xr, outr,
    reset_node) mirrors the c half about x = 3.5; wires that must cross take two tracks."""
    cell = layout.create_cell("sense_amp")

    # fill wells and implants edge to edge
    box(cell, NWELL, 0, WELL[0], WIDTH, WELL[1])
    for implant, y0, y1 in [(PSDM, 0, 0.595), (NSDM, 0.595, WELL[0]), (PSDM, WELL[0], 4.245),
                            (NSDM, 4.245, 4.85), (PSDM, 4.85, WELL[1]), (NSDM, WELL[1], 18.77),
                            (PSDM, 18.77, HEIGHT)]:
        box(cell, implant, 0, y0, WIDTH, y1)

    # lay rails and taps
    # the ptaps stop 0.18 inside each side: psdm, side to side, encloses them by 0.125 or more (psd.5b),
    # and abutting columns' taps stand 0.36 apart (difftap.3, 0.27)
    rail(cell, VSS_RAILS[0], (0.13, 0.47), PSDM, inset=0.18)
    rail(cell, VSS_RAILS[1], (19.12, 19.46), PSDM, inset=0.18)
    rail(cell, VDD_RAIL, (4.38, 4.72), NSDM, inset=0.18)   # the well must enclose the ntap
    box(cell, MET1, 0, SAE_RAIL[0], WIDTH, SAE_RAIL[1])

    # join the VSS rails
    for x in (VSS_STRAP_X, mirror(VSS_STRAP_X)):
        vertical(cell, MET2, x, VSS_RAILS[0][0], VSS_RAILS[1][1], 0.26)
        for y in (sum(VSS_RAILS[0]) / 2, sum(VSS_RAILS[1]) / 2):
            box(cell, VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)

    # draw the tail, one finger w=0.5 l=0.5
    box(cell, DIFF, 3.355, TAIL, 4.465, TAIL + 0.5)
    box(cell, POLY, 3.68, TAIL - 0.13, 4.18, TAIL + 0.78)
    box(cell, POLY, CENTRE - 0.135, TAIL + 0.63, 4.18, TAIL + 0.78)
    poly_contact(cell, CENTRE, TAIL + 0.805)
    stack(cell, CENTRE, TAIL + 0.805, metal2=True)
    licon_column(cell, 3.415, TAIL, TAIL + 0.5)
    licon_column(cell, 4.235, TAIL, TAIL + 0.5)
    box(cell, LI, 4.235, TAIL + 0.2, 4.405, 19.46)

    # run SAE up to the tail gate
    vertical(cell, MET2, CENTRE, 4.92, TAIL + 0.805, 0.26)
    box(cell, VIA, CENTRE - 0.075, 5.005, CENTRE + 0.075, 5.155)

    # draw the NMOS quad
    # Each row: outr|MNR|xr, dummy, xr|MINR|tail|MINC|xc, dummy, xc|MNC|outc; the bottom row is
    # its mirror image, so the input pair is a common-centroid quad. Input fingers w=0.75 l=0.6,
    # cross-coupled w=0.75 l=0.3; each latch strip joins the pair's drain on li over the dummy.
    pair_left = PAIR_GATE[0] - 0.055 - 0.17 - 0.06
    latch_left = LATCH_OUTER_X - 0.085 - 0.06
    latch_right = PAIR_DUMMY[0] - 0.075
    for y in (NMOS_TOP, NMOS_BOTTOM):
        box(cell, DIFF, pair_left, y, mirror(pair_left), y + PAIR_W)
        for x in (XC_X, CENTRE, mirror(XC_X)):
            licon_column(cell, x - 0.085, y, y + PAIR_W)
        for x0, x1 in ((latch_left, latch_right), (mirror(latch_right), mirror(latch_left))):
            box(cell, DIFF, x0, y, x1, y + LATCH_W)
        for x in (LATCH_OUTER_X, LATCH_INNER_X, mirror(LATCH_INNER_X), mirror(LATCH_OUTER_X)):
            licon_column(cell, x - 0.085, y, y + LATCH_W)
        for x0, x1 in ((LATCH_INNER_X, XC_X), (mirror(XC_X), mirror(LATCH_INNER_X))):
            box(cell, LI, x0 - 0.085, y + 0.125, x1 + 0.085, y + 0.295)
    for x0, x1 in (PAIR_GATE, (mirror(PAIR_GATE[1]), mirror(PAIR_GATE[0]))):
        box(cell, POLY, x0, NMOS_TOP - 0.13, x1, NMOS_TOP_GATE_Y + 0.165)
        box(cell, POLY, x0, NMOS_BOTTOM - 0.13, x1, NMOS_BOTTOM_INPUT_Y + 0.165)
    for x in (RBL_X, CREF_X):
        poly_contact(cell, x, NMOS_TOP_GATE_Y)
        poly_contact(cell, x, NMOS_BOTTOM_INPUT_Y)
    for x in (LATCH_GATE_X, mirror(LATCH_GATE_X)):
        box(cell, POLY, x - 0.15, NMOS_TOP - 0.13, x + 0.15, NMOS_TOP_GATE_Y + 0.165)
        poly_contact(cell, x, NMOS_TOP_GATE_Y)
        box(cell, POLY, x - 0.15, NMOS_BOTTOM_GATE_Y - 0.165, x + 0.15, NMOS_BOTTOM + LATCH_W + 0.13)
        poly_contact(cell, x, NMOS_BOTTOM_GATE_Y)

    # add dummy poly on VSS
    # The pair's own length, 0.075 off each end of its diffusion, through both rows; no device.
    for x0, x1 in (PAIR_DUMMY, (mirror(PAIR_DUMMY[1]), mirror(PAIR_DUMMY[0]))):
        box(cell, POLY, x0, NMOS_BOTTOM - 0.13, x1, NMOS_TOP_GATE_Y + 0.165)
        poly_contact(cell, (x0 + x1) / 2, NMOS_TOP_GATE_Y)
        box(cell, LI, (x0 + x1) / 2 - 0.085, NMOS_TOP_GATE_Y, (x0 + x1) / 2 + 0.085, 19.46)

    # join tail through both rows
    box(cell, LI, 3.415, NMOS_BOTTOM + 0.2, 3.585, TAIL + 0.2)

    # route the inputs
    # Between the rows, top to bottom: RBL jog, xr, xc, CREF jog, so that each input lies beside
    # its own drain. Every crossing wire runs on to the far track, for equal lengths.
    for x, jog_y in ((RBL_X, RBL_JOG_Y), (CREF_X, CREF_JOG_Y)):
        other = mirror(x)
        vertical(cell, MET2, x, CREF_JOG_Y - 0.16, HEIGHT, 0.26)
        stack(cell, x, NMOS_TOP_GATE_Y, metal2=True)
        via(cell, x, jog_y)
        track(cell, jog_y, x, other)
        stack(cell, other, jog_y)
        vertical(cell, LI, other, NMOS_BOTTOM_INPUT_Y, RBL_JOG_Y + 0.085, 0.17)

    # route xr and xc
    for x, y in ((mirror(XC_X), XR_Y), (XC_X, XC_Y)):
        other = mirror(x)
        vertical(cell, LI, other, XC_Y - 0.085, NMOS_TOP + 0.2, 0.17)
        stack(cell, other, y)
        track(cell, y, other, x)
        via(cell, x, y)
        vertical(cell, MET2, x, RESET_ROW + 0.05, XR_Y + 0.16, 0.26)
        stack(cell, x, NMOS_BOTTOM + 0.21, metal2=True)
        stack(cell, x, RESET_ROW + 0.21, metal2=True)

    # drop outr and outc spines
    for x in (OUT_SPINE_X, mirror(OUT_SPINE_X)):
        vertical(cell, MET2, x, LATCH_OUT_Y, UPPER_OUTR_Y, 0.26)

    # wire above the NMOS quad
    drop(cell, LATCH_OUTER_X, NMOS_TOP + 0.21, UPPER_OUTR_Y)
    drop(cell, mirror(LATCH_GATE_X), NMOS_TOP_GATE_Y, UPPER_OUTR_Y)
    track(cell, UPPER_OUTR_Y, OUT_SPINE_X, mirror(LATCH_GATE_X))
    drop(cell, mirror(LATCH_OUTER_X), NMOS_TOP + 0.21, UPPER_OUTC_Y)
    drop(cell, LATCH_GATE_X, NMOS_TOP_GATE_Y, UPPER_OUTC_Y)
    track(cell, UPPER_OUTC_Y, LATCH_GATE_X, mirror(OUT_SPINE_X))
    to_spines(cell, UPPER_OUTR_Y, UPPER_OUTC_Y)

    # draw the PMOS quad
    # Top row outr|MPR|VDD|MPC|outc, bottom row its mirror image; fingers w=0.42 l=0.3.
    for y in (PMOS_TOP, PMOS_BOTTOM):
        box(cell, DIFF, 2.705, y, 4.295, y + PMOS_W)
        for x0 in (2.765, 3.415, 4.065):
            licon_column(cell, x0, y, y + PMOS_W)
    for x0, x1 in [(2.99, 3.29), (3.71, 4.01)]:
        box(cell, POLY, x0, PMOS_TOP - 0.13, x1, PMOS_TOP_GATE_Y + 0.165)
        box(cell, POLY, x0, PMOS_BOTTOM - 0.13, x1, PMOS_BOTTOM_GATE_Y + 0.165)
    poly_contact(cell, 3.22, PMOS_TOP_GATE_Y)           # pads pulled in, clear of the end straps
    poly_contact(cell, 3.78, PMOS_TOP_GATE_Y)

    # add dummy poly on VDD
    for x0 in (2.33, 4.37):
        box(cell, POLY, x0, PMOS_BOTTOM - 0.13, x0 + 0.3, PMOS_TOP + PMOS_W + 0.13)
        poly_contact(cell, x0 + 0.15, PMOS_DUMMY_Y)
        stack(cell, x0 + 0.15, PMOS_DUMMY_Y)
    track(cell, PMOS_DUMMY_Y, 2.48, 4.52)
    stack(cell, CENTRE, PMOS_DUMMY_Y)
    box(cell, LI, 3.415, 4.38, 3.585, PMOS_TOP + PMOS_W - 0.045)

    # take the bottom row's gates out to the spines
    for x in (3.14, 3.86):
        poly_contact(cell, x, PMOS_BOTTOM_GATE_Y)
        stack(cell, x, PMOS_BOTTOM_GATE_Y)
    track(cell, PMOS_BOTTOM_GATE_Y, OUT_SPINE_X, 3.14)
    track(cell, PMOS_BOTTOM_GATE_Y, 3.86, mirror(OUT_SPINE_X))
    to_spines(cell, PMOS_BOTTOM_GATE_Y, PMOS_BOTTOM_GATE_Y)

    # wire between the quads
    drop(cell, LATCH_GATE_X, NMOS_BOTTOM_GATE_Y, MIDDLE_OUTR_Y)
    drop(cell, mirror(LATCH_OUTER_X), NMOS_BOTTOM + 0.21, MIDDLE_OUTR_Y)
    drop(cell, 2.85, PMOS_TOP + 0.26, MIDDLE_OUTR_Y)
    drop(cell, 3.78, PMOS_TOP_GATE_Y, MIDDLE_OUTR_Y)
    track(cell, MIDDLE_OUTR_Y, OUT_SPINE_X, mirror(LATCH_OUTER_X))
    drop(cell, LATCH_OUTER_X, NMOS_BOTTOM + 0.21, MIDDLE_OUTC_Y)
    drop(cell, mirror(LATCH_GATE_X), NMOS_BOTTOM_GATE_Y, MIDDLE_OUTC_Y)
    drop(cell, 4.15, PMOS_TOP + 0.26, MIDDLE_OUTC_Y)
    drop(cell, 3.22, PMOS_TOP_GATE_Y, MIDDLE_OUTC_Y)
    track(cell, MIDDLE_OUTC_Y, LATCH_OUTER_X, mirror(OUT_SPINE_X))
    to_spines(cell, MIDDLE_OUTR_Y, MIDDLE_OUTC_Y)

    # draw the reset row
    # outr|RR|VDD|RXC|xc and xr|RXR|VDD|RC|outc, w=0.42 l=0.15, gates strapped to SAE
    for x0, x1 in ((1.555, 2.785), (4.215, 5.445)):
        box(cell, DIFF, x0, RESET_ROW, x1, RESET_ROW + 0.42)
    for x0 in (1.615, 2.085, 2.555, 4.275, 4.745, 5.215):
        licon_column(cell, x0, RESET_ROW, RESET_ROW + 0.42)
    for x0 in (1.84, 2.35, 4.50, 5.01):
        box(cell, POLY, x0, 5.095, x0 + 0.15, RESET_ROW + 0.55)
    box(cell, POLY, 1.84, 5.095, 5.16, 5.245)
    for x in (3.12, 3.88):
        poly_contact(cell, x, 5.08)
        box(cell, MCON, x - 0.085, 4.995, x + 0.085, 5.165)
    for x0 in (2.085, 4.745):
        box(cell, LI, x0, 4.38, x0 + 0.17, RESET_ROW + 0.22)

    # wire below the PMOS quad
    drop(cell, 4.15, PMOS_BOTTOM + 0.27, LOWER_OUTR_Y)
    drop(cell, 1.70, RESET_ROW + 0.22, LOWER_OUTR_Y)
    track(cell, LOWER_OUTR_Y, OUT_SPINE_X, 4.15)
    drop(cell, 2.85, PMOS_BOTTOM + 0.27, LOWER_OUTC_Y)
    drop(cell, 5.30, RESET_ROW + 0.22, LOWER_OUTC_Y)
    track(cell, LOWER_OUTC_Y, 2.85, mirror(OUT_SPINE_X))
    to_spines(cell, LOWER_OUTR_Y, LOWER_OUTC_Y)

    # draw the latch and inverters
    # PMOS Q|MQP|VDD|MR1|rn|MR2|VDD|MS2|sn|MS1|VDD|MDP|dummy
    # NMOS Q|MQN|VSS|MR4|rmid|MR3|rn  sn|MS3|smid|MS4|VSS|MDN|dummy
    box(cell, DIFF, 1.08, LATCH_PMOS, 5.92, LATCH_PMOS + 0.42)
    # Buffer and dummy PMOS w=0.84, NMOS w=0.42; the NMOS narrows inside its VSS contact.
    box(cell, DIFF, 1.08, LATCH_PMOS, 1.85, LATCH_PMOS + BUFFER_PMOS_W)
    box(cell, DIFF, 5.15, LATCH_PMOS, 5.92, LATCH_PMOS + BUFFER_PMOS_W)
    box(cell, DIFF, 1.08, LATCH_NMOS, 1.665, LATCH_NMOS + 0.42)
    box(cell, DIFF, 1.665, LATCH_NMOS, 3.365, LATCH_NMOS + 0.64)
    box(cell, DIFF, 3.635, LATCH_NMOS, 5.335, LATCH_NMOS + 0.64)
    box(cell, DIFF, 5.335, LATCH_NMOS, 5.92, LATCH_NMOS + 0.42)
    for x0 in (1.365, 2.065, 2.765, 4.085, 4.785, 5.485):
        top = LATCH_PMOS + (BUFFER_PMOS_W + 0.13 if x0 in (1.365, 5.485) else 0.55)
        box(cell, POLY, x0, LATCH_NMOS - 0.13, x0 + 0.15, top)

    # join Q and dummy on met2
    for x0 in (1.14, 5.69):
        licon_column(cell, x0, LATCH_PMOS, LATCH_PMOS + BUFFER_PMOS_W)
        licon_column(cell, x0, LATCH_NMOS, LATCH_NMOS + 0.4)   # one cut, clear of the gate pads
        stack(cell, x0 + 0.085, LATCH_PMOS + 0.63, metal2=True)
        stack(cell, x0 + 0.085, LATCH_NMOS + 0.2, metal2=True)
    vertical(cell, MET2, Q_X, 0, LATCH_PMOS + 0.63, 0.26)
    vertical(cell, MET2, mirror(Q_X), LATCH_NMOS + 0.2, LATCH_PMOS + 0.63, 0.26)

    # tie latch sources
    for x0 in (1.57, 5.26):
        licon_column(cell, x0, LATCH_PMOS, LATCH_PMOS + BUFFER_PMOS_W)
        box(cell, LI, x0, LATCH_PMOS + 0.6, x0 + 0.17, 4.72)
    licon_column(cell, 3.415, LATCH_PMOS, LATCH_PMOS + 0.42)
    box(cell, LI, 3.415, LATCH_PMOS + 0.15, 3.585, 4.72)
    for x0 in (1.705, 5.125):
        licon_column(cell, x0, LATCH_NMOS, LATCH_NMOS + 0.64)
        box(cell, LI, x0, 0.13, x0 + 0.17, LATCH_NMOS + 0.3)

    # wire reset_node and set_node
    for x0, x1, y in ((2.405, 3.135, RESET_Y), (4.425, 3.695, SET_Y)):
        licon_column(cell, x0, LATCH_PMOS, LATCH_PMOS + 0.42)
        licon_column(cell, x1, LATCH_NMOS, LATCH_NMOS + 0.64)
        drop(cell, x0 + 0.085, LATCH_PMOS + 0.15, y)
        drop(cell, x1 + 0.085, LATCH_NMOS + 0.5, y)
    for x, y in ((1.44, RESET_Y), (2.14, LATCH_OUT_Y), (2.84, SET_Y),
                 (4.16, RESET_Y), (4.86, LATCH_OUT_Y), (5.56, SET_Y)):
        poly_contact(cell, x, y)
        stack(cell, x, y)
    track(cell, RESET_Y, 1.44, 4.16)
    track(cell, SET_Y, 2.84, 5.56)
    track(cell, LATCH_OUT_Y, OUT_SPINE_X, 2.14)
    track(cell, LATCH_OUT_Y, 4.86, mirror(OUT_SPINE_X))
    to_spines(cell, LATCH_OUT_Y, LATCH_OUT_Y)

    # merge npc gaps under its spacing
    npc = cell.layout().layer(*NPC)
    region = db.Region(cell.shapes(npc))
    cell.shapes(npc).clear()
    cell.shapes(npc).insert(region.sized(135).sized(-135))

    # label ports
    for text, layer, x, y in [("VSS", MET1, 0.9, sum(VSS_RAILS[0]) / 2),
                              ("VSS", MET1, 0.9, sum(VSS_RAILS[1]) / 2),
                              ("VDD", MET1, 0.9, sum(VDD_RAIL) / 2),
                              ("SAE", MET1, 0.9, sum(SAE_RAIL) / 2),
                              ("RBL", MET2, RBL_X, HEIGHT - 0.1),
                              ("CREF", MET2, CREF_X, HEIGHT - 0.1),
                              ("Q", MET2, Q_X, 0.1)]:
        cell.shapes(cell.layout().layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(x, y)))
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw_sense_amp(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/sense_amp.gds")
