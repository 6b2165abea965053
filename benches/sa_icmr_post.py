#!/usr/bin/env python3
"""Window figures of the sa_icmr bench, from SIGNOFF_DIR/window.txt.

For each read of the cycling (SAE's rises after 10 ns): the higher input's least level while SAE
is high, and that level less the steered floor from the two floor probes (scripts/measure.py,
window_margin_mv). Prints a line per read, then high_min_v, floor_steered_v and
window_margin_mv, the least. A read whose output does not stand at its bit (within 10% of the
rail) when REL falls, where the macro's latch captures, fails the bench: the first read starts
from the lines' idle level.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402

# the reads of benches/sa_icmr.sp: cycle start (s) and the bit that cell 0 then holds
READS = ((10e-9, 1), (30e-9, 0), (50e-9, 1), (60e-9, 1))


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "window.txt"))
    margins, highs = {}, {}
    for start, bit in READS:
        case = f"read of {bit} at {start * 1e9:.0f} ns"
        t = m.wave(waves, "time")
        t_on, _ = m.sae_window(waves, "v(sae)", vdd, start, start + 10e-9)
        t_cap = m.crossing(t, m.wave(waves, "v(rel)"), vdd / 2, "fall", t_on, start + 10e-9)
        right, _ = m.sense_read(waves, "v(out)", bit, vdd, t_on, t_cap)
        if not right:
            raise m.MeasureError(f"the {case} does not stand at {bit} when REL falls")
        highs[case] = m.high_input_min_v(waves, "v(bla)", "v(blan)", bit, "v(sae)", vdd,
                                         start, start + 10e-9)
        margins[case] = m.window_margin_mv(waves, "v(bla)", "v(blan)", bit, "v(sae)",
                                           ("v(xf1.t)", "v(xf2.t)"), m.FLOOR_PROBE_LEVELS,
                                           m.VDSAT_TAIL, vdd, start, start + 10e-9)
        print(f"{case}: higher input {highs[case]:.3f} V, {margins[case]:.1f} mV above the floor")
    worst, case = m.worst(margins, "min")
    print(f"least window at the {case}")
    print(f"high_min_v = {highs[case]:.4f}")
    print(f"floor_steered_v = {highs[case] - worst / 1e3:.4f}")
    print(f"window_margin_mv = {worst:.2f}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        sys.exit(f"sa_icmr_post: {e}")
