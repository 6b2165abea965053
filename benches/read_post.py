#!/usr/bin/env python3
"""Figures of the read bench (jiaport_crit), from SIGNOFF_DIR/read.txt and benches/gen/read.expect.

For every read: the access time (CLK 50% to the last of DOUT15/DOUT14 valid, each timed bit
settling at its rail, a bit that holds its value never crossing mid-rail), and, where the read has
the other cells of the column opposite, the signed split of columns 15 and 14 at the port's SAE.
Also the peak of every unaddressed wordline of the reading port within 6 ns of its edge (R5).
Prints a line per case, then t_access_ns (worst), split_mv (least) and wl_unaddressed_peak_mv.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402

BL = {"a": ("bla", "blan"), "b": ("blb", "blbn")}


def figures(waves, lines, vdd):
    t = m.wave(waves, "time")
    access, split, wlpk = {}, {}, {}
    for line in lines:
        f = line.split()
        if f[0] != "read":
            continue
        p, te, row, b15, b14, do_split = f[1], float(f[2]), int(f[3]), int(f[4]), int(f[5]), int(f[6])
        case = f"{p}@{te * 1e9:.1f}ns_row{row}"
        access[case] = m.access_ns(waves, f"v(clk{p})", [f"v(dout{p}15)", f"v(dout{p}14)"],
                                   [b15, b14], vdd, te - 0.5e-9, te + 9e-9)
        if do_split:
            bl, bln = BL[p]
            for col, bit in ((15, b15), (14, b14)):
                split[f"{case}_col{col}"] = m.split_mv(
                    waves, f"v(xdut.{bl}{col})", f"v(xdut.{bln}{col})", f"v(xdut.sae{p})",
                    bit, vdd, te, te + 9e-9)
        win = (t >= te) & (t <= te + 6e-9)
        peaks = [np.max(m.wave(waves, f"v(xdut.wl{p}{r})")[win]) for r in range(16) if r != row]
        wlpk[case] = 1e3 * max(peaks)
    return access, split, wlpk


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = [x for x in f if x.strip() and not x.startswith("#")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "read.txt"))
    access, split, wlpk = figures(waves, lines, vdd)
    for k, v in access.items():
        print(f"case {k}: access {v:.3f} ns, unaddressed wordline peak {wlpk[k]:.1f} mV")
    for k, v in split.items():
        print(f"case {k}: split {v:.1f} mV")
    ta, ka = m.worst(access, "max")
    sp, ks = m.worst(split, "min")
    wp, kw = m.worst(wlpk, "max")
    print(f"worst access at {ka}; least split at {ks}; highest unaddressed wordline at {kw}")
    print(f"t_access_ns = {ta:.4f}")
    print(f"split_mv = {sp:.2f}")
    print(f"wl_unaddressed_peak_mv = {wp:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"read_post: {e}")
