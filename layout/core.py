"""Draw Cowslip's drawn core (rsb_rail, replica_col, sae_drv) into build/layout/BLOCK.gds."""
import argparse
import importlib
import pathlib
import sys

BLOCKS = ["rsb_rail", "replica_col", "sae_drv"]
ROOT = pathlib.Path(__file__).resolve().parent.parent


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("blocks", nargs="*", default=BLOCKS, help="blocks to draw (default: all)")
    parser.add_argument("--out", default=str(ROOT / "build" / "layout"))
    args = parser.parse_args(argv)

    sys.path.insert(0, str(ROOT / "layout"))
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for block in args.blocks:
        if block not in BLOCKS:
            parser.error(f"unknown block {block!r}; the drawn blocks are {', '.join(BLOCKS)}")
        library = importlib.import_module(block).draw()
        path = out / f"{block}.gds"
        library.write_gds(str(path))
        print(f"core: {block} -> {path}")


if __name__ == "__main__":
    main()
