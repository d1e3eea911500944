"""Cowslip's crossing pairs and the boundary's port list, shared by scripts/gen_netlists.py and
benches/gen_stim.py."""

COLS, ABITS = 16, 4


def island(net):
    """The island-side name of an input pair's wire: CK_T -> CKL_T, A0T -> A0LT."""
    return net[:-2] + "L_" + net[-1] if "_" in net else net[:-1] + "L" + net[-1]


def input_pairs():
    return [("CK_T", "CK_C"), ("WE_T", "WE_C"), ("LN_T", "LN_C")] + \
           [(f"A{b}T", f"A{b}C") for b in range(ABITS)] + [(f"D{c}T", f"D{c}C") for c in range(COLS)]


def boundary_ports():
    cross = [n for pair in input_pairs() for n in pair] + [f"Q{c}{s}" for c in range(COLS) for s in "TC"]
    inner = [island(n) for pair in input_pairs() for n in pair] + [f"QW{c}" for c in range(COLS)]
    return cross + inner + ["LN", "LNB", "VDDL", "VSS"]
