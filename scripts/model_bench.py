#!/usr/bin/env python3
"""The model's benches: block runs at the corner, the model on the read bench's sequence in
Icarus, and (agreement) the transistors' read of that sequence.

  model_bench.py access       prints t_access_ns, the model's worst read access
  model_bench.py agreement    prints access_error_pct, t_access_model_ns and t_access_ns (the
                              transistors' read bench on the same netlists)

Both run in $SIGNOFF_DIR as signoff command benches. Each read of benches/gen/read.expect is timed
as the read bench times the transistors: CLK's edge to the last change of DOUT15 and DOUT14 for a
read that toggles both; every read's word must come back. The worst is the longest over both
ports. Any failed step exits non-zero.
"""
import argparse
import os
import re
import subprocess
import sys

import measure as m
import model_params

ROOT = model_params.ROOT
EXPECT = os.path.join(ROOT, "benches", "gen", "read.expect")
SEQ = os.path.join(ROOT, "benches", "gen", "read.seq")
READ_DECK = os.path.join(ROOT, "benches", "read.sp")
READ_POST = os.path.join(ROOT, "benches", "read_post.py")
KIT_VERILOG = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                           "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
SOURCES = [os.path.join(ROOT, "benches", "model_tb.sv"),
           os.path.join(ROOT, "rtl", "jiaport_model.sv"),
           os.path.join(ROOT, "rtl", "jiaport_ctrl.sv"),
           os.path.join(KIT_VERILOG, "primitives.v"),
           os.path.join(KIT_VERILOG, "sky130_fd_sc_hd.v")]


class BenchError(Exception):
    pass


def run_model(params, seq, outdir):
    """Compile and run the model's testbench; returns the DOUT log's path."""
    for path in SOURCES + [params, seq]:
        if not os.path.exists(path):
            raise BenchError(f"missing {path}")
    log = os.path.join(outdir, "model_tb.log")
    vvp = os.path.join(outdir, "model_tb.vvp")
    for f in (log, vvp):
        if os.path.exists(f):
            os.remove(f)
    cmd = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", vvp,
           f'-Pmodel_tb.PARAM_FILE="{os.path.abspath(params)}"',
           f'-Pmodel_tb.SEQ="{os.path.abspath(seq)}"',
           f'-Pmodel_tb.LOG="{os.path.abspath(log)}"'] + SOURCES
    r = subprocess.run(cmd, capture_output=True, text=True)
    errors = [x for x in r.stderr.splitlines() if "error" in x.lower()]
    if r.returncode != 0 or errors:
        raise BenchError("iverilog failed:\n" + r.stderr)
    r = subprocess.run(["vvp", "-n", vvp], capture_output=True, text=True, cwd=outdir)
    if r.returncode != 0 or "FATAL" in r.stdout or not os.path.exists(log):
        raise BenchError("the model's run failed:\n" + r.stdout + r.stderr)
    return log


def parse_log(path):
    """{port: [(time_ns, word or None for X/Z)]} from the testbench's DOUT log."""
    out = {"a": [], "b": []}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w:
                continue
            if len(w) != 4 or w[0] != "dout" or w[1] not in out:
                raise BenchError(f"{path}: unparsed line: {line.strip()}")
            word = None if re.search(r"[xzXZ]", w[3]) else int(w[3], 16)
            out[w[1]].append((float(w[2]), word))
    return out


def read_cases(path):
    """Reads of a bench's expect file: (port, edge_ns, row, bit15, bit14, timed)."""
    cases = []
    with open(path) as f:
        for line in f:
            w = line.split()
            if w and w[0] == "read":
                cases.append((w[1], float(w[2]) * 1e9, int(w[3]), int(w[4]), int(w[5]),
                              w[7] == "1"))
    if not cases:
        raise BenchError(f"{path} holds no read")
    return cases


def bit(word, i):
    return None if word is None else (word >> i) & 1


def access_of(changes, edge_ns, until_ns, bit15, bit14):
    """The read's access (ns) from the port's DOUT changes: the edge to the last change of bit 15
    or 14 in (edge, until], after which both hold the expected bits. BenchError if the word at
    `until` is wrong or unknown, or if neither bit changed."""
    before = [w for t, w in changes if t <= edge_ns]
    word = before[-1] if before else None
    last = None
    for t, w in changes:
        if edge_ns < t <= until_ns:
            if bit(w, 15) != bit(word, 15) or bit(w, 14) != bit(word, 14):
                last = t
            word = w
    if bit(word, 15) != bit15 or bit(word, 14) != bit14:
        raise BenchError(f"read at {edge_ns:.2f} ns: DOUT15, DOUT14 = {bit(word, 15)}, "
                         f"{bit(word, 14)}, expected {bit15}, {bit14}")
    if last is None:
        raise BenchError(f"read at {edge_ns:.2f} ns: DOUT15 and DOUT14 did not change")
    return last - edge_ns


def worst(accesses):
    """The longest of {case: access_ns} (measure.worst: ties go to the first listed)."""
    try:
        t, case = m.worst(accesses, "max")
    except m.MeasureError as e:
        raise BenchError(f"timed reads: {e}")
    return case, t


def model_access(log, expect):
    changes = parse_log(log)
    cases = read_cases(expect)
    accesses = {}
    for i, (port, edge, row, b15, b14, timed) in enumerate(cases):
        # within the cycle, as the read bench's window (a reset may clear DOUT after it)
        later = [c[1] for c in cases[i + 1:] if c[0] == port]
        until = min(later[0], edge + 10.0) if later else edge + 10.0
        if timed:
            accesses[f"{port}@{edge:.1f}ns_row{row}"] = access_of(changes[port], edge, until,
                                                                 b15, b14)
        else:
            # the word must still come back
            word = [w for t, w in changes[port] if t <= until]
            if not word or bit(word[-1], 15) != b15 or bit(word[-1], 14) != b14:
                raise BenchError(f"read {port} at {edge:.2f} ns returned a wrong word")
    for case, a in accesses.items():
        print(f"model: {case}: access {a:.3f} ns")
    return worst(accesses)


def transistor_read(outdir):
    """The read bench on the same netlists, and its t_access_ns."""
    d = os.path.join(outdir, "read")
    model_params.run_deck(READ_DECK, d, "read.txt")
    env = dict(os.environ, SIGNOFF_DIR=d)
    r = subprocess.run([sys.executable, READ_POST, os.path.relpath(EXPECT, ROOT)], cwd=ROOT,
                       env=env, capture_output=True, text=True)
    with open(os.path.join(d, "post.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    found = re.findall(r"^t_access_ns = ([0-9.eE+-]+)$", r.stdout, re.M)
    if r.returncode != 0 or len(found) != 1:
        raise BenchError("the transistors' read gave no access time:\n" + r.stdout + r.stderr)
    return float(found[0])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("mode", choices=("access", "agreement"))
    ap.add_argument("--params", help="a parameter file (no block runs)")
    a = ap.parse_args(argv)
    outdir = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    try:
        params = a.params
        if not params:
            model_params.main([outdir])
            params = os.path.join(outdir, "jiaport_model.params")
        print("model: the read bench's sequence in Icarus", flush=True)
        case, t_model = model_access(run_model(params, SEQ, outdir), EXPECT)
        print(f"model: worst access {t_model:.3f} ns at {case}")
        if a.mode == "access":
            print(f"t_access_ns = {t_model:.4f}")
            return 0
        t_tr = transistor_read(outdir)
        print(f"t_access_model_ns = {t_model:.4f}")
        print(f"t_access_ns = {t_tr:.4f}")
        print(f"access_error_pct = {100.0 * abs(t_model - t_tr) / t_tr:.3f}")
    except BenchError as e:
        print(f"model: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
