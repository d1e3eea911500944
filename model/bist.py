#!/usr/bin/env python3
"""Icarus runs of the March controller and the macro model: bist, reset, and record (a pin schedule)."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# A hang guard only: each bench finishes in under a second.
VVP_GUARD_S = 600

BENCHES = {
    "bist": {
        "top": "tb_bist",
        "sources": ["rtl/march_bist.sv", "model/cowslip.sv", "rtl/tb_bist.sv"],
        "figures": ["failures", "march16_pass"],
        "closing": r"^tb_bist: (\d+) checks, (\d+) failed$",
    },
    "reset": {
        "top": "tb_reset",
        "sources": ["rtl/march_bist.sv", "rtl/tb_reset.sv"],
        "figures": ["unknown_outputs"],
        "closing": r"^tb_reset: (\d+) samples of \d+ output bits, (\d+) bits unknown$",
    },
}


class BenchError(RuntimeError):
    pass


# ---- Output parsing ------------------------------------------------------------------------

def parse_figures(text):
    """{name: float} from 'name = number' lines; a value that is not a number is an error."""
    figures = {}
    for line in text.splitlines():
        m = re.match(r"^([A-Za-z_][A-Za-z0-9_]*) = ?(.*)$", line)
        if not m:
            continue
        name, value = m.group(1), m.group(2).strip()
        try:
            figures[name] = float(value)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {value!r}") from None
    return figures


def read_bench(text, bench):
    """The bench's figures from its output, once its closing line is there."""
    spec = BENCHES[bench]
    closing = re.findall(spec["closing"], text, flags=re.M)
    if not closing:
        raise BenchError(f"{spec['top']} has no closing line: the simulation did not finish")
    figures = parse_figures(text)
    out = {}
    for name in spec["figures"]:
        if name not in figures:
            raise BenchError(f"figure {name} is missing from {spec['top']}'s output")
        value = figures[name]
        if value != int(value) or value < 0:
            raise BenchError(f"figure {name} is not a count: {value}")
        out[name] = int(value)
    # The closing line's own count must agree with the figure it repeats.
    repeated = int(closing[-1][1])
    first = spec["figures"][0]
    if repeated != out[first]:
        raise BenchError(f"{spec['top']}: closing line says {repeated}, {first} = {out[first]}")
    return out


# ---- Build and run -----------------------------------------------------------------------------

def work_dir():
    """$SIGNOFF_DIR when signoff runs the bench, else build/bist."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_sv(sources, top, vvp, root=ROOT):
    cmd = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(vvp)] + [str(root / s) for s in sources]
    try:
        r = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog is not on PATH") from None
    if r.returncode != 0 or not Path(vvp).is_file():
        raise BenchError(f"iverilog failed for {top}:\n{r.stdout}{r.stderr}")
    return r.stdout + r.stderr


def run_vvp(vvp, plusargs=(), cwd=None):
    cmd = ["vvp", "-n", str(vvp)] + list(plusargs)
    try:
        r = subprocess.run(cmd, capture_output=True, text=True, cwd=cwd, timeout=VVP_GUARD_S)
    except FileNotFoundError:
        raise BenchError("vvp is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{Path(vvp).name} did not finish within {VVP_GUARD_S} s") from None
    out = r.stdout + r.stderr
    if r.returncode != 0:
        raise BenchError(f"{Path(vvp).name} exited with {r.returncode}:\n{out}")
    return out


def run_bench(bench, folder, plusargs=(), root=ROOT):
    spec = BENCHES[bench]
    folder = Path(folder).resolve()
    vvp = folder / f"{spec['top']}.vvp"
    compile_sv(spec["sources"], spec["top"], vvp, root)
    out = run_vvp(vvp, plusargs, cwd=folder)
    (Path(folder) / f"{spec['top']}.log").write_text(out)
    return read_bench(out, bench), out


# ---- The model on a pin schedule ----------------------------------------------------------------

def stimulus(schedule, name="schedule"):
    """An Icarus bench that drives the model's pins as benches/gen_stim.py drives the macro's:
    CLK rises at (k + 0.5) * period from clock_from on, and cycle k's pins are launched
    `launch` after rise k - 1 (cycle 0's from time 0). A read's expected Q (key q) is checked
    just before the next rise."""
    period = float(schedule["period"]) * 1e9
    launch = float(schedule["launch"]) * 1e9
    clock_from = int(schedule.get("clock_from", 0))
    cycles = schedule["cycles"]
    ln = int(schedule.get("ln", 0))
    if not cycles:
        raise BenchError("the schedule has no cycles")

    def rise(k):
        return (k + 0.5) * period

    actions = []
    for k, c in enumerate(cycles):
        pins = (f"EN = 1'b{int(c['en'])}; WE = 1'b{int(c['we'])}; LN = 1'b{int(c.get('ln', ln))}; "
                f"A = 4'd{int(c['a'])}; D = 16'h{int(c['d']):04x};")
        actions.append((0.0 if k == 0 else rise(k - 1) + launch, 1, pins))
        if k >= clock_from:
            actions.append((rise(k), 0, "CLK = 1'b1;"))
            actions.append((rise(k) + period / 2, 0, "CLK = 1'b0;"))
        if "q" in c:
            t = rise(k) + period - 0.01
            actions.append((t, 2, f"check_q({k}, 16'h{int(c['q']):04x});"))
    end = rise(len(cycles)) + period
    actions.sort(key=lambda a: (a[0], a[1]))

    lines = ["`timescale 1ns/1ps",
             f"// Generated by model/bist.py from {name}; rebuilt on every run.",
             "module stim_model;",
             "  logic CLK = 1'b0, EN, WE, LN;",
             "  logic [3:0] A;",
             "  logic [15:0] D;",
             "  wire [15:0] Q;",
             "  int q_errors = 0, q_checks = 0;",
             "  cowslip dut (.CLK(CLK), .EN(EN), .WE(WE), .LN(LN), .A(A), .D(D), .Q(Q));",
             '  always @(Q) $display("q_pin %0.3f %h", $realtime, Q);',
             "  task automatic check_q(input int k, input logic [15:0] want);",
             "    q_checks++;",
             "    if (Q !== want) begin",
             "      q_errors++;",
             '      $display("cycle %0d: Q = %h, expected %h", k, Q, want);',
             "    end",
             "  endtask",
             "  initial begin"]
    now = 0.0
    for t, _, stmt in actions:
        if t > now + 1e-9:
            lines.append(f"    #{t - now:.4f};")
            now = t
        lines.append(f"    {stmt}")
    lines += [f"    #{end - now:.4f};",
              '    $display("q_checks = %0d", q_checks);',
              '    $display("q_errors = %0d", q_errors);',
              '    $display("violations = %0d", dut.violations);',
              '    $display("stim_model: done");',
              "    $finish;",
              "  end",
              "endmodule"]
    return "\n".join(lines) + "\n"


def model_record(schedule, folder, delays=None, corner=None, preset=True, root=ROOT):
    """Run the model on a pin schedule (a stim_*.json path or its dict) and return the path of
    its event record. preset starts the model as the whole-macro benches start (benches/inc/
    preset.inc: cells, latches and registers at 0). Wrong Q or a timing violation of the model
    is an error."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = "schedule"
    if not isinstance(schedule, dict):
        path = Path(schedule)
        name = path.name
        try:
            schedule = json.loads(path.read_text())
        except (OSError, ValueError) as e:
            raise BenchError(f"cannot read the schedule {path}: {e}") from None
    try:
        text = stimulus(schedule, name)
    except (KeyError, TypeError, ValueError) as e:
        raise BenchError(f"the schedule {name} is not a gen_stim schedule: {e!r}") from None
    bench = folder / "stim_model.sv"
    bench.write_text(text)
    vvp = folder / "stim_model.vvp"
    compile_sv([root / "model" / "cowslip.sv", bench], "stim_model", vvp, root)

    record = folder / "events.txt"
    if record.exists():
        record.unlink()
    plusargs = [f"+record={record}", f"+corner={corner or os.environ.get('SIGNOFF_CORNER', 'tt')}"]
    if preset:
        plusargs.append("+preset")
    if delays:
        if not Path(delays).is_file():
            raise BenchError(f"no delay table {delays}")
        plusargs.append(f"+delays={Path(delays).resolve()}")
    out = run_vvp(vvp, plusargs, cwd=folder)
    (folder / "stim_model.log").write_text(out)
    if "stim_model: done" not in out:
        raise BenchError(f"the model's run on {name} did not finish:\n{out}")
    figures = parse_figures(out)
    for key in ("q_checks", "q_errors", "violations"):
        if key not in figures:
            raise BenchError(f"{key} is missing from the model's run on {name}")
    if figures["q_errors"] or figures["violations"]:
        raise BenchError(f"the model's run on {name}: {int(figures['q_errors'])} wrong Q, "
                         f"{int(figures['violations'])} violations:\n{out}")
    if not record.is_file() or not record.read_text().startswith("# cowslip events v1\n"):
        raise BenchError(f"the model wrote no event record for {name}")
    return record


# ---- Command line ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["bist", "reset", "record"],
                        help="bist: failures, march16_pass; reset: unknown_outputs; record: the event record")
    parser.add_argument("schedule", nargs="?", help="record: a schedule of benches/gen_stim.py (stim_*.json)")
    parser.add_argument("--delays", help="a delay table for the model")
    parser.add_argument("--record", help="bist: write the fast run's event record here")
    args = parser.parse_args(argv)

    folder = work_dir()
    try:
        if args.bench == "record":
            if not args.schedule:
                raise BenchError("record needs a schedule")
            print(f"record: {model_record(args.schedule, folder, args.delays)}")
            return 0
        plusargs = []
        if args.delays:
            plusargs.append(f"+delays={Path(args.delays).resolve()}")
        if args.record:
            plusargs.append(f"+record={Path(args.record).resolve()}")
        figures, out = run_bench(args.bench, folder, plusargs)
    except BenchError as e:
        print(f"bist.py {args.bench}: {e}", file=sys.stderr)
        return 1
    for line in out.splitlines():
        if line.startswith("FAIL") or line.startswith("unknown:"):
            print(line)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
