#!/usr/bin/env python3
"""Figures of the standby bench, from SIGNOFF_DIR/standby.txt, the window and reads in EXPECT and
the cells' states in NODESET_FILE.

Usage: standby_post.py EXPECT NODESET_FILE

Prints i_standby_ua (VDD and VDDAR), i_standby_vdd_ua and i_standby_vddar_ua, each averaged over
the window, once these hold: RST_N stands high and both clocks low through the window; the sampled
cells hold the data that NODESET_FILE gives them; each supply current over the window's second
half is within 1% (or 1 pA) of its first half; no saved bitline moves by more than 1 mV.
Then, for the reads after the window: idle_read_bit_errors, every DOUT bit that is wrong or not
within 10% of its rail 9.5 ns after its read's edge, and idle_read_access_ns, the slowest
access over the reads (scripts/measure.py, access_ns), which is printed only if every bit is
right, so that its row then has no figure and fails.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402
from func_post import count_errors  # noqa: E402

DRIFT_FRACTION = 0.01
DRIFT_FLOOR_A = 1e-12
BITLINE_DRIFT_V = 1e-3
BITLINES = ("v(xdut.bla0)", "v(xdut.blan0)", "v(xdut.blb15)", "v(xdut.blbn15)", "v(xdut.rbla)",
            "v(xdut.rblan)", "v(xdut.dbla)", "v(xdut.dblb)")
SUPPLIES = (("vdd", "i(vdd)"), ("vddar", "i(vddar)"))
SAMPLE_AFTER = 9.5e-9


def window(path):
    """(t_from, t_to) of the `window` line of the expect file."""
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.startswith("window")]
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e}") from e
    if len(rows) != 1 or len(rows[0]) != 3:
        raise m.MeasureError(f"{path} holds no single window line")
    try:
        t0, t1 = float(rows[0][1]), float(rows[0][2])
    except ValueError as e:
        raise m.MeasureError(f"{path}: unparsed window: {e}") from e
    if not 0 <= t0 < t1:
        raise m.MeasureError(f"{path}: empty window {t0} to {t1}")
    return t0, t1


def reads(path):
    """[(port, edge_s, row, bits)] of the expect file's `read` lines; at least one."""
    out = []
    try:
        with open(path) as f:
            rows = [line.split() for line in f if line.startswith("read")]
    except OSError as e:
        raise m.MeasureError(f"cannot read {path}: {e}") from e
    for row in rows:
        if len(row) != 20 or row[1] not in ("a", "b"):
            raise m.MeasureError(f"{path}: unparsed read line: {' '.join(row)}")
        try:
            bits = [int(b) for b in row[4:]]
            out.append((row[1], float(row[2]), int(row[3]), bits))
        except ValueError as e:
            raise m.MeasureError(f"{path}: unparsed read line: {e}") from e
        if set(bits) - {0, 1}:
            raise m.MeasureError(f"{path}: a read's bit is neither 0 nor 1")
    if not out:
        raise m.MeasureError(f"{path} lists no read")
    return out


def read_figures(waves, cases, vdd):
    """(bit errors, slowest access in ns or None) of the reads after the idle stretch."""
    errors, access = 0, {}
    for port, edge, row, bits in cases:
        line = f"{port} {edge + SAMPLE_AFTER:.6e} " + " ".join(map(str, bits))
        wrong, _ = count_errors(waves, [line], vdd)
        errors += wrong
        case = f"port {port} reading row {row} at {edge * 1e9:.1f} ns"
        if wrong:
            print(f"{case}: {wrong} bit errors")
            continue
        douts = [f"v(dout{port}{i})" for i in range(16)]
        access[case] = m.access_ns(waves, f"v(clk{port})", douts, bits, vdd, edge - 1e-9,
                                   edge + SAMPLE_AFTER)
        print(f"{case}: right, access {access[case]:.3f} ns")
    if errors:
        return errors, None
    slowest, case = m.worst(access, "max")
    print(f"slowest read: {case}")
    return errors, slowest


def figures(waves, t0, t1, bits, vdd):
    """{name: value} of the standby figures, after the checks."""
    t = m.wave(waves, "time")
    tm = (t0 + t1) / 2
    inside = (t >= t0) & (t <= t1)
    if t[0] > t0 or t[-1] < t1:
        raise m.MeasureError(f"the run ends before the window {t0:.4g} to {t1:.4g} s")

    # check the controls: reset released, clocks stopped
    if np.any(m.wave(waves, "v(rst_n)")[inside] < 0.9 * vdd):
        raise m.MeasureError("RST_N is not high through the window")
    for clk in ("v(clka)", "v(clkb)"):
        if np.any(m.wave(waves, clk)[inside] > 0.1 * vdd):
            raise m.MeasureError(f"{clk} is not stopped low through the window")

    # check the sampled cells
    count = m.check_cells(waves, bits, vdd, t1, "operating-point guesses")
    print(f"cells checked: {count}, each holds its bit")

    # check that each supply current and the bitlines are flat
    out = {}
    for name, probe in SUPPLIES:
        current = -m.wave(waves, probe)
        first = m.average(t, current, t0, tm)
        second = m.average(t, current, tm, t1)
        print(f"i_{name}_first_half_ua = {first * 1e6:.6g}")
        print(f"i_{name}_second_half_ua = {second * 1e6:.6g}")
        if abs(second - first) > max(DRIFT_FRACTION * abs(first), DRIFT_FLOOR_A):
            raise m.MeasureError(f"{name} current drifts {(second - first) * 1e6:.3g} uA in the "
                                 "window: not settled")
        out[name] = m.average(t, current, t0, t1)
    moved, ends = m.line_drift_v(waves, BITLINES, t0, t1)
    for name, level in ends.items():
        print(f"{name}: {level:.4f} V")
    print(f"bitline_drift_mv = {moved * 1e3:.4g}")
    if moved > BITLINE_DRIFT_V:
        raise m.MeasureError(f"a bitline moves {moved * 1e3:.3g} mV in the window: not at its idle level")
    for vbn in ("v(xdut.vbna)", "v(xdut.vbnb)"):
        print(f"{vbn}: {m.value_at(t, m.wave(waves, vbn), t1):.4f} V")
    return {"i_standby_ua": (out["vdd"] + out["vddar"]) * 1e6, "i_standby_vdd_ua": out["vdd"] * 1e6,
            "i_standby_vddar_ua": out["vddar"] * 1e6}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    vdd = float(os.environ["SIGNOFF_VDD"])
    t0, t1 = window(argv[1])
    cases = reads(argv[1])
    if min(edge for _, edge, _, _ in cases) - 1e-9 < t1:
        raise m.MeasureError("a read starts inside the standby window")
    bits = m.stored_bits(argv[2])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "standby.txt"))
    for name, value in figures(waves, t0, t1, bits, vdd).items():
        print(f"{name} = {value:.6g}")
    errors, slowest = read_figures(waves, cases, vdd)
    print(f"idle_read_bit_errors = {errors}")
    if slowest is None:
        print(f"no idle_read_access_ns: {errors} bits read wrong")
    else:
        print(f"idle_read_access_ns = {slowest:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"standby_post: {e}")
