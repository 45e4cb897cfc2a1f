"""ss_bitcell drawn on SG13G2 logic rules, placed 2 x 2 as ss_tile (make gds)."""
import sys

import klayout.db as db

LAYER = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
         "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0)}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2)}

# cell outline: x from -HALF to HALF, VSS rail on y = 0, VDD rail on y = HEIGHT
HALF = 2.86
HEIGHT = 6.27
WIDTH = 2 * HALF

# levels
YN = 1.22          # nmos strip, bottom edge
YP = 4.18          # pmos strip, top edge
SB_Y = YN - 0.49   # sb poly line, L 0.13
S_Y = YP + 0.36    # s poly line, L 1.0 (the long sleep pmos)

# metal2 row lines (bottom edge, 0.2 wide); S and SB lie side by side over the s poly
LINE = {"WWL": YN + 0.46, "RWL": YN + 1.57, "S": 4.67, "SB": 5.08}

# d: distance from the cell's middle, half B (WBLB side) drawn at +d, half A mirrored at -d
GATE = 0.13
P1 = 0.61          # rail-side gates XN3, XP1 (in)
P2 = 1.03          # cell-side gates XN1 (L 0.13), XP2 (L 1.0) (in)
XA1 = 1.62         # access gates (wwl)
XA3 = 2.19
BL_END = 2.70
PU_FINGER = (0.81, 0.96)     # sleep devices XP3 / XN2 hang off the pu / pd node
AX_FINGER = (1.82, 2.12)     # sleep access XA2 hangs off ax
TRACK = 2.55       # write bitline on metal3
RBL_X = 0.09       # read bitline on metal3


def draw_bitcell(cell):
    def box(layer, x0, y0, x1, y1):
        cell.shapes(cell.layout().layer(*LAYER[layer])).insert(
            db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def pair(layer, d0, y0, d1, y1):
        box(layer, d0, y0, d1, y1)
        box(layer, -d0, y0, -d1, y1)

    def contact(x, y):
        box("cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def via(layer, x, y):
        box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    # rails with ties, shared with the row mirrored above or below
    for y in (0, HEIGHT):
        box("metal1", -HALF, y - 0.15, HALF, y + 0.15)
        box("activ", -HALF, y - 0.15, HALF, y + 0.15)
        for d in (0, 0.5, 1.0, 1.5, 2.0, 2.5):
            contact(d, y)
            contact(-d, y)
    box("psd", -HALF - 0.03, -0.18, HALF + 0.03, 0.18)
    box("nwell", -HALF - 0.24, YP - 1.08, HALF + 0.24, HEIGHT + 0.4)
    box("psd", -HALF, YP - 0.48, HALF, YP + 1.91)

    # nmos strip: VSS | XN3 | pd | XN1 | q | XA1 | ax | XA3 | BL, mirrored about VSS
    pair("activ", 0, YN, XA1, YN + 0.15)
    pair("activ", 0, YN, 0.15, YN + 0.3)
    pair("activ", P2 + GATE + 0.08, YN, BL_END, YN + 0.3)
    pair("activ", PU_FINGER[0], SB_Y - 0.37, PU_FINGER[1], YN)
    pair("activ", PU_FINGER[0] - 0.075, SB_Y - 0.37, PU_FINGER[1] + 0.075, SB_Y - 0.07)
    pair("activ", AX_FINGER[0], SB_Y - 0.37, AX_FINGER[1], YN)
    contact(0, YN + 0.15)
    for d in (1.39, TRACK):
        contact(d, YN + 0.15)
        contact(-d, YN + 0.15)
    for d in (sum(PU_FINGER) / 2, sum(AX_FINGER) / 2):
        contact(d, SB_Y - 0.22)
        contact(-d, SB_Y - 0.22)

    # pmos strip: VDD | XP1 | pu | XP2 | q, XP3 on the finger up from pu
    pair("activ", 0, YP - 0.15, 2.41, YP)
    pair("activ", 0, YP - 0.3, 0.15, YP)
    pair("activ", 2.11, YP - 0.3, 2.41, YP)
    pair("activ", PU_FINGER[0], YP, PU_FINGER[1], S_Y + 1.37)
    pair("activ", PU_FINGER[0] - 0.075, S_Y + 1.07, PU_FINGER[1] + 0.075, S_Y + 1.37)
    contact(0, YP - 0.15)
    contact(2.26, YP - 0.15)
    contact(-2.26, YP - 0.15)
    contact(sum(PU_FINGER) / 2, S_Y + 1.22)
    contact(-sum(PU_FINGER) / 2, S_Y + 1.22)

    # gates: the two in polys run from the nmos to the pmos strip and join in a bar
    pair("poly", P1, YN - 0.18, P1 + GATE, YP + 0.18)
    pair("poly", P2, YN - 0.18, P2 + GATE, YP - 0.33)
    pair("poly", P2, YP - 0.33, P2 + 1.0, YP + 0.18)
    pair("poly", P1, YN + 1.93, P2 + GATE, YN + 2.57)
    pair("poly", XA1, YN - 0.18, XA1 + GATE, YN + 0.67)
    pair("poly", XA3, YN - 0.18, XA3 + GATE, YN + 0.67)
    pair("poly", XA1, YN + 0.37, XA3 + GATE, YN + 0.67)
    box("poly", -HALF - 0.09, SB_Y, AX_FINGER[1] + 0.18, SB_Y + GATE)

    # the sb line climbs a poly riser on half A's outer edge to its strap beside
    # the s strap, since no metal can cross the nmos strip there
    box("poly", -HALF - 0.09, SB_Y, -HALF + 0.09, S_Y + 0.58)
    box("poly", -HALF - 0.15, S_Y + 0.28, -HALF + 0.15, S_Y + 0.58)
    box("poly", -(PU_FINGER[1] + 0.18), S_Y, PU_FINGER[1] + 0.18, S_Y + 1.0)

    # read port above the shared VSS: VSS | XR2 (q) | rn | XR1 (RWL) | RBL
    box("activ", 0.09, YN, 0.24, YN + 1.27)
    box("activ", -0.06, YN + 0.57, 0.24, YN + 1.27)
    box("poly", -0.09, YN + 0.37, P1, YN + 0.50)
    box("poly", -0.43, YN + 0.80, 0.42, YN + 0.93)
    box("poly", -0.43, YN + 0.80, -0.13, YN + 1.10)
    contact(-0.28, YN + 0.95)
    contact(RBL_X, YN + 1.12)

    # poly contacts: in (cross-coupled), wwl, s and sb straps
    contact(-0.885, YN + 2.08)
    contact(0.885, YN + 2.42)
    contact(1.97, YN + 0.52)
    contact(-1.97, YN + 0.52)
    contact(-0.41, LINE["S"] + 0.3)
    contact(-HALF, LINE["S"] + 0.3)

    # metal1: rail stubs, q and qb (finger, strip and pmos drains), wwl and bitline pads
    box("metal1", -0.08, 0, 0.08, YN + 0.28)
    box("metal1", -0.08, YP - 0.28, 0.08, HEIGHT)
    for sign in (1, -1):
        def m1(d0, y0, d1, y1):
            box("metal1", sign * d0, y0, sign * d1, y1)
        m1(0.755, SB_Y - 0.35, 2.10, SB_Y - 0.09)
        m1(1.31, SB_Y - 0.35, 1.47, YP - 0.07)
        m1(1.31, YP - 0.23, 2.39, YP - 0.07)
        m1(2.18, YP - 0.23, 2.34, S_Y + 1.35)
        m1(0.755, S_Y + 1.09, 2.34, S_Y + 1.35)
        m1(1.865, YN + 0.39, 2.075, YN + 0.86)
        m1(2.445, YN - 0.17, 2.655, YN + 0.295)

    # cross-coupling: qb to half A's gate bar, q to half B's
    box("metal1", -1.015, YN + 2.00, 1.47, YN + 2.16)
    box("metal1", -1.47, YN + 2.34, 1.015, YN + 2.50)

    # read port, s and sb strap pads
    box("metal1", -0.41, YN + 0.82, -0.20, YN + 1.815)
    box("metal1", -0.015, YN + 0.975, 0.195, YN + 1.415)
    box("metal1", -0.515, LINE["S"] - 0.045, -0.305, LINE["SB"] + 0.245)
    box("metal1", -HALF - 0.105, LINE["S"] - 0.045, -HALF + 0.105, LINE["SB"] + 0.245)

    # straps to the metal2 row lines
    for d in (1.97, -1.97):
        via("via1", d, LINE["WWL"] + 0.1)
    via("via1", -0.305, LINE["RWL"] + 0.1)
    via("via1", -0.41, LINE["S"] + 0.1)
    via("via1", -HALF, LINE["SB"] + 0.1)
    for name in LINE:
        box("metal2", -HALF - 0.15, LINE[name], HALF + 0.15, LINE[name] + 0.2)

    # bitlines on metal3, dropped through metal2 pads
    for d in (TRACK, -TRACK):
        via("via1", d, YN + 0.15)
        box("metal2", d - 0.195, YN - 0.14, d + 0.195, YN + 0.25)
        via("via2", d, YN + 0.055)
        box("metal3", d - 0.1, 0, d + 0.1, HEIGHT)
    via("via1", RBL_X, YN + 1.12)
    box("metal2", RBL_X - 0.195, YN + 0.97, RBL_X + 0.195, YN + 1.36)
    via("via2", RBL_X, YN + 1.165)
    box("metal3", RBL_X - 0.1, 0, RBL_X + 0.1, HEIGHT)


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    bitcell = layout.create_cell("ss_bitcell")
    draw_bitcell(bitcell)
    tile = layout.create_cell("ss_tile")

    # cell (r, c): row 1 mirrored about y = HEIGHT, column 1 about x = WIDTH
    for row in (0, 1):
        for col in (0, 1):
            mirror_x, mirror_y = col == 1, row == 1
            rotation = {(False, False): db.DTrans.R0, (True, False): db.DTrans.M90,
                        (False, True): db.DTrans.M0, (True, True): db.DTrans.R180}[mirror_x, mirror_y]
            x = 1.5 * WIDTH if mirror_x else HALF
            y = 2 * HEIGHT if mirror_y else 0
            tile.insert(db.DCellInstArray(bitcell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    # ports on metal, in the top cell
    def label(name, layer, x, y):
        pin = layout.layer(*PIN[layer])
        tile.shapes(pin).insert(db.DBox(x - 0.08, y - 0.08, x + 0.08, y + 0.08))
        tile.shapes(pin).insert(db.DText(name, x, y))

    middle = 1.5 * HEIGHT
    for col, x in ((0, HALF), (1, 1.5 * WIDTH)):
        side = 1 if col == 0 else -1
        label(f"WBL{col}", "metal3", x - side * TRACK, middle)
        label(f"RBL{col}", "metal3", x + side * RBL_X, middle)
        label(f"WBLB{col}", "metal3", x + side * TRACK, middle)
    for row, flip in ((0, lambda y: y), (1, lambda y: 2 * HEIGHT - y)):
        label(f"WWL{row}", "metal2", WIDTH, flip(LINE["WWL"] + 0.1))
        label(f"RWL{row}", "metal2", WIDTH, flip(LINE["RWL"] + 0.1))
        label("S", "metal2", WIDTH, flip(LINE["S"] + 0.1))
        label("SB", "metal2", WIDTH, flip(LINE["SB"] + 0.1))
        label("VSS", "metal1", WIDTH, flip(0))
    label("VDD", "metal1", WIDTH, HEIGHT)

    layout.write(path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ss_tile.gds")
