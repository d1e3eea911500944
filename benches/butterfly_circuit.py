#!/usr/bin/env python3
"""Writes the bit cell's butterfly as a circuit of its own, for a whole-macro deck to source.

Usage: butterfly_circuit.py RUN_DECK OUT

RUN_DECK is the deck as signoff wrote it in the run folder (run.sp). Its lines up to
`.include cells.spice` are signoff's header for the run's corner (models, temperature, vdd);
OUT gets them, the same cells and benches/inc/butterfly.inc, so the sweep sees the corner's
devices and none of the macro.
"""

import sys
from pathlib import Path

CELLS = ".include cells.spice"
BUTTERFLY = Path(__file__).resolve().parent / "inc" / "butterfly.inc"


class CircuitError(Exception):
    pass


def header(deck_text):
    """The lines between the title and the cells' include."""
    lines = deck_text.splitlines()
    for k, line in enumerate(lines):
        if line.strip().lower() == CELLS:
            if k < 2:
                raise CircuitError("the deck has no header before its cells")
            return lines[1:k]
    raise CircuitError(f"the deck has no line '{CELLS}'")


def circuit(deck_text, butterfly_text):
    body = [line for line in butterfly_text.splitlines() if line.strip().lower() != ".end"]
    if not any(line.lower().startswith("xbf0 ") for line in body):
        raise CircuitError("the butterfly include has no half cell xbf0")
    return "\n".join(["* butterfly of the bit cell, at the run's corner"] + header(deck_text)
                     + [CELLS] + body + [".end"]) + "\n"


def main(argv):
    if len(argv) != 3:
        raise CircuitError("usage: butterfly_circuit.py RUN_DECK OUT")
    deck, out = Path(argv[1]), Path(argv[2])
    if not deck.is_file():
        raise CircuitError(f"{deck}: no such deck")
    out.write_text(circuit(deck.read_text(), BUTTERFLY.read_text()))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (CircuitError, OSError) as error:
        sys.exit(f"butterfly_circuit.py: {error}")
