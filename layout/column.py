# Kiskadee-hold column layout

import os
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import sense_amp  # noqa: E402

# sky130A drawing layers
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, NPC = (93, 44), (94, 20), (125, 44), (95, 20)

# label purposes that the kit's Magic reads as text on metal
LABEL = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# column and row pitch
WIDTH = 7.0
ROW = 3.8

# vertical met2 tracks of the array: (left, right)
VDD_TRACK = (0.20, 0.46)
WBL_TRACK = (0.885, 1.145)
VSS1_TRACK = (1.80, 2.06)
RBL_TRACK = (2.46, 2.72)
VSS2_TRACK = (3.12, 3.38)
CREF_TRACK = (3.78, 4.04)
VSS3_TRACK = (4.44, 4.70)

# wordlines on met1, in row coordinates (mirror line at 0)
RWL_SPAN = (1.0, 1.4)
WWL_SPAN = (1.6, 1.9)

# ref_sample's MIM side, the kit's minimum (capm.1)
CREF_MIM = 1.0


def um(value):
    return int(round(value * 1000))


class Canvas:
    """Draws boxes in microns into one cell."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(
            db.Box(um(min(x0, x1)), um(min(y0, y1)), um(max(x0, x1)), um(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(um(x), um(y))))

    # diffusion contact, li pad along y
    def diff_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)

    # li to met1, under a met1 shape drawn elsewhere
    def mcon(self, x, y):
        self.square(MCON, x, y, 0.17)

    # met1 to met2, pads long in y
    def via1(self, x, y, m1=True, m2=True):
        self.square(VIA1, x, y, 0.15)
        if m1:
            self.box(MET1, x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        if m2:
            self.box(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    # poly contact, li pad along x
    # (the caller draws NPC, merged with its neighbours')
    def poly_contact(self, x, y):
        self.square(LICON, x, y, 0.17)
        self.box(POLY, x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)

    # tap up to a met2 track
    def tap(self, x, y, kind):
        self.box(TAP, x - 0.125, y - 0.205, x + 0.125, y + 0.205)
        self.box(NSDM if kind == "n" else PSDM, x - 0.25, y - 0.33, x + 0.25, y + 0.33)
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.mcon(x, y)
        self.via1(x, y, m2=False)

    # tap under a met1 line
    def wide_tap(self, x, y, kind):
        self.box(TAP, x - 0.205, y - 0.125, x + 0.205, y + 0.125)
        self.box(NSDM if kind == "n" else PSDM, x - 0.33, y - 0.25, x + 0.33, y + 0.25)
        self.square(LICON, x, y, 0.17)
        self.box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
        self.square(MCON, x, y, 0.17)


def draw_row(layout):
    """One gain cell with its slice of every line; mirror line at y = 0, outer edge at y = ROW."""
    row = Canvas(layout, "gc2t_row")
    box = row.box

    # lay well, lines and shields
    box(NWELL, 0.0, 0.0, 1.45, ROW + 0.4)
    for left, right in (VDD_TRACK, WBL_TRACK, VSS1_TRACK, RBL_TRACK, VSS2_TRACK, CREF_TRACK, VSS3_TRACK):
        box(MET2, left, 0.0, right, ROW + 0.2)
    box(MET1, 0.0, RWL_SPAN[0], WIDTH, RWL_SPAN[1])
    box(MET1, 0.0, WWL_SPAN[0], WIDTH, WWL_SPAN[1])

    # draw MW: source on WBL at the mirror line
    box(DIFF, 0.805, 0.0, 1.225, 0.785)
    box(PSDM, 0.68, 0.0, 1.35, 0.91)
    box(POLY, 0.32, 0.145, 1.355, 0.495)
    row.square(LICON, 0.485, 0.32, 0.17)
    box(NPC, 0.30, 0.135, 0.67, 0.505)
    box(LI, 0.40, 0.155, 0.57, 1.835)
    row.mcon(0.485, 1.75)
    row.square(LICON, 1.015, 0.0, 0.17)
    box(LI, 0.85, -0.085, 1.18, 0.085)
    row.mcon(1.015, 0.0)
    row.via1(1.015, 0.0, m2=False)
    row.square(LICON, 1.015, 0.64, 0.17)

    # draw MR: drain on RBL at the mirror line
    box(DIFF, 2.29, 0.0, 2.89, 0.935)
    box(NSDM, 2.165, 0.0, 3.015, 1.06)
    box(POLY, 1.85, 0.145, 3.02, 0.645)
    row.square(LICON, 2.015, 0.395, 0.17)
    box(NPC, 1.83, 0.21, 2.20, 0.58)
    row.square(LICON, 2.59, 0.0, 0.17)
    box(LI, 2.425, -0.085, 2.755, 0.085)
    row.mcon(2.59, 0.0)
    row.via1(2.59, 0.0, m2=False)
    row.square(LICON, 2.59, 0.79, 0.17)
    box(LI, 2.505, 0.625, 2.675, 1.285)
    row.mcon(2.59, 1.2)

    # join the storage node up to the MIM
    # (via2 sits beside the MIM, where the plate can reach out without nearing the next row's)
    box(LI, 0.85, 0.555, 2.10, 0.725)
    box(LI, 1.93, 0.23, 2.10, 0.725)
    row.mcon(1.475, 0.64)
    box(MET1, 1.315, 0.50, 1.635, 0.78)
    row.square(VIA1, 1.475, 0.64, 0.15)
    box(MET2, 1.29, 0.48, 1.66, 1.125)
    row.square(VIA2, 1.475, 0.94, 0.2)
    box(MET3, 1.31, 0.61, 4.54, 3.19)

    # place the MIM over the bitlines
    # (RBL and CREF both lie under every storage plate, so they see the same plates)
    box(CAPM, 2.10, 0.75, 4.40, 3.05)
    for x in (2.65, 3.25, 3.85):
        for y in (1.3, 1.9, 2.5):
            row.square(VIA3, x, y, 0.2)
    box(MET4, 2.35, 0.0, 4.15, ROW)

    # tap well and substrate on the outer edge
    row.tap(0.33, ROW, "n")
    row.tap(3.25, ROW, "p")
    return row.cell


# foot rows (array's lower edge at y = 0)
P_BOTTOM = -2.15          # lower edge of the PMOS row
GATE_Y = -2.48            # gate contacts and the PRE line
N_TOP = -2.76             # upper edge of the NMOS row
VDD_SPAN = (-0.85, -0.50)
PRE_SPAN = (GATE_Y - 0.15, GATE_Y + 0.15)
VREF_SPAN = (-4.25, -3.95)
VSS_SPAN = (-4.75, -4.40)
JOG_Y = -5.1              # first of the jogs onto the sense amplifier's tracks
FOOT = -7.0

# tracks at the sense amplifier, in jog order
# (shields midway between the inputs and at that pitch outside them)
PITCH = (sense_amp.CREF_X - sense_amp.RBL_X) / 2
ENTRY = {name: (x - 0.13, x + 0.13) for name, x in
         (("VSS1", sense_amp.RBL_X - PITCH), ("RBL", sense_amp.RBL_X), ("VSS2", sense_amp.RBL_X + PITCH),
          ("CREF", sense_amp.CREF_X), ("VSS3", sense_amp.CREF_X + PITCH))}
JOGS = [(VSS3_TRACK, ENTRY["VSS3"]), (CREF_TRACK, ENTRY["CREF"]), (VSS2_TRACK, ENTRY["VSS2"]),
        (RBL_TRACK, ENTRY["RBL"]), (VSS1_TRACK, ENTRY["VSS1"])]


def draw_foot(layout):
    """Precharge and reference sampler on one PRE line, the C_REF MIM, and the supply lines."""
    foot = Canvas(layout, "column_foot")
    box = foot.box
    mid = lambda span: (span[0] + span[1]) / 2

    # lay wells, implants and lines
    box(NWELL, 0.0, -2.38, WIDTH, -0.35)
    box(PSDM, 0.265, P_BOTTOM - 0.125, 6.705, P_BOTTOM + 1.125)
    box(NSDM, 0.265, N_TOP - 1.125, 6.705, N_TOP + 0.125)
    for span in (VDD_SPAN, PRE_SPAN, VREF_SPAN, VSS_SPAN):
        box(MET1, 0.0, span[0], WIDTH, span[1])
    for x in (0.40, 3.25, 5.6):
        foot.wide_tap(x, mid(VDD_SPAN), "n")
    box(NSDM, 0.08, -0.5, 0.58, 0.0)
    for x in (1.3, 3.25, 5.2):
        foot.wide_tap(x, mid(VSS_SPAN), "p")

    # drop the supply tracks onto their lines
    box(MET2, VDD_TRACK[0], 0.0, VDD_TRACK[1], mid(VDD_SPAN) - 0.16)
    foot.via1(mid(VDD_TRACK), mid(VDD_SPAN), m2=False)
    for track in (VSS1_TRACK, VSS2_TRACK, VSS3_TRACK):
        foot.via1(mid(track), mid(VSS_SPAN), m2=False)

    # draw an inverter, PRE contact on the source side
    def inverter(gate_x, contact_side, vdd_mcon=True):
        drain_x, source_x = gate_x - 0.22 * contact_side, gate_x + 0.22 * contact_side
        left, right = min(drain_x, source_x) - 0.145, max(drain_x, source_x) + 0.145
        box(DIFF, left, P_BOTTOM, right, P_BOTTOM + 0.42)
        box(DIFF, left, N_TOP - 0.42, right, N_TOP)
        box(POLY, gate_x - 0.075, N_TOP - 0.55, gate_x + 0.075, P_BOTTOM + 0.55)
        contact_x = source_x
        foot.poly_contact(contact_x, GATE_Y)
        box(POLY, min(gate_x, contact_x), GATE_Y - 0.165, max(gate_x, contact_x), GATE_Y + 0.165)
        box(NPC, contact_x - 0.185, GATE_Y - 0.185, contact_x + 0.185, GATE_Y + 0.185)
        foot.mcon(contact_x, GATE_Y)
        p_y, n_y = P_BOTTOM + 0.21, N_TOP - 0.21
        for y in (p_y, n_y):
            foot.square(LICON, drain_x, y, 0.17)
            foot.square(LICON, source_x, y, 0.17)
        box(LI, drain_x - 0.085, n_y - 0.165, drain_x + 0.085, p_y + 0.165)
        box(LI, source_x - 0.085, p_y - 0.165, source_x + 0.085, mid(VDD_SPAN) + 0.085)
        if vdd_mcon:
            foot.mcon(source_x, mid(VDD_SPAN))
        box(LI, source_x - 0.085, mid(VSS_SPAN) - 0.085, source_x + 0.085, n_y + 0.165)
        foot.mcon(source_x, mid(VSS_SPAN))
        return drain_x

    # draw the precharge: VDD, MPRE, RBL, MDUM, RBL
    # (the wide device's diffusion ends 0.25 past its gate, 0.15 short of the narrow one's gate)
    box(DIFF, 1.455, P_BOTTOM, 2.145, P_BOTTOM + 0.84)
    box(DIFF, 1.95, P_BOTTOM, 2.735, P_BOTTOM + 0.42)
    box(POLY, 1.745, GATE_Y - 0.165, 1.895, P_BOTTOM + 0.97)
    box(POLY, 2.295, GATE_Y - 0.165, 2.445, P_BOTTOM + 0.55)
    foot.poly_contact(1.72, GATE_Y)
    foot.poly_contact(2.37, GATE_Y)
    foot.mcon(2.37, GATE_Y)
    foot.diff_contact(1.60, P_BOTTOM + 0.42)
    box(LI, 1.515, P_BOTTOM + 0.42, 1.685, mid(VDD_SPAN) + 0.085)
    foot.mcon(1.60, mid(VDD_SPAN))
    for x in (2.095, 2.59):
        foot.diff_contact(x, P_BOTTOM + 0.21)
        foot.mcon(x, P_BOTTOM + 0.21)
    box(MET1, 1.95, P_BOTTOM + 0.05, 2.75, P_BOTTOM + 0.37)
    foot.via1(2.59, P_BOTTOM + 0.21, m1=False)
    complement = inverter(0.755, -1, vdd_mcon=False)
    box(LI, complement - 0.085, GATE_Y - 0.085, 1.885, GATE_Y + 0.085)
    box(NPC, 0.35, GATE_Y - 0.185, 2.555, GATE_Y + 0.185)

    # draw the reference sampler
    # PMOS CREF, MDP, CREF, MTP, VREF over NMOS VREF, MTN, CREF, MDN, CREF: each gate column
    # holds one net through the gap, PRE on the left and its complement on the right.
    box(DIFF, 3.765, P_BOTTOM, 4.75, P_BOTTOM + 0.6)
    box(DIFF, 4.555, P_BOTTOM, 5.445, P_BOTTOM + 1.0)
    box(DIFF, 3.865, N_TOP - 1.0, 4.555, N_TOP)
    box(DIFF, 4.46, N_TOP - 0.5, 5.345, N_TOP)
    box(POLY, 4.055, GATE_Y - 0.165, 4.405, P_BOTTOM + 0.73)
    box(POLY, 4.155, N_TOP - 1.13, 4.305, GATE_Y)
    box(POLY, 4.805, GATE_Y - 0.165, 5.155, P_BOTTOM + 1.13)
    box(POLY, 4.905, N_TOP - 0.63, 5.055, GATE_Y)
    foot.poly_contact(4.23, GATE_Y)
    foot.poly_contact(4.98, GATE_Y)
    foot.mcon(4.23, GATE_Y)
    box(NPC, 4.045, GATE_Y - 0.185, 5.165, GATE_Y + 0.185)
    box(LVTN, 3.585, N_TOP - 1.18, 5.625, P_BOTTOM + 1.18)
    for x in (3.91, 4.605):
        foot.diff_contact(x, P_BOTTOM + 0.3)
        foot.mcon(x, P_BOTTOM + 0.3)
    box(MET1, 3.765, P_BOTTOM + 0.14, 4.75, P_BOTTOM + 0.46)
    foot.via1(3.91, P_BOTTOM + 0.3, m1=False)
    foot.diff_contact(5.30, P_BOTTOM + 0.5)
    foot.mcon(5.30, P_BOTTOM + 0.5)
    foot.via1(5.30, P_BOTTOM + 0.5)
    box(MET2, 5.17, mid(VREF_SPAN) - 0.16, 5.43, P_BOTTOM + 0.5)
    foot.via1(5.30, mid(VREF_SPAN), m2=False)
    foot.square(LICON, 4.01, N_TOP - 0.5, 0.17)
    box(LI, 3.925, mid(VREF_SPAN) - 0.085, 4.095, N_TOP - 0.335)
    foot.mcon(4.01, mid(VREF_SPAN))
    for x in (4.605, 5.20):
        foot.diff_contact(x, N_TOP - 0.25)
        foot.mcon(x, N_TOP - 0.25)
    box(MET1, 3.765, N_TOP - 0.41, 5.345, N_TOP - 0.09)
    foot.via1(3.91, N_TOP - 0.25, m1=False)
    complement = inverter(6.215, 1)
    box(LI, 4.815, GATE_Y - 0.085, complement + 0.085, GATE_Y + 0.085)

    # place C_REF's MIM over the sampler
    # (1.2 um clear of row 15's plate)
    side = CREF_MIM
    top = -0.83
    box(CAPM, 4.2, top - side, 4.2 + side, top)
    box(MET3, 3.745, top - side - 0.14, 4.34 + side, top + 0.14)
    box(MET2, 3.725, top - side / 2 - 0.185, 4.095, top - side / 2 + 0.185)
    foot.square(VIA2, 3.91, top - side / 2, 0.2)
    count = int((side - 0.28 + 0.2) // 0.4)
    for i in range(count):
        for j in range(count):
            x = 4.2 + side / 2 + 0.4 * (i - (count - 1) / 2)
            y = top - side / 2 + 0.4 * (j - (count - 1) / 2)
            foot.square(VIA3, x, y, 0.2)
    box(MET4, 3.9, top - side - 0.14, 4.5 + side, top + 0.14)

    # jog RBL, CREF and shields onto the amplifier's tracks
    for index, (old, new) in enumerate(JOGS):
        y = JOG_Y - 0.4 * index
        box(MET2, old[0], y - 0.13, old[1], 0.0)
        box(MET2, min(old[0], new[0]), y - 0.13, max(old[1], new[1]), y + 0.13)
        box(MET2, new[0], FOOT, new[1], y + 0.13)

    # tie met4 VSS to the VSS line
    box(MET4, 2.35, 0.0, 4.15, VSS_SPAN[0] - 0.1)
    box(MET4, 0.0, VSS_SPAN[0] - 0.1, WIDTH, VSS_SPAN[1] + 0.1)
    stack_x = 0.9
    foot.via1(stack_x, mid(VSS_SPAN), m1=False)
    box(MET2, stack_x - 0.185, mid(VSS_SPAN) - 0.185, stack_x + 0.185, mid(VSS_SPAN) + 0.185)
    foot.square(VIA2, stack_x, mid(VSS_SPAN), 0.2)
    box(MET3, stack_x - 0.25, mid(VSS_SPAN) - 0.25, stack_x + 0.25, mid(VSS_SPAN) + 0.25)
    foot.square(VIA3, stack_x, mid(VSS_SPAN), 0.2)
    return foot.cell


def draw_column(layout):
    column = Canvas(layout, "column")
    row = draw_row(layout)
    foot = draw_foot(layout)
    mid = lambda span: (span[0] + span[1]) / 2

    # place the sense amplifier
    amplifier = sense_amp.draw_sense_amp(layout)
    assert abs(sense_amp.WIDTH - WIDTH) < 1e-9
    column.cell.insert(db.CellInstArray(amplifier.cell_index(), db.Trans(0, 0)))
    height = sense_amp.HEIGHT
    column.label(MET1, "SAE", 0.1, mid(sense_amp.SAE_RAIL))
    column.label(MET2, "Q", sense_amp.Q_X, 0.1)

    # end the shields on its top VSS rail
    rail = mid(sense_amp.VSS_RAILS[1])
    for name in ("VSS1", "VSS2", "VSS3"):
        column.box(MET2, ENTRY[name][0], rail - 0.16, ENTRY[name][1], height)
        column.via1(mid(ENTRY[name]), rail, m2=False)

    # label its own supply
    # (its rail and n-well are VDDSA alone, a pin of the column apart from the foot's VDD)
    column.label(MET1, "VDDSA", 0.1, mid(sense_amp.VDD_RAIL))

    # place the foot
    base = height - FOOT
    column.cell.insert(db.CellInstArray(foot.cell_index(), db.Trans(0, um(base))))
    for line, span in (("VDD", VDD_SPAN), ("PRE", PRE_SPAN), ("VREF", VREF_SPAN), ("VSS", VSS_SPAN)):
        column.label(MET1, line, 0.1, base + mid(span))

    # place the rows
    # Pair k holds rows 2k above its mirror line and 2k + 1 below; row 15 is next to the foot.
    top = base + 16 * ROW
    for index in range(16):
        pair = index // 2
        mirror = top - (2 * pair + 1) * ROW
        flip = db.Trans.R0 if index % 2 == 0 else db.Trans.M0
        column.cell.insert(db.CellInstArray(row.cell_index(), db.Trans(flip, 0, um(mirror))))
        sign = 1 if index % 2 == 0 else -1
        for line, span in (("WWL", WWL_SPAN), ("RWL", RWL_SPAN)):
            y = mirror + sign * mid(span)
            column.label(MET1, f"{line}{index}", 0.1, y)
            column.label(MET1, f"{line}{index}", WIDTH - 0.1, y)
    column.label(MET2, "WBL", mid(WBL_TRACK), top - 0.1)
    return column.cell


def write_png(layout, top, path):
    """Renders the column on its side, sense amplifier at the left, in the kit's layer colours."""
    import klayout.lay as lay
    turned = db.Layout()
    turned.dbu = layout.dbu
    side = turned.create_cell("column_turned")
    copy = turned.create_cell(top.name)
    copy.copy_tree(top)
    side.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Trans.R270, 0, 0)))
    view = lay.LayoutView()
    view.show_layout(turned, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(path, 2400, 230)


# write the GDS, and with --png its picture
def main(argv):
    layout = db.Layout()
    layout.dbu = 0.001
    top = draw_column(layout)
    out = os.path.join(ROOT, "build/gds/column.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    print(f"wrote {out}: {top.bbox().width() / 1000:.3f} x {top.bbox().height() / 1000:.3f} um")
    if "--png" in argv:
        write_png(layout, top, os.path.join(ROOT, "doc/column_layout.png"))


if __name__ == "__main__":
    main(sys.argv[1:])
