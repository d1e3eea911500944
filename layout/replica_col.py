"""Replica column (replica_col): 16 replica cells on RBL, its precharge below them, the rdl gate above."""
import argparse
import os
import pathlib

# Role of each row, bottom (row 0) to top, which sets the net on the cell's PD gate.
# Rows may move between roles freely, but the count of each role must stay the schematic's.
ROLES = ["A", "load", "load", "A2", "load", "load", "B", "load",
         "load", "B", "load", "load", "A2", "load", "load", "A"]
PITCH = 2.5

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "replica_col.gds"
PNG = ROOT / "doc" / "layout_replica_col.png"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "li": (67, 20), "mcon": (67, 44),
    "m1": (68, 20), "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "capm": (89, 44),
}

# bus centres (metal 1, vertical)
# RWL stands well off RBL: at minimum spacing the two buses coupled about 4 fF, and RWL's rise
# lifted RBL just as the cells began to pull it down.
RWL_X, RBL_X, VSS_X, LNB_X, VDDL_X, RDL_X = -1.0, 0.145, 1.73, 2.13, 3.33, 4.13
GATE_BUS = {"A": VDDL_X, "A2": RDL_X, "B": LNB_X, "load": VSS_X}
BUS_HALF = 0.115

# feet and heads of the rows, the precharge strip and the rdl gate
ROW_BASE = 0.6
PRE_BASE = -1.2
BOTTOM = -2.0
LOGIC_N = 40.4
LOGIC_P = LOGIC_N + 1.07
TOP = 43.5


class Drawing:
    def __init__(self, cell):
        import gdstk
        self.cell = cell
        self.rectangle = gdstk.rectangle

    def box(self, layer, x0, y0, x1, y1):
        number, datatype = LAYERS[layer]
        self.cell.add(self.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def diff_contact(self, x, y):
        self.square("licon", x, y, 0.085)

    def mcon(self, x, y):
        self.square("mcon", x, y, 0.085)

    def poly_contact(self, x, y, pad=(0.135, 0.165)):
        """Poly pad with its contact, NPC and a vertical li landing."""
        self.box("poly", x - pad[0], y - pad[1], x + pad[0], y + pad[1])
        self.square("licon", x, y, 0.085)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def replica_row(d, row, role):
    b = row * PITCH + ROW_BASE

    # nfet strip: RBL contact, PA, storage node, PD, VSS contact
    d.box("diff", 0.0, b, 0.51, b + 0.42)
    d.box("diff", 0.51, b, 1.195, b + 0.84)
    d.box("poly", 0.285, b - 0.405, 0.435, b + 0.55)
    d.box("poly", 0.76, b - 0.13, 0.91, b + 1.1)
    for x in (0.145, 0.575):
        d.diff_contact(x, b + 0.21)
    d.diff_contact(1.05, b + 0.21)
    d.diff_contact(1.05, b + 0.63)

    # RBL
    d.box("li", RBL_X - 0.085, b + 0.04, RBL_X + 0.085, b + 0.38)
    d.mcon(RBL_X, b + 0.21)

    # PA gate to RWL, its pad left of RBL so that little of RWL lies under RBL
    d.box("poly", -0.25, b - 0.405, 0.435, b - 0.255)
    d.poly_contact(-0.25, b - 0.33)
    d.box("li", RWL_X - 0.085, b - 0.415, -0.165, b - 0.245)
    d.mcon(RWL_X, b - 0.33)

    # PD gate to the bus of its role
    d.poly_contact(0.835, b + 1.2)
    d.box("li", 0.67, b + 1.115, GATE_BUS[role] + 0.085, b + 1.285)
    d.mcon(GATE_BUS[role], b + 1.2)

    # VSS: source, substrate tap
    d.box("li", 0.965, b + 0.045, 1.135, b + 0.795)
    d.box("tap", VSS_X - 0.205, b, VSS_X + 0.205, b + 0.41)
    d.diff_contact(VSS_X, b + 0.205)
    d.box("li", 0.965, b + 0.12, VSS_X + 0.165, b + 0.29)
    d.mcon(VSS_X, b + 0.205)

    # storage node: under the strip to PU's drain
    d.box("li", 0.49, b - 0.36, 0.66, b + 0.375)
    d.box("li", 0.49, b - 0.36, 2.81, b - 0.19)
    d.box("li", 2.64, b - 0.36, 2.81, b + 0.375)

    # PU: drain, gate (L = 0.2) and source on VDDL, n-well tap
    d.box("diff", 2.58, b, 3.35, b + 0.42)
    d.box("poly", 2.865, b - 0.13, 3.065, b + 0.7)
    d.diff_contact(2.725, b + 0.21)
    d.diff_contact(3.205, b + 0.21)
    d.poly_contact(2.965, b + 0.76)
    d.box("li", 2.88, b + 0.595, 3.29, b + 0.925)
    d.box("li", 3.12, b + 0.045, 3.29, b + 0.925)
    d.box("tap", 3.62, b, 4.03, b + 0.41)
    d.diff_contact(3.825, b + 0.205)
    d.box("li", 3.12, b + 0.12, 3.99, b + 0.29)
    d.mcon(VDDL_X, b + 0.205)


def precharge(d):
    b = PRE_BASE

    # strong finger (0.6/0.15, PCB) left of the shared RBL drain, weak (0.42/0.5, PCB_W) right
    d.box("diff", -0.6, b, 0.26, b + 0.6)
    d.box("diff", 0.26, b, 1.145, b + 0.42)
    d.box("poly", -0.23, b - 0.2, -0.08, b + 0.73)
    d.box("poly", 0.36, b - 0.2, 0.86, b + 0.55)
    d.diff_contact(-0.455, b + 0.3)
    d.diff_contact(RBL_X, b + 0.21)
    d.diff_contact(1.0, b + 0.21)

    # RBL
    d.box("li", RBL_X - 0.085, b + 0.045, RBL_X + 0.085, b + 0.375)
    d.mcon(RBL_X, b + 0.21)

    # gates, with their pins at the foot
    for x in (-0.155, 0.61):
        d.poly_contact(x, b - 0.33)
        d.mcon(x, b - 0.33)
        d.box("m1", x - BUS_HALF, BOTTOM, x + BUS_HALF, b - 0.185)

    # VDDL: both sources and the tap over the top
    d.box("li", -0.54, b + 0.135, -0.37, b + 0.92)
    d.box("li", 0.915, b + 0.045, 1.085, b + 0.92)
    d.box("li", -0.54, b + 0.75, VDDL_X + 0.085, b + 0.92)
    d.box("tap", VDDL_X - 0.145, b + 0.1, VDDL_X + 0.145, b + 0.51)
    d.diff_contact(VDDL_X, b + 0.305)
    d.box("li", VDDL_X - 0.085, b + 0.14, VDDL_X + 0.085, b + 0.92)
    d.mcon(VDDL_X, b + 0.835)

    d.box("psdm", -0.725, b - 0.125, 1.27, b + 0.725)
    d.box("nsdm", VDDL_X - 0.27, b - 0.025, VDDL_X + 0.27, b + 0.635)


def rdl_gate(d):
    """rdl = RD or LNB: a nor (RD, LNB) into an inverter, on one n strip and one p strip."""
    n, p = LOGIC_N, LOGIC_P
    col = [VSS_X, VSS_X + 0.8, VDDL_X, RDL_X]
    gate_lnb, gate_rd, gate_inv = LNB_X, VSS_X + 1.2, VDDL_X + 0.4
    x0, x1 = VSS_X - 0.145, RDL_X + 0.145

    d.box("diff", x0, n, x1, n + 0.42)
    d.box("diff", x0, p, x1, p + 0.84)
    d.box("poly", gate_lnb - 0.075, n - 0.3, gate_lnb + 0.075, p + 0.97)
    d.box("poly", gate_rd - 0.075, n - 0.13, gate_rd + 0.075, p + 1.14)
    d.box("poly", gate_inv - 0.075, n - 0.13, gate_inv + 0.075, p + 0.97)
    for x in col:
        d.diff_contact(x, n + 0.21)
    for x in (col[0], col[2], col[3]):
        d.diff_contact(x, p + 0.42)

    # gate contacts: LNB below, RD above, the inverter's between the strips
    d.poly_contact(gate_lnb, n - 0.3)
    d.mcon(gate_lnb, n - 0.3)
    d.poly_contact(gate_rd, p + 1.175)
    d.mcon(gate_rd, p + 1.175)
    d.box("m1", gate_rd - BUS_HALF, p + 1.03, gate_rd + BUS_HALF, TOP)
    d.poly_contact(gate_inv, n + 0.72)

    # VSS: both n sources
    for x in (col[0], col[2]):
        d.box("li", x - 0.085, n - 0.82, x + 0.085, n + 0.375)
    d.box("li", col[0] - 0.085, n - 0.82, col[2] + 0.085, n - 0.65)
    d.mcon(col[0], n + 0.21)

    # rdln: nor output (n middle, p left end) to the inverter's gate
    d.box("li", col[1] - 0.085, n + 0.045, col[1] + 0.085, n + 0.805)
    d.box("li", col[0] - 0.085, n + 0.635, col[0] + 0.085, p + 0.585)
    d.box("li", col[0] - 0.085, n + 0.635, gate_inv + 0.085, n + 0.805)

    # rdl
    d.box("li", col[3] - 0.085, n + 0.045, col[3] + 0.085, p + 0.585)
    d.mcon(col[3], n + 0.21)

    # VDDL: the p source and an n-well tap above it
    d.box("tap", VDDL_X - 0.145, p + 1.4, VDDL_X + 0.145, p + 1.81)
    d.diff_contact(VDDL_X, p + 1.605)
    d.box("li", VDDL_X - 0.085, p + 0.255, VDDL_X + 0.085, p + 1.77)
    d.mcon(VDDL_X, p + 0.42)

    d.box("nsdm", x0 - 0.125, n - 0.125, x1 + 0.125, n + 0.545)
    d.box("psdm", x0 - 0.125, p - 0.125, x1 + 0.125, p + 0.965)
    d.box("nsdm", VDDL_X - 0.27, p + 0.965, VDDL_X + 0.27, p + 1.935)
    d.box("nwell", x0 - 0.18, p - 0.18, x1 + 0.18, p + 1.99)


def cp_standin(d):
    """Cp's stand-in: a 3 x 3 um MIM from RBL (top plate) to VSS, above the rows."""
    x0, y0 = 0.3, 22.0
    d.box("capm", x0, y0, x0 + 3.0, y0 + 3.0)
    d.box("m3", x0 - 0.14, 21.0, x0 + 3.14, y0 + 3.14)
    d.box("m4", x0, y0, x0 + 3.0, y0 + 3.0)
    for i in range(3):
        for j in range(3):
            d.square("via3", x0 + 1.1 + 0.4 * i, y0 + 1.1 + 0.4 * j, 0.1)

    # bottom plate down to the VSS bus
    d.box("m1", VSS_X - 0.145, 21.1, VSS_X + BUS_HALF, 21.5)
    d.square("via", VSS_X - 0.015, 21.3, 0.075)
    d.square("m2", VSS_X - 0.015, 21.3, 0.185)
    d.square("via2", VSS_X - 0.015, 21.3, 0.1)

    # RBL up to metal 4, clear of the plate
    y = 18.5
    d.box("m1", RBL_X - 0.13, y - 0.2, RBL_X + 0.13, y + 0.2)
    d.square("via", RBL_X, y, 0.075)
    d.square("m2", RBL_X, y, 0.185)
    d.square("via2", RBL_X, y, 0.1)
    d.square("m3", RBL_X, y, 0.25)
    d.square("via3", RBL_X, y, 0.1)
    d.box("m4", RBL_X - 0.2, y - 0.2, RBL_X + 0.2, y0 + 1.0)
    d.box("m4", RBL_X - 0.2, y0 + 0.5, x0 + 0.5, y0 + 1.0)


def draw():
    import gdstk
    library = gdstk.Library("replica_col", unit=1e-6, precision=1e-9)
    cell = library.new_cell("replica_col")
    d = Drawing(cell)

    for row, role in enumerate(ROLES):
        replica_row(d, row, role)
    precharge(d)
    rdl_gate(d)
    cp_standin(d)

    # implants and the rows' n-well, which runs down into the precharge's
    first, last = ROW_BASE, (len(ROLES) - 1) * PITCH + ROW_BASE
    d.box("nsdm", -0.125, first - 0.125, 1.32, last + 0.965)
    d.box("psdm", 1.32, first - 0.125, 3.475, last + 0.965)
    d.box("nsdm", 3.475, first - 0.125, 4.155, last + 0.965)
    d.box("nwell", 2.4, PRE_BASE, 4.21, last + 0.6)
    d.box("nwell", -0.78, PRE_BASE - 0.18, 4.21, PRE_BASE + 0.78)

    # buses
    d.box("m1", RBL_X - BUS_HALF, PRE_BASE + 0.065, RBL_X + BUS_HALF, last + 0.4)
    d.box("m1", RWL_X - BUS_HALF, first - 0.475, RWL_X + BUS_HALF, TOP)
    d.box("m1", VSS_X - BUS_HALF, first + 0.06, VSS_X + BUS_HALF, LOGIC_N + 0.355)
    d.box("m1", LNB_X - BUS_HALF, first + 1.055, LNB_X + BUS_HALF, LOGIC_N - 0.155)
    d.box("m1", VDDL_X - BUS_HALF, PRE_BASE + 0.69, VDDL_X + BUS_HALF, LOGIC_P + 0.565)
    d.box("m1", RDL_X - BUS_HALF, first + 1.055, RDL_X + BUS_HALF, LOGIC_N + 0.355)

    # port labels on metal 1
    pins = {"RWL": (RWL_X, TOP - 0.2), "LNB": (LNB_X, LOGIC_N - 0.5), "RD": (VSS_X + 1.2, TOP - 0.2),
            "PCB": (-0.155, BOTTOM + 0.2), "PCB_W": (0.61, BOTTOM + 0.2), "RBL": (RBL_X, PRE_BASE + 0.6),
            "VDDL": (VDDL_X, PRE_BASE + 1.2), "VSS": (VSS_X, first + 0.6)}
    for name, (x, y) in pins.items():
        cell.add(gdstk.rectangle((x - 0.1, y - 0.1), (x + 0.1, y + 0.1), layer=68, datatype=16))
        cell.add(gdstk.Label(name, (x, y), layer=68, texttype=5))
    return library


def png(gds=GDS, out=PNG):
    """Render the GDS with KLayout's Python ($PYTHON_EXE, which has no gdstk)."""
    import klayout.db as db
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image_with_options(str(out), 360, 1500, 0, 0, 0, db.DBox(), False)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--png", action="store_true", help="render the written GDS to the doc PNG")
    args = parser.parse_args(argv)
    if args.png:
        png()
        return
    GDS.parent.mkdir(parents=True, exist_ok=True)
    draw().write_gds(str(GDS))
    print(f"replica_col -> {GDS}")


if __name__ == "__main__":
    main()
