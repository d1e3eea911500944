"""sae_drv: the sense-enable driver, drawn with gdstk (draw) and plotted with KLayout (png)."""
import os
import pathlib
import sys

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
}

# devices
GATE = 0.15
TRIP_GATE = 0.35      # the low-threshold pfet's least length
END = 0.29            # contacted diffusion end, gate to diffusion edge
CUT = 0.17
CUT_SPACE = 0.17
PITCH = GATE + 2 * 0.055 + CUT
TRIP_PITCH = TRIP_GATE + 2 * 0.055 + CUT

# sizes
TRIP_P_FINGERS = 2
TRIP_P_WIDTH = 2.1
TRIP_N_WIDTH = 0.42
E1 = (0.42, 0.42)     # nfet, pfet
E2 = (0.42, 0.84)
NAND_N_WIDTH = 2.1
NAND_P_WIDTH = 0.84
SAE_P_STACKS = 6
SAE_P_WIDTH = 4.2
SAE_N_WIDTH = 1.26
WEAK = (0.42, 1.26)   # nfet, pfet
STACK_GAP = 0.21      # poly spacing over an uncontacted series node

# rows
VSS_TAP = (0.035, 0.445)
NMOS_TOP = 0.76 + NAND_N_WIDTH
PAD_Y = NMOS_TOP + 0.23        # poly contacts, trip, RD and the SAE strap
UPPER_Y = PAD_Y + 0.42         # RBL, WL_END and sb on first metal
JOG_Y = NMOS_TOP - 0.19        # the nand's output under its trip contact
WELL_Y = NMOS_TOP + 0.60
PMOS_BOTTOM = NMOS_TOP + 0.96
PMOS_TOP = PMOS_BOTTOM + max(TRIP_P_WIDTH, SAE_P_WIDTH)
LN_Y = PMOS_TOP + 0.39          # the LN contact over the strong pfets
VDDL_TAP = (PMOS_TOP + 0.82, PMOS_TOP + 1.23)

# gates, left to right: E2, E1, the trip pfet's fingers, the nand (trip, RD), the strong SAE
# stacks and the weak SAE inverter
# E1 and the nand sit either side of the trip stage because wiring on trip slows the stage
# most at ss, where its pfet is barely on.
G_E2 = 0.70
G_E1 = G_E2 + 1.05
G_TRIP = G_E1 + 1.10
G_NAND_TRIP = G_TRIP + 1.95   # lvtn stays 0.235 um off the nand's pfet diffusion
G_RD = G_NAND_TRIP + PITCH
G_SAE = G_RD + 1.05
G_LAST = G_SAE + (SAE_P_STACKS - 1) * (GATE + STACK_GAP + PITCH) + GATE + STACK_GAP
G_WEAK = G_LAST + 1.0
WIDTH = G_WEAK + GATE + END + 0.34


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        import gdstk
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                                      layer=number, datatype=datatype))

    def licons(self, x, y0, width):
        """A column of licons in a diffusion of this width; returns their bottom and top."""
        # The column stays 0.15 um inside the diffusion so that a source strap's end clears
        # the li of a gate contact beside it.
        count = max(1, int((width - 2 * 0.15 + CUT_SPACE) / (CUT + CUT_SPACE) + 1e-6))
        span = count * CUT + (count - 1) * CUT_SPACE
        bottom = y0 + (width - span) / 2
        for k in range(count):
            y = bottom + k * (CUT + CUT_SPACE)
            self.box("licon", x, y, x + CUT, y + CUT)
        return bottom, bottom + span

    def strap(self, x, y0, y1):
        self.box("li", x, y0, x + CUT, y1)

    def mcon(self, x, y, pad=None):
        """An mcon at (x, y); pad gives the first-metal pad around it as (left, right)."""
        self.box("mcon", x, y, x + CUT, y + CUT)
        if pad is not None:
            self.box("met1", x - pad[0], y - 0.06, x + CUT + pad[1], y + CUT + 0.06)

    def poly_contact(self, gate, side, y_top=None, length=GATE):
        """A poly contact beside a gate, on its left (-1) or right (+1), at PAD_Y."""
        if side < 0:
            x = gate - 0.25
            self.box("poly", gate - 0.33, PAD_Y - 0.05, gate, PAD_Y + CUT + 0.05)
        else:
            x = gate + length + 0.08
            self.box("poly", gate + length, PAD_Y - 0.05, gate + length + 0.33, PAD_Y + CUT + 0.05)
        self.box("licon", x, PAD_Y, x + CUT, PAD_Y + CUT)
        self.box("li", x - 0.03, PAD_Y - 0.08, x + CUT + 0.03, y_top or PAD_Y + CUT + 0.08)
        return x

    def gate(self, x, y0, y1, length=GATE):
        self.box("poly", x, y0 - 0.13, x + length, y1 + 0.13)


def contact_x(gates, length=GATE):
    """Left edges of the licon columns of a diffusion under these gates, left to right."""
    return [gates[0] - 0.055 - CUT] + [g + length + 0.055 for g in gates]


def trip_stage(d):
    """The trip inverter: low-threshold pfet fingers over two stacked nfets, all gated by RBL."""
    p_gates = [G_TRIP + k * TRIP_PITCH for k in range(TRIP_P_FINGERS)]
    # Each nfet sits under the inner edge of its pfet finger; the poly widens to the pfet's
    # length 0.1 um above the nfet diffusion.
    n_gates = [p_gates[0] + TRIP_GATE - GATE, p_gates[1]]
    n_bottom = NMOS_TOP - TRIP_N_WIDTH
    d.box("diff", p_gates[0] - END, PMOS_BOTTOM, p_gates[-1] + TRIP_GATE + END, PMOS_BOTTOM + TRIP_P_WIDTH)
    d.box("diff", n_gates[0] - END, n_bottom, n_gates[1] + GATE + END, NMOS_TOP)
    for p, n in zip(p_gates, n_gates):
        d.box("poly", n, n_bottom - 0.13, n + GATE, NMOS_TOP + 0.10)
        d.box("poly", p, NMOS_TOP + 0.10, p + TRIP_GATE, PMOS_BOTTOM + TRIP_P_WIDTH + 0.13)
    d.box("poly", p_gates[0], NMOS_TOP + 0.10, p_gates[-1] + TRIP_GATE, NMOS_TOP + 0.25)
    d.box("lvtn", p_gates[0] - END - 0.13, PMOS_BOTTOM - 0.20,
          p_gates[-1] + TRIP_GATE + END + 0.13, PMOS_BOTTOM + TRIP_P_WIDTH + 0.20)

    # pfet: sources on VDDL, the drain between the fingers
    columns = contact_x(p_gates, TRIP_GATE)
    for k, x in enumerate(columns):
        p_bottom, p_top = d.licons(x, PMOS_BOTTOM, TRIP_P_WIDTH)
        if k % 2 == 0:
            d.strap(x, p_bottom - 0.08, VDDL_TAP[1])
        else:
            d.strap(x, PAD_Y, p_top + 0.08)
    drain_p = columns[1]

    # nfets: VSS on the left, trip on the right, their middle node uncontacted
    source, _, drain_n = contact_x(n_gates)
    bottom, top = d.licons(source, n_bottom, TRIP_N_WIDTH)
    d.strap(source, VSS_TAP[0], top + 0.08)
    bottom, top = d.licons(drain_n, n_bottom, TRIP_N_WIDTH)
    d.strap(drain_n, bottom - 0.08, PAD_Y + CUT)
    d.box("li", drain_p, PAD_Y, drain_n + CUT, PAD_Y + CUT)
    return drain_n


def inverter(d, g, wn, wp):
    """One inverter, its sources on the right: diffusions, gate, supplies and the output strap."""
    d.box("diff", g - END, NMOS_TOP - wn, g + GATE + END, NMOS_TOP)
    d.box("diff", g - END, PMOS_BOTTOM, g + GATE + END, PMOS_BOTTOM + wp)
    d.gate(g, NMOS_TOP - wn, PMOS_BOTTOM + wp)
    drain, source = contact_x([g])
    n_bottom, n_top = d.licons(source, NMOS_TOP - wn, wn)
    d.strap(source, VSS_TAP[0], n_top + 0.08)
    p_bottom, p_top = d.licons(source, PMOS_BOTTOM, wp)
    d.strap(source, p_bottom - 0.08, VDDL_TAP[1])
    n_bottom, n_top = d.licons(drain, NMOS_TOP - wn, wn)
    p_bottom, p_top = d.licons(drain, PMOS_BOTTOM, wp)
    d.strap(drain, n_bottom - 0.08, p_top + 0.08)
    return drain


def rails(d):
    d.box("tap", 0.2, VSS_TAP[0], WIDTH - 0.2, VSS_TAP[1])
    d.box("tap", 0.2, VDDL_TAP[0], WIDTH - 0.2, VDDL_TAP[1])
    for tap in (VSS_TAP, VDDL_TAP):
        d.box("li", 0.2, tap[0], WIDTH - 0.2, tap[1])
        d.box("met1", 0.0, tap[0] - 0.035, WIDTH, tap[1] + 0.035)
        x = 0.35
        while x + CUT <= WIDTH - 0.32:
            d.box("licon", x, tap[0] + 0.12, x + CUT, tap[0] + 0.12 + CUT)
            d.box("mcon", x, tap[0] + 0.12, x + CUT, tap[0] + 0.12 + CUT)
            x += 0.5

    # wells and implants
    d.box("psdm", 0.0, VSS_TAP[0] - 0.125, WIDTH, 0.62)
    d.box("nsdm", 0.0, 0.62, WIDTH, WELL_Y)
    d.box("psdm", 0.0, WELL_Y, WIDTH, VDDL_TAP[0] - 0.15)
    d.box("nsdm", 0.0, VDDL_TAP[0] - 0.15, WIDTH, VDDL_TAP[1] + 0.125)
    d.box("nwell", 0.0, WELL_Y, WIDTH, VDDL_TAP[1] + 0.18)
    d.box("npc", 0.0, PAD_Y - 0.10, WIDTH, PAD_Y + CUT + 0.10)


def nand(d):
    """The nand: pfets share the output between their gates, the nfets' stack ends on it."""
    gates = [G_NAND_TRIP, G_RD]
    n_bottom = NMOS_TOP - NAND_N_WIDTH
    d.box("diff", G_NAND_TRIP - END, n_bottom, G_RD + GATE + END, NMOS_TOP)
    d.box("diff", G_NAND_TRIP - END, PMOS_BOTTOM, G_RD + GATE + END, PMOS_BOTTOM + NAND_P_WIDTH)
    for g in gates:
        d.gate(g, n_bottom, PMOS_BOTTOM + NAND_P_WIDTH)
    left, middle, right = contact_x(gates)

    # supplies
    bottom, top = d.licons(right, n_bottom, NAND_N_WIDTH)
    d.strap(right, VSS_TAP[0], top + 0.08)
    for x in (left, right):
        p_bottom, p_top = d.licons(x, PMOS_BOTTOM, NAND_P_WIDTH)
        d.strap(x, p_bottom - 0.08, VDDL_TAP[1])

    # output sb
    bottom, top = d.licons(left, n_bottom, NAND_N_WIDTH)
    d.strap(left, bottom - 0.08, JOG_Y + CUT)
    d.box("li", left, JOG_Y, middle + CUT, JOG_Y + CUT)
    p_bottom, p_top = d.licons(middle, PMOS_BOTTOM, NAND_P_WIDTH)
    d.strap(middle, JOG_Y, p_top + 0.08)
    return middle


def strong_finger(d):
    """The strong SAE finger: pfet stacks LN | sb | SAE | sb | LN, one nfet stack LNB | sb under the first."""
    gates = []
    g = G_SAE
    for k in range(SAE_P_STACKS):
        pair = [g, g + GATE + STACK_GAP]
        gates += pair if k % 2 == 0 else pair[::-1]
        g += GATE + STACK_GAP + PITCH
    gates.sort()
    enables = [x for k, x in enumerate(gates) if k % 4 in (0, 3)]
    switches = [x for k, x in enumerate(gates) if k % 4 in (1, 2)]
    p_top = PMOS_BOTTOM + SAE_P_WIDTH
    d.box("diff", gates[0] - END, PMOS_BOTTOM, gates[-1] + GATE + END, p_top)

    # enables: gates up to a poly bar over the diffusion, sources on VDDL
    for x in enables:
        d.box("poly", x, PMOS_BOTTOM - 0.13, x + GATE, LN_Y + CUT + 0.05)
    d.box("poly", enables[0], LN_Y - 0.05, enables[-1] + GATE, LN_Y + CUT + 0.05)
    sources = [enables[0] - 0.055 - CUT] + [x + GATE + 0.055 for x in enables[1::2]]
    for x in sources:
        bottom, top = d.licons(x, PMOS_BOTTOM, SAE_P_WIDTH)
        d.strap(x, bottom - 0.08, VDDL_TAP[1])

    # switches: gates down to the sb bar at PAD_Y, drains on SAE
    for x in switches:
        d.box("poly", x, PAD_Y - 0.05, x + GATE, p_top + 0.13)
    drains = [x + GATE + 0.055 for x in switches[0::2]]
    for x in drains:
        bottom, top = d.licons(x, PMOS_BOTTOM, SAE_P_WIDTH)
        d.strap(x, PAD_Y, top + 0.08)

    # nfet stack: LNB on VSS, the first switch gate on SAE
    n_bottom = NMOS_TOP - SAE_N_WIDTH
    d.box("diff", enables[0] - END, n_bottom, switches[0] + GATE + END, NMOS_TOP)
    d.box("poly", switches[0], n_bottom - 0.13, switches[0] + GATE, PAD_Y)
    lnb = enables[0]
    d.box("poly", lnb, n_bottom - 0.61, lnb + GATE, NMOS_TOP + 0.13)
    d.box("poly", lnb, n_bottom - 0.61, lnb + GATE + 0.33, n_bottom - 0.34)
    source = lnb - 0.055 - CUT
    bottom, top = d.licons(source, n_bottom, SAE_N_WIDTH)
    d.strap(source, VSS_TAP[0], top + 0.08)
    bottom, top = d.licons(drains[0], n_bottom, SAE_N_WIDTH)
    d.strap(drains[0], bottom - 0.08, PAD_Y)
    lnb_x = lnb + GATE + 0.08
    lnb_y = n_bottom - 0.56
    d.box("licon", lnb_x, lnb_y, lnb_x + CUT, lnb_y + CUT)
    d.box("li", lnb_x - 0.03, lnb_y - 0.08, lnb_x + CUT + 0.03, lnb_y + CUT + 0.08)
    d.box("npc", lnb_x - 0.10, lnb_y - 0.10, lnb_x + CUT + 0.10, lnb_y + CUT + 0.10)

    # LN contact over the first SAE drain
    ln_x = drains[0]
    d.box("licon", ln_x, LN_Y, ln_x + CUT, LN_Y + CUT)
    d.box("li", ln_x - 0.03, LN_Y - 0.08, ln_x + CUT + 0.03, LN_Y + CUT + 0.08)
    d.box("npc", ln_x - 0.10, LN_Y - 0.10, ln_x + CUT + 0.10, LN_Y + CUT + 0.10)

    # sb contact on the bar under the middle VDDL source
    sb_x = sources[1]
    d.box("licon", sb_x, PAD_Y, sb_x + CUT, PAD_Y + CUT)
    d.box("li", sb_x - 0.03, PAD_Y - 0.08, sb_x + CUT + 0.03, UPPER_Y + CUT)
    return drains, sb_x, ln_x, (lnb_x, lnb_y)


def label(d, text, x0, y0, x1, y1):
    import gdstk
    d.box("met1_pin", x0, y0, x1, y1)
    d.cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                           layer=LAYERS["met1_label"][0], texttype=LAYERS["met1_label"][1]))


def draw():
    import gdstk
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("sae_drv")
    d = Drawing(cell)
    rails(d)

    # trip stage and the wordline end
    trip = trip_stage(d)
    teb = inverter(d, G_E1, *E1)
    wl_end = inverter(d, G_E2, *E2)
    sb = nand(d)
    sae_drains, sb_sae, ln, lnb = strong_finger(d)
    weak = inverter(d, G_WEAK, *WEAK)
    d.box("poly", G_SAE + GATE + STACK_GAP, PAD_Y - 0.05, G_WEAK + GATE, PAD_Y + CUT + 0.05)

    # gate contacts
    rbl = d.poly_contact(G_TRIP, -1, UPPER_Y + CUT)
    trip_e1 = d.poly_contact(G_E1, +1)
    teb_e2 = d.poly_contact(G_E2, +1)
    trip_nand = d.poly_contact(G_NAND_TRIP, -1)
    rd = d.poly_contact(G_RD, +1)

    # trip on first metal under the RBL contact, teb on li
    for x in (trip_e1, trip, trip_nand):
        d.mcon(x, PAD_Y)
    d.box("met1", trip_e1 - 0.06, PAD_Y - 0.03, trip_nand + CUT + 0.06, PAD_Y + CUT + 0.03)
    d.box("li", teb_e2, PAD_Y, teb + CUT, PAD_Y + CUT)

    # sb to the SAE inverter on first metal
    d.mcon(sb, UPPER_Y)
    d.mcon(sb_sae, UPPER_Y)
    d.box("met1", sb - 0.06, UPPER_Y - 0.03, sb_sae + CUT + 0.06, UPPER_Y + CUT + 0.03)

    # ports
    d.mcon(rbl, UPPER_Y, (0.15, 0.03))
    d.mcon(rd, PAD_Y, (0.03, 0.13))
    d.mcon(wl_end, UPPER_Y, (0.13, 0.03))
    for x in sae_drains + [weak]:
        d.mcon(x, PAD_Y)
    d.box("met1", sae_drains[0] - 0.06, PAD_Y - 0.03, weak + CUT + 0.06, PAD_Y + CUT + 0.03)
    d.mcon(ln, LN_Y, (0.13, 0.13))
    d.mcon(lnb[0], lnb[1], (0.13, 0.13))
    label(d, "RBL", rbl - 0.15, UPPER_Y - 0.06, rbl + CUT + 0.03, UPPER_Y + CUT + 0.06)
    label(d, "RD", rd - 0.03, PAD_Y - 0.06, rd + CUT + 0.13, PAD_Y + CUT + 0.06)
    label(d, "WL_END", wl_end - 0.13, UPPER_Y - 0.06, wl_end + CUT + 0.03, UPPER_Y + CUT + 0.06)
    label(d, "LN", ln - 0.13, LN_Y - 0.06, ln + CUT + 0.13, LN_Y + CUT + 0.06)
    label(d, "LNB", lnb[0] - 0.13, lnb[1] - 0.06, lnb[0] + CUT + 0.13, lnb[1] + CUT + 0.06)
    label(d, "SAE", weak - 0.06, PAD_Y - 0.03, weak + CUT + 0.06, PAD_Y + CUT + 0.03)
    label(d, "VSS", 0.0, VSS_TAP[0] - 0.035, WIDTH, VSS_TAP[1] + 0.035)
    label(d, "VDDL", 0.0, VDDL_TAP[0] - 0.035, WIDTH, VDDL_TAP[1] + 0.035)
    return library


def png(gds, out):
    """Plot the GDS with the kit's layer colours; needs KLayout's Python ($PYTHON_EXE)."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds))
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 900, 600)


if __name__ == "__main__":
    root = pathlib.Path(__file__).resolve().parent.parent
    gds = root / "build" / "layout" / "sae_drv.gds"
    if sys.argv[1:] == ["--png"]:
        png(gds, root / "doc" / "layout_sae_drv.png")
    else:
        gds.parent.mkdir(parents=True, exist_ok=True)
        draw().write_gds(str(gds))
