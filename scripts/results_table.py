#!/usr/bin/env python3
"""Writes the README's table of results from a signoff run's spec/values.csv and the rows of
signoff/cowslip.toml (with its included limits): for each row, its limit, the figure at tt, the
worst figure over the corners it ran at and where, and the netlist (schematic or extracted).

Usage: results_table.py VALUES.csv RUN_NAME > table.md"""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows():
    config = tomllib.loads((ROOT / "signoff/cowslip.toml").read_text())
    limits = tomllib.loads((ROOT / config["include"]).read_text())
    return limits.get("spec", []) + config.get("spec", [])


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    values = {}
    with open(argv[1], newline="") as stream:
        for record in csv.DictReader(stream):
            values.setdefault(record["row"], []).append(record)
    print("| row | figure | limit | at tt | worst (where) | netlist | run |")
    print("|---|---|---|---|---|---|---|")
    for row in rows():
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", ">="), ("max", "<=")) if key in row)
        unit = row.get("unit", "")
        found = values.get(row["name"], [])
        numbers = [(float(r["value"]), r["where"], r["netlist"]) for r in found if r["value"] not in ("", "nan")]
        at_tt = [v for v, where, _ in numbers if where.split()[0] == "tt"]
        if row.get("statistic") == "sigma" and numbers:
            mean = sum(v for v, _, _ in numbers) / len(numbers)
            sigma = (sum((v - mean) ** 2 for v, _, _ in numbers) / (len(numbers) - 1)) ** 0.5 if len(numbers) > 1 else 0.0
            print(f"| {row['name']} | {row['figure']} (sigma) | {limit} {unit} | {sigma:.4g} over {len(numbers)} samples | "
                  f"{sigma:.4g} (tt) | {numbers[0][2]} | {argv[2]} |")
            continue
        if numbers:
            pick = max if "max" in row else min
            worst = pick(numbers, key=lambda item: item[0])
            worst_text = f"{worst[0]:.4g} ({worst[1]})"
            netlist = worst[2]
        else:
            worst_text, netlist = "not measured", "-"
        tt_text = f"{at_tt[0]:.4g}" if len(at_tt) == 1 else (f"{min(at_tt):.4g} to {max(at_tt):.4g} ({len(at_tt)} samples)" if at_tt else "-")
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {row['figure']} | {limit} {unit} | {tt_text} | {worst_text} | {netlist} | {argv[2]} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
