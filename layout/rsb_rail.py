"""rsb_rail layout: the header Md, the resistor Rd, the MIM reservoir Cd and the MIM pole Cm on Md's drain."""
import argparse
import pathlib

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
RPM = (86, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
BOUNDARY = (235, 4)
GRID = 0.005
LABEL = {MET1: (68, 5), MET3: (70, 5), MET4: (71, 5)}

# Md
FINGERS = 16
FINGER_W = 5.0
GATE_L = 0.15
GATE_PITCH = 0.48
END_DIFF = 0.31

# Cm in the left columns, Cd in six columns by three rows of slots to their right; the first
# slot of Cd's columns holds Md and Rd
CAP_UNITS = 17
CM_COLUMNS = 6
CAP_SIDE = 30.0
SLOT = 31.2
COLUMNS = 6
ROWS = 3


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cuts(cell, layer, x0, y0, x1, y1, size, pitch):
    """Fill a box with square cuts on a pitch, centred in it."""
    nx = int((x1 - x0 - size) / pitch + 1e-6) + 1
    ny = int((y1 - y0 - size) / pitch + 1e-6) + 1
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = round(left + i * pitch, 3)
            y = round(bottom + j * pitch, 3)
            rect(cell, layer, x, y, x + size, y + size)


def via_stack(cell, x0, y0, x1, y1, top):
    """Metal 1 up to `top` (2, 3 or 4) over one box, each via layer as an array."""
    layers = [MET1, MET2, MET3, MET4]
    vias = [(VIA1, 0.15, 0.32, 0.09), (VIA2, 0.2, 0.4, 0.1), (VIA3, 0.2, 0.4, 0.1)]
    for level in range(top - 1):
        rect(cell, layers[level + 1], x0, y0, x1, y1)
        via, size, pitch, margin = vias[level]
        cuts(cell, via, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, pitch)


def header(cell, x, y):
    """Md: one row of 16 gates on a shared diffusion, its n-well and the taps beside it.

    Returns the drain bus (VDDM) and the VDD bus as boxes."""
    width = 2 * END_DIFF + (FINGERS - 1) * GATE_PITCH + GATE_L
    rect(cell, DIFF, x, y, x + width, y + FINGER_W)
    rect(cell, PSDM, x - 0.125, y - 0.125, x + width + 0.125, y + FINGER_W + 0.125)

    # gates, joined by a poly bar below the diffusion
    for i in range(FINGERS):
        gx = x + END_DIFF + i * GATE_PITCH
        rect(cell, POLY, gx, y - 0.4, gx + GATE_L, y + FINGER_W + 0.13)
        rect(cell, LICON, gx - 0.01, y - 0.65, gx + 0.16, y - 0.48)
    rect(cell, POLY, x + 0.2, y - 0.73, x + width - 0.2, y - 0.4)
    rect(cell, NPC, x + 0.1, y - 0.83, x + width - 0.1, y - 0.3)
    rect(cell, LI, x - 1.2, y - 0.73, x + width - 0.2, y - 0.4)

    # source (even) and drain (odd) strips
    for j in range(FINGERS + 1):
        cx = x + END_DIFF - 0.165 + j * GATE_PITCH
        cuts(cell, LICON, cx - 0.085, y + 0.205, cx + 0.085, y + FINGER_W - 0.205, 0.17, 0.34)
        rect(cell, LI, cx - 0.085, y + 0.125, cx + 0.085, y + FINGER_W - 0.125)
        cuts(cell, MCON, cx - 0.085, y + 0.2, cx + 0.085, y + FINGER_W - 0.2, 0.17, 0.36)
        if j % 2 == 0:
            rect(cell, MET1, cx - 0.115, y + 0.12, cx + 0.115, y + FINGER_W + 0.5)
        else:
            rect(cell, MET1, cx - 0.115, y - 1.15, cx + 0.115, y + FINGER_W - 0.17)

    # n-well tap under the VDD bus
    rect(cell, TAP, x, y + 5.6, x + width, y + 6.01)
    rect(cell, NSDM, x - 0.125, y + 5.475, x + width + 0.125, y + 6.135)
    cuts(cell, LICON, x + 0.12, y + 5.72, x + width - 0.12, y + 5.89, 0.17, 0.34)
    rect(cell, LI, x + 0.04, y + 5.64, x + width - 0.04, y + 5.97)
    cuts(cell, MCON, x + 0.2, y + 5.72, x + width - 0.2, y + 5.89, 0.17, 0.36)
    rect(cell, NWELL, x - 0.18, y - 0.18, x + width + 0.18, y + 6.19)
    # VDD bus, out to the block's left edge
    vdd_bus = (0.5, y + 5.45, x + width, y + 6.15)
    rect(cell, MET1, *vdd_bus)

    # drain bus
    vddm_bus = (x, y - 1.6, x + width + 3.0, y - 1.1)
    rect(cell, MET1, *vddm_bus)

    # substrate tap, which the gates reach through the li bar
    tap = (x - 1.4, y - 2.6, x + width + 0.25, y - 2.19)
    rect(cell, TAP, *tap)
    rect(cell, PSDM, tap[0] - 0.125, tap[1] - 0.125, tap[2] + 0.125, tap[3] + 0.125)
    cuts(cell, LICON, tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.34)
    rect(cell, LI, tap[0] + 0.04, tap[1] + 0.04, tap[2] - 0.04, tap[3] - 0.04)
    rect(cell, LI, x - 1.2, tap[1] + 0.04, x - 0.85, y - 0.4)
    cuts(cell, MCON, tap[0] + 0.12, tap[1] + 0.12, tap[2] - 0.12, tap[3] - 0.12, 0.17, 0.36)
    rect(cell, MET1, tap[0], tap[1] - 0.1, tap[2], tap[3] + 0.1)
    via_stack(cell, tap[0], tap[1] - 0.1, tap[2], tap[3] + 0.1, 3)
    return vddm_bus, vdd_bus


def resistor(cell, x, y):
    """Rd: a 5.73 um res_high_po with its current along x, centred on (x, y).

    Returns its near (VDDM) and far (VDDL) metal 1 pads."""
    half_w = 5.73 / 2
    rect(cell, POLY, x - 2.38, y - half_w, x + 2.38, y + half_w)
    rect(cell, POLYRES, x - 0.3, y - half_w, x + 0.3, y + half_w)
    rect(cell, RPM, x - 2.58, y - 3.065, x + 2.58, y + 3.065)
    rect(cell, PSDM, x - 2.49, y - 2.975, x + 2.49, y + 2.975)
    rect(cell, NPC, x - 2.475, y - 2.96, x + 2.475, y + 2.96)
    pads = []
    for side in (-1, 1):
        inner, outer = sorted((x + side * 0.3, x + side * 2.3))
        for k in range(8):
            cy = y - 2.485 + k * 0.71
            rect(cell, LICON, inner, cy - 0.095, outer, cy + 0.095)
        li_in, li_out = sorted((x + side * 0.22, x + side * 2.38))
        rect(cell, LI, li_in, y - half_w, li_out, y + half_w)
        cuts(cell, MCON, li_in + 0.1, y - half_w + 0.1, li_out - 0.1, y + half_w - 0.1, 0.17, 0.36)
        m1_in, m1_out = sorted((x + side * 0.275, x + side * 2.32))
        pads.append((m1_in, y - 2.845, m1_out, y + 2.845))
        rect(cell, MET1, *pads[-1])
    return pads


def draw():
    library = gdstk.Library("rsb_rail")
    cell = library.new_cell("rsb_rail")
    width, height = (CM_COLUMNS + COLUMNS) * SLOT, ROWS * SLOT
    left = CM_COLUMNS * SLOT
    rect(cell, BOUNDARY, 0, 0, width, height)

    # Md and Rd in the first slot of Cd's columns: VDDM rises from Rd's near pad to the Cm
    # sheet, VDDL from its far pad to the Cd sheet
    vddm_bus, vdd_bus = header(cell, left + 5.0, 14.0)
    rd_x = vddm_bus[2] + 1.5
    near_pad, far_pad = resistor(cell, rd_x, (vddm_bus[1] + vddm_bus[3]) / 2)
    via_stack(cell, *near_pad, 4)
    via_stack(cell, *far_pad, 4)

    # MIM units: top plate (capm) up to its metal 4 sheet, bottom plate in the metal 3 sheet
    cd_slots = [(CM_COLUMNS + i, j) for j in range(ROWS) for i in range(COLUMNS) if (i, j) != (0, 0)]
    cm_slots = [(i, j) for j in range(ROWS) for i in range(CM_COLUMNS)]
    assert len(cd_slots) == CAP_UNITS
    for i, j in cd_slots + cm_slots:
        x0, y0 = i * SLOT + 0.6, j * SLOT + 0.6
        rect(cell, CAPM, x0, y0, x0 + CAP_SIDE, y0 + CAP_SIDE)
        cuts(cell, VIA3, x0 + 0.5, y0 + 0.5, x0 + CAP_SIDE - 0.5, y0 + CAP_SIDE - 0.5, 0.2, 1.0)

    # VSS sheet (metal 3) around the two risers
    keep_out = (near_pad[0] - 1.0, near_pad[1] - 1.0, far_pad[2] + 1.0, far_pad[3] + 1.0)
    edge = (0.1, 0.1, width - 0.1, height - 0.1)
    rect(cell, MET3, edge[0], edge[1], keep_out[0], edge[3])
    rect(cell, MET3, keep_out[2], edge[1], edge[2], edge[3])
    rect(cell, MET3, keep_out[0], edge[1], keep_out[2], keep_out[1])
    rect(cell, MET3, keep_out[0], keep_out[3], keep_out[2], edge[3])

    # metal 4: the VDDM sheet over Cm and the near half of Md's slot, the VDDL sheet over the rest
    rect(cell, MET4, 0.3, 0.3, left, height - 0.3)
    rect(cell, MET4, 0.3, 0.3, near_pad[2], SLOT)
    rect(cell, MET4, left + 0.45, SLOT + 0.45, width - 0.3, height - 0.3)
    rect(cell, MET4, far_pad[0], 0.3, width - 0.3, SLOT + 0.45)

    # ports
    labels = [("VDD", MET1, (vdd_bus[0] + 0.3, (vdd_bus[1] + vdd_bus[3]) / 2)),
              ("VSS", MET3, (left + SLOT + 0.3, SLOT / 2)),
              ("VDDL", MET4, (left + SLOT / 2, SLOT + 0.6))]
    for text, layer, origin in labels:
        cell.add(gdstk.Label(text, origin, layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    return library


def png(library, path):
    """Plot the drawn layers without their cuts: the whole block and the slot with Md and Rd."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    layers = [("met3 (VSS sheet)", MET3, "#4a7fd0"), ("capm (Cm, Cd)", CAPM, "#d08a2a"),
              ("met4 (VDDM and VDDL sheets)", MET4, "#7a5fb0"), ("nwell", NWELL, "#9c9c3a"),
              ("diff and tap", DIFF, "#3aa050"), ("tap", TAP, "#3aa050"),
              ("poly", POLY, "#c03030"), ("rpm (Rd)", RPM, "#e070c0"), ("li", LI, "#708090"),
              ("met1", MET1, "#3050a0")]
    cell = library.top_level()[0]
    figure, (whole, slot) = plt.subplots(1, 2, figsize=(9.0, 3.6), dpi=100,
                                         gridspec_kw={"width_ratios": [2.2, 1]})
    for axes, lower in ((whole, MET3), (slot, NWELL)):
        shown = False
        for name, layer, colour in layers:
            shown = shown or layer == lower
            if not shown:
                continue
            for polygon in cell.get_polygons(layer=layer[0], datatype=layer[1]):
                axes.add_patch(plt.Polygon(polygon.points, facecolor=colour, edgecolor="none",
                                           alpha=0.3 if layer == MET4 else 0.6))
        for label in cell.labels:
            axes.annotate(label.text, label.origin, fontsize=8)
        axes.set_aspect("equal")
        axes.set_xlabel("um")
    (x0, y0), (x1, y1) = cell.bounding_box()
    whole.set_xlim(x0, x1)
    whole.set_ylim(y0, y1)
    whole.set_title(f"rsb_rail: Cm ({CM_COLUMNS * ROWS} MIM units, left), Cd ({CAP_UNITS} units) and the slot of Md and Rd", fontsize=9)
    slot.set_xlim(CM_COLUMNS * SLOT + 2, CM_COLUMNS * SLOT + 22)
    slot.set_ylim(8, 22)
    slot.set_title("Md (left) and Rd (right), below the sheets", fontsize=9)
    handles = [Patch(color=colour, label=name) for name, layer, colour in layers if layer != TAP]
    figure.legend(handles=handles, loc="lower center", ncol=5, fontsize=7, frameon=False)
    figure.suptitle("layout as drawn by layout/rsb_rail.py --png", fontsize=9)
    figure.tight_layout(rect=(0, 0.12, 1, 0.95))
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "rsb_rail.gds"))
    parser.add_argument("--png", help="also plot the layout to this file")
    args = parser.parse_args()
    library = draw()
    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    if args.png:
        png(library, args.png)


if __name__ == "__main__":
    main()
