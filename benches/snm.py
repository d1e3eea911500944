#!/usr/bin/env python3
"""Read static noise margin of the bit cell from its butterfly.

Reads butterfly.txt, the two open-loop voltage transfer curves (VTCs) of the cell's halves that
the butterfly include writes with ngspice's wrdata (wr_vecnames set), from $SIGNOFF_DIR, or from
the path given as the first argument. Its first line names the vectors; the columns used are
v-sweep (the input of both halves), v(bf_q) (half 0's output, Q), v(bf_qb) (half 1's output,
QB) and v(bf_vdd) (the supply of the sweep). Lines starting with '#' or '*' are skipped.

The butterfly plots curve A = (x = in, y = out0) and curve B mirrored = (x = out1, y = in),
with out0 = v(bf_q) and out1 = v(bf_qb). The read SNM is the side of the largest square that
fits inside each lobe of the butterfly; the smaller lobe sets it. Method (Seevinck, List and
Lohstroh, IEEE JSSC 1987): rotate both curves by 45 degrees, u = (x - y)/sqrt(2),
v = (x + y)/sqrt(2); for monotonic VTCs each curve is then a function v(u), and the largest
square in a lobe has its diagonal along v, so its side is the largest |vA(u) - vB(u)| within
the lobe divided by sqrt(2).

The curves of a bistable cell cross three times: two stable points and the metastable one
between them. Where the read curves' gain is below 1 at the middle (seen at sf, -40 C), they
cross five times: a third, weak stable point in the middle between two small lobes. Each stored
state's margin is then still its own outer lobe, between the first two (last two) crossings.

Prints snm_mv (the smaller lobe), snm_lobe0_mv (the lobe of the state out0 = Q high),
snm_lobe1_mv (out1 = QB high), all in mV, snm_vdd (the supply of the sweep, V) and
snm_crossings (3 or 5). Exits non-zero with a message on a missing, empty or garbled file, NaN,
or curves that cross fewer than three times or an even number of times (no bistable butterfly).
"""
import math
import os
import sys


class SnmError(Exception):
    """The butterfly can't give a noise margin."""


COLUMNS = ("v-sweep", "v(bf_q)", "v(bf_qb)", "v(bf_vdd)")


def read_butterfly(path):
    """Return (vin, out0, out1, vdd) from a wrdata file with a line of vector names."""
    if not os.path.isfile(path):
        raise SnmError(f"no butterfly file: {path}")
    names = None
    rows = []
    with open(path) as f:
        for n, line in enumerate(f, 1):
            s = line.strip()
            if not s or s[0] in "#*":
                continue
            parts = s.split()
            if names is None:
                names = [p.lower() for p in parts]
                missing = [c for c in COLUMNS if c not in names]
                if missing:
                    raise SnmError(f"{path}:{n}: the first line must name the vectors "
                                   f"{' '.join(COLUMNS)}; missing {' '.join(missing)}")
                continue
            if len(parts) != len(names):
                raise SnmError(f"{path}:{n}: {len(parts)} columns, the header names "
                               f"{len(names)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError:
                raise SnmError(f"{path}:{n}: not numbers: {s[:60]!r}")
            if any(math.isnan(v) or math.isinf(v) for v in vals):
                raise SnmError(f"{path}:{n}: NaN or infinite value")
            # wrdata without wr_singlescale repeats the sweep before each vector: all equal
            sweeps = [vals[k] for k, nm in enumerate(names) if nm == "v-sweep"]
            if max(sweeps) - min(sweeps) > 1e-9 * max(1.0, abs(sweeps[0])):
                raise SnmError(f"{path}:{n}: the sweep columns differ")
            rows.append([vals[names.index(c)] for c in COLUMNS])
    if names is None:
        raise SnmError(f"{path}: empty file")
    if len(rows) < 10:
        raise SnmError(f"{path}: {len(rows)} data rows; a butterfly needs at least 10")
    vin = [r[0] for r in rows]
    if any(b <= a for a, b in zip(vin, vin[1:])):
        raise SnmError(f"{path}: the input sweep is not strictly rising")
    vdd = rows[0][3]
    if vdd <= 0 or any(abs(r[3] - vdd) > 1e-6 for r in rows):
        raise SnmError(f"{path}: the supply column v(bf_vdd) is not one positive value")
    if abs(vin[0]) > 0.01 * vdd or abs(vin[-1] - vdd) > 0.01 * vdd:
        raise SnmError(f"{path}: the sweep runs {vin[0]:.4f} to {vin[-1]:.4f} V, "
                       f"not 0 to the supply {vdd:.4f} V")
    return vin, [r[1] for r in rows], [r[2] for r in rows], vdd


def _interp(us, vs, u):
    """Linear interpolation of v at u on a rising grid us (u inside the grid)."""
    lo, hi = 0, len(us) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if us[mid] <= u:
            lo = mid
        else:
            hi = mid
    du = us[hi] - us[lo]
    t = 0.0 if du == 0 else (u - us[lo]) / du
    return vs[lo] + t * (vs[hi] - vs[lo])


def _monotone_rotated(points, name):
    """Rotate (x, y) points by 45 degrees; return (u, v) sorted by rising u, strictly rising."""
    r2 = math.sqrt(2.0)
    uv = sorted(((x - y) / r2, (x + y) / r2) for x, y in points)
    us, vs = [], []
    for u, v in uv:
        if us and u <= us[-1]:
            continue  # a flat step in u (x - y constant): keep the first point
        us.append(u)
        vs.append(v)
    if len(us) < 10:
        raise SnmError(f"curve {name} has too few distinct points after rotation")
    return us, vs


def butterfly_snm(vin, out0, out1):
    """Return (snm, lobe0, lobe1, crossings), margins in volts, for the two VTCs on the shared
    input sweep."""
    vdd = vin[-1] - vin[0]
    if vdd <= 0:
        raise SnmError("empty input sweep")
    for name, out in (("out0", out0), ("out1", out1)):
        if max(out) - min(out) < 0.5 * vdd:
            raise SnmError(f"{name} swings {max(out) - min(out):.3f} V over a "
                           f"{vdd:.3f} V sweep: not an inverter")
        if out[0] < out[-1]:
            raise SnmError(f"{name} rises with its input: not an inverter")
    # curve A: (in, out0); curve B mirrored: (out1, in). Each is extended by a tenth of the
    # sweep at both ends with its end value held, so that a stable point that lies just past
    # the sweep (an output a little above the rail) is still found as a crossing.
    ext = 0.1 * vdd
    pts_a = ([(vin[0] - ext, out0[0])] + list(zip(vin, out0)) + [(vin[-1] + ext, out0[-1])])
    pts_b = ([(out1[0], vin[0] - ext)] + list(zip(out1, vin)) + [(out1[-1], vin[-1] + ext)])
    ua, va = _monotone_rotated(pts_a, "out0")
    ub, vb = _monotone_rotated(pts_b, "out1 (mirrored)")
    lo, hi = max(ua[0], ub[0]), min(ua[-1], ub[-1])
    if hi <= lo:
        raise SnmError("the two curves share no range after rotation")
    grid = sorted(set([u for u in ua + ub if lo <= u <= hi] + [lo, hi]))
    # refine the grid so that a lobe's peak between sample points is not missed
    n_min = 2000
    if len(grid) < n_min:
        step = (hi - lo) / n_min
        grid = sorted(set(grid + [lo + k * step for k in range(n_min + 1)]))
    d = [_interp(ua, va, u) - _interp(ub, vb, u) for u in grid]
    tol = 1e-6 * vdd
    # crossings: sign changes of d along u (values within tol of zero carry no sign)
    cross = []
    sign = 0
    for k, dk in enumerate(d):
        s = 0 if abs(dk) <= tol else (1 if dk > 0 else -1)
        if s != 0:
            if sign != 0 and s != sign:
                cross.append(k)
            sign = s
    if len(cross) < 3 or len(cross) % 2 == 0:
        raise SnmError(f"the curves cross {len(cross)} time(s), not 3 (or 5): no bistable "
                       f"butterfly")
    # The two stored states' lobes lie between the first two and the last two crossings (the
    # ends beyond them are the extensions' regions, outside the butterfly). Lower u is x < y:
    # the lobe of the state out0 (Q) high, out1 (QB) low. Five crossings: the read curves'
    # gain is below 1 where they meet in the middle, so a third, weak stable point sits there
    # between two small lobes; each stored state's margin is still its own outer lobe.
    lobe0 = max(abs(v) for v in d[cross[0]:cross[1]]) / math.sqrt(2.0)
    lobe1 = max(abs(v) for v in d[cross[-2]:cross[-1]]) / math.sqrt(2.0)
    return min(lobe0, lobe1), lobe0, lobe1, len(cross)


def main(argv):
    if len(argv) > 1:
        path = argv[1]
    else:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            print("snm.py: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(run_dir, "butterfly.txt")
    try:
        vin, out0, out1, vdd = read_butterfly(path)
        snm, lobe0, lobe1, n_cross = butterfly_snm(vin, out0, out1)
    except SnmError as e:
        print(f"snm.py: {e}", file=sys.stderr)
        return 1
    print(f"snm_vdd = {vdd:.4f}")
    print(f"snm_crossings = {n_cross}")
    print(f"snm_lobe0_mv = {lobe0 * 1e3:.2f}")
    print(f"snm_lobe1_mv = {lobe1 * 1e3:.2f}")
    print(f"snm_mv = {snm * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
