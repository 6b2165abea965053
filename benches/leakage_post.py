#!/usr/bin/env python3
"""Figure of the leakage bench, from SIGNOFF_DIR/leakage.txt and the cells' states in IC_FILE.

Usage: leakage_post.py IC_FILE

Prints i_array_ua, the VDDAR current averaged over the last 10 ns, once three things hold: the
sampled cells still hold the data that IC_FILE sets, the current over the window's second half is
within 1% (or 1 pA) of its first half, and no saved bitline moves by more than 1 mV in the window.
Also prints i_vdd_ua, the VDD current of the row decoders and the dummy bitlines' holds.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402

WINDOW = (10e-9, 20e-9)
DRIFT_FRACTION = 0.01
DRIFT_FLOOR_A = 1e-12
BITLINE_DRIFT_V = 1e-3
BITLINES = ("v(bla0)", "v(blan0)", "v(blb15)", "v(blbn15)", "v(dbla)", "v(dblb)")


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "leakage.txt"))
    t = m.wave(waves, "time")
    t0, t1 = WINDOW
    tm = (t0 + t1) / 2

    # check the sampled cells
    bits = m.stored_bits(argv[1])
    count = m.check_cells(waves, bits, vdd, t1, "initial states")
    print(f"cells checked: {count}, each holds its bit")

    # check that the current and the bitlines are flat
    current = -m.wave(waves, "i(vddar)")
    first = m.average(t, current, t0, tm)
    second = m.average(t, current, tm, t1)
    drift = second - first
    print(f"i_array_first_half_ua = {first * 1e6:.6g}")
    print(f"i_array_second_half_ua = {second * 1e6:.6g}")
    if abs(drift) > max(DRIFT_FRACTION * abs(first), DRIFT_FLOOR_A):
        raise m.MeasureError(f"VDDAR current drifts {drift * 1e6:.3g} uA in the window: not settled")
    moved, ends = m.line_drift_v(waves, BITLINES, t0, t1)
    for name, level in ends.items():
        print(f"{name}: {level:.4f} V")
    print(f"bitline_drift_mv = {moved * 1e3:.4g}")
    if moved > BITLINE_DRIFT_V:
        raise m.MeasureError(f"a bitline moves {moved * 1e3:.3g} mV in the window: not at its idle level")

    i_vdd = -m.average(t, m.wave(waves, "i(vdd)"), t0, t1)
    print(f"i_vdd_ua = {i_vdd * 1e6:.6g}")
    print(f"i_array_ua = {m.average(t, current, t0, t1) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"leakage_post: {e}")
