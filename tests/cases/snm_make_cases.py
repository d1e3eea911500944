"""Writes the analytic test inputs of benches/snm.py beside this file (python3 snm_make_cases.py).

The snm_sim_*.txt files are not written here: they are ngspice output of benches/butterfly.sp.
"""
import math, os
OUT = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
N = 360  # 5 mV steps: every kink below lies on the grid

def pwl_inv(t, w, vdd=VDD):
    def f(x):
        if x <= t - w / 2: return vdd
        if x >= t + w / 2: return 0.0
        return vdd * (t + w / 2 - x) / w
    return f

def write(name, f0, f1, vdd=VDD, n=N, head="", extra=None):
    path = os.path.join(OUT, name)
    with open(path, "w") as fh:
        fh.write(head)
        fh.write(" v-sweep          v(bf_q)          v(bf_qb)         v(bf_vdd)\n")
        for k in range(n + 1):
            x = vdd * k / n
            fh.write(f" {x:.10e} {f0(x):.10e} {f1(x):.10e} {vdd:.10e}\n")

# ideal step-like inverters, both switching at vdd/2 over 20 mV: SNM = (vdd - w)/2 = 0.89 V
write("snm_step_ideal.txt", pwl_inv(0.9, 0.02), pwl_inv(0.9, 0.02),
      head="# two step-like inverters switching at 0.9 V over 20 mV; SNM = (1.8 - 0.02)/2 = 0.890 V\n")
# unequal lobes: half 0 switches at 0.6 V, half 1 at 0.9 V; lobe0 = 0.59, lobe1 = 0.89
write("snm_pwl_unequal.txt", pwl_inv(0.6, 0.02), pwl_inv(0.9, 0.02),
      head="# half 0 switches at 0.6 V, half 1 at 0.9 V (20 mV wide): lobe0 = 0.59 V, lobe1 = 0.89 V\n")
write("snm_pwl_unequal_swapped.txt", pwl_inv(0.9, 0.02), pwl_inv(0.6, 0.02),
      head="# half 0 switches at 0.9 V, half 1 at 0.6 V (20 mV wide): lobe0 = 0.89 V, lobe1 = 0.59 V\n")

# monostable: half 1 read-disturbed so far that its low output (0.8 V) sits above half 0's
# switching point (0.7 V): the curves cross once
def disturbed(t, w, vlow, vdd=VDD):
    g = pwl_inv(t, w, vdd)
    return lambda x: vlow + (vdd - vlow) * g(x) / vdd
write("snm_monostable.txt", pwl_inv(0.7, 0.02), disturbed(0.3, 0.02, 0.8),
      head="# half 1's low level (0.8 V) lies above half 0's switching point (0.7 V): one crossing\n")

# read-mode tristable: steep drop to 1.1 V at 0.5 V, then a gentle slope (-0.526) through the
# middle point (0.9, 0.9), steep drop to 0.05 V at 1.30 V: five crossings
pts = [(0.0, 1.8), (0.5, 1.8), (0.52, 1.1), (1.28, 0.7), (1.30, 0.05), (1.8, 0.0)]
def pwl(points):
    def f(x):
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 <= x <= x1:
                return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
        return points[-1][1]
    return f
write("snm_tristable.txt", pwl(pts), pwl(pts),
      head="# gain below 1 where the curves meet in the middle: five crossings; the outer lobes hold\n")

# smooth read-disturbed curves, unequal halves (tanh): answer from an independent square search
def smooth(t, k, vlow, vdd=VDD):
    return lambda x: vlow + (vdd - vlow) * 0.5 * (1 - math.tanh(k * (x - t)))
write("snm_smooth.txt", smooth(0.80, 12.0, 0.15), smooth(0.70, 9.0, 0.22),
      head="# smooth read-disturbed halves, unequal: half 0 at 0.80 V (k = 12/V, low 0.15 V), "
           "half 1 at 0.70 V (k = 9/V, low 0.22 V)\n")

# garbled and broken inputs
with open(os.path.join(OUT, "snm_garbled.txt"), "w") as fh:
    fh.write(" v-sweep          v(bf_q)          v(bf_qb)         v(bf_vdd)\n")
    for k in range(20):
        fh.write(f" {0.09*k:.6e} {1.8:.6e} {1.8:.6e} 1.8\n")
    fh.write(" 1.8e+00 1.2e-0x ??? 1.8\n")
with open(os.path.join(OUT, "snm_nan.txt"), "w") as fh:
    fh.write(" v-sweep          v(bf_q)          v(bf_qb)         v(bf_vdd)\n")
    for k in range(361):
        x = 1.8 * k / 360
        y = "nan" if k == 200 else f"{pwl_inv(0.9, 0.02)(x):.6e}"
        fh.write(f" {x:.6e} {y} {pwl_inv(0.9, 0.02)(x):.6e} 1.8\n")
open(os.path.join(OUT, "snm_empty.txt"), "w").close()
with open(os.path.join(OUT, "snm_no_header.txt"), "w") as fh:
    for k in range(361):
        x = 1.8 * k / 360
        f = pwl_inv(0.9, 0.02)
        fh.write(f" {x:.6e} {f(x):.6e} {f(x):.6e} 1.8\n")
