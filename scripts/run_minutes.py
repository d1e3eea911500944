#!/usr/bin/env python3
"""Minutes of every simulation of a signoff run, summed by bench, from its run folders' file times.

Usage: run_minutes.py OUT   (OUT: signoff's output folder, for example build/signoff/cowslip)

Each run folder holds the command file that signoff writes before it starts the run (run.log.cmd
or command.log.cmd); the run ends at the newest file below that folder. Each ngspice runs on one
thread, and CI runs no more simulations at once than the machine has cores, so these minutes are
the runs' CPU minutes within a few per cent (less what Python and Icarus add around them).
"""

import sys
from pathlib import Path

STARTS = ("run.log.cmd", "command.log.cmd")


class MinutesError(Exception):
    pass


def run_folders(out):
    out = Path(out)
    if not out.is_dir():
        raise MinutesError(f"{out}: no such folder")
    folders = sorted({path.parent for name in STARTS for path in out.rglob(name)})
    if not folders:
        raise MinutesError(f"{out}: holds no run folder (no {' or '.join(STARTS)})")
    return folders


def label(out, folder):
    """The bench of a run folder: the part after 'spec', with what stands before it (a fault's
    copy). A run of another check is named by its folder."""
    parts = folder.relative_to(out).parts
    if "spec" not in parts or parts.index("spec") + 1 >= len(parts):
        return "/".join(parts) or "."
    k = parts.index("spec")
    bench = parts[k + 1]
    return bench if k == 0 else f"{bench} ({'/'.join(parts[:k])})"


def minutes(folder):
    start = min((folder / name).stat().st_mtime for name in STARTS if (folder / name).exists())
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return (end - start) / 60


def table(out):
    """{label: (runs, minutes, longest)} over every run folder of out."""
    out = Path(out)
    rows = {}
    for folder in run_folders(out):
        name = label(out, folder)
        runs, total, longest = rows.get(name, (0, 0.0, 0.0))
        spent = minutes(folder)
        rows[name] = (runs + 1, total + spent, max(longest, spent))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: run_minutes.py OUT", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except (MinutesError, OSError) as error:
        print(f"run_minutes: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | minutes | longest run |")
    print("|---|---|---|---|")
    for name, (runs, total, longest) in sorted(rows.items(), key=lambda item: -item[1][1]):
        print(f"| {name} | {runs} | {total:.1f} | {longest:.1f} |")
    print(f"| all | {sum(r[0] for r in rows.values())} | {sum(r[1] for r in rows.values()):.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
