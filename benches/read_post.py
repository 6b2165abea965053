#!/usr/bin/env python3
"""Figures of the read bench (jiaport_crit), from SIGNOFF_DIR/read.txt and benches/gen/read.expect.

For every read: the access time (CLK 50% to the last of DOUT15/DOUT14 valid, each timed bit
settling at its rail, a bit that holds its value never crossing mid-rail), and, where the read has
the other cells of the column opposite, the signed split of columns 15 and 14 at the port's SAE.
Also the peak of every unaddressed wordline of the reading port within 6 ns of its edge (R5).
For every access (reads, and the other port's writes): |BL - BLN| of columns 15 and 14 when it
starts (a read's wordline rise; a write's PRE fall, since its driver acts first), after the port's
previous read or write. For every read: SAE to the slowest
rising sense output, the margins of LE's rise and fall over the last sense output's settling,
the least level of the higher input while SAE is high, and that level less the steered floor
(from the floor probes of benches/read.sp).
Prints a line per case, then t_access_ns (worst), split_mv (least), wl_unaddressed_peak_mv,
eq_after_read_mv, eq_after_write_mv, eq_mv (the larger), sae_to_out_ns, le_margin_ns,
capture_margin_ns, sense_high_min_v, wl_fall_after_sae_ns (the addressed wordline's 50% fall
after SAE's 50% rise, the latest of the reads), window_margin_mv and tail_charge_fc (one
amplifier's tail charge while SAE is high, from the first floor probe's ground current).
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
    eq = {"read": {}, "write": {}}
    sense, lem, cap, high, kill, window, charge = {}, {}, {}, {}, {}, {}, {}
    last = {}
    for line in lines:
        f = line.split()
        if f[0] not in ("read", "aggr"):
            continue
        p, te, row = f[1], float(f[2]), int(f[3])
        bl, bln = BL[p]
        case = f"{p}@{te * 1e9:.1f}ns_row{row}"
        if p in last:
            ref, edge = ((f"v(xdut.wl{p}{row})", "rise") if f[0] == "read"
                         else (f"v(xdut.pre{p})", "fall"))
            for col in (15, 14):
                eq[last[p]][f"{case}_col{col}"] = m.equalization_mv(
                    waves, f"v(xdut.{bl}{col})", f"v(xdut.{bln}{col})", ref, vdd, te, te + 9e-9,
                    edge)
        last[p] = "read" if f[0] == "read" else "write"
        if f[0] != "read":
            continue
        b15, b14, do_split = int(f[4]), int(f[5]), int(f[6])
        access[case] = m.access_ns(waves, f"v(clk{p})", [f"v(dout{p}15)", f"v(dout{p}14)"],
                                   [b15, b14], vdd, te - 0.5e-9, te + 9e-9)
        so, ml, mc = m.sense_timing(waves, f"v(xdut.sae{p})", f"v(xdut.le{p})",
                                    [f"v(xdut.sout{p}15)", f"v(xdut.sout{p}14)"], [b15, b14],
                                    vdd, te, te + 9e-9)
        if so is not None:
            sense[case] = so
        lem[case], cap[case] = ml, mc
        t_sae, t_sae_off = m.sae_window(waves, f"v(xdut.sae{p})", vdd, te, te + 9e-9)
        charge[case] = 1e15 * (t_sae_off - t_sae) * m.average(t, m.wave(waves, f"i(vfss{p})"),
                                                              t_sae, t_sae_off)
        t_wl = m.crossing(t, m.wave(waves, f"v(xdut.wl{p}{row})"), vdd / 2, "rise", te, t_sae)
        kill[case] = 1e9 * (m.crossing(t, m.wave(waves, f"v(xdut.wl{p}{row})"), vdd / 2, "fall",
                                        t_wl, te + 9e-9) - t_sae)
        for col, bit in ((15, b15), (14, b14)):
            high[f"{case}_col{col}"] = m.high_input_min_v(
                waves, f"v(xdut.{bl}{col})", f"v(xdut.{bln}{col})", bit, f"v(xdut.sae{p})", vdd,
                te, te + 9e-9)
            window[f"{case}_col{col}"] = m.window_margin_mv(
                waves, f"v(xdut.{bl}{col})", f"v(xdut.{bln}{col})", bit, f"v(xdut.sae{p})",
                (f"v(xf1{p}.t)", f"v(xf2{p}.t)"), m.FLOOR_PROBE_LEVELS, m.VDSAT_TAIL, vdd,
                te, te + 9e-9)
            if do_split:
                split[f"{case}_col{col}"] = m.split_mv(
                    waves, f"v(xdut.{bl}{col})", f"v(xdut.{bln}{col})", f"v(xdut.sae{p})",
                    bit, vdd, te, te + 9e-9)
        win = (t >= te) & (t <= te + 6e-9)
        peaks = [np.max(m.wave(waves, f"v(xdut.wl{p}{r})")[win]) for r in range(16) if r != row]
        wlpk[case] = 1e3 * max(peaks)
    return access, split, wlpk, eq, sense, lem, cap, high, kill, window, charge


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = [x for x in f if x.strip() and not x.startswith("#")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "read.txt"))
    access, split, wlpk, eq, sense, lem, cap, high, kill, window, charge = figures(waves, lines, vdd)
    for k, v in access.items():
        so = f"{sense[k]:.3f} ns" if k in sense else "none rising"
        print(f"case {k}: access {v:.3f} ns, unaddressed wordline peak {wlpk[k]:.1f} mV, "
              f"SAE to out {so}, LE margins {lem[k]:.3f} / {cap[k]:.3f} ns, "
              f"tail charge {charge[k]:.1f} fC")
    for k, v in split.items():
        print(f"case {k}: split {v:.1f} mV")
    for k, v in window.items():
        print(f"case {k}: higher input {high[k]:.3f} V, {v:.1f} mV above the steered floor")
    for kind in ("read", "write"):
        for k, v in eq[kind].items():
            print(f"case {k}: lines {v:.1f} mV apart at the wordline's rise, after a {kind}")
    ta, ka = m.worst(access, "max")
    sp, ks = m.worst(split, "min")
    wp, kw = m.worst(wlpk, "max")
    er, ker = m.worst(eq["read"], "max")
    ew, kew = m.worst(eq["write"], "max")
    so, kso = m.worst(sense, "max")
    ml, kml = m.worst(lem, "min")
    mc, kmc = m.worst(cap, "min")
    hi, khi = m.worst(high, "min")
    wk, kwk = m.worst(kill, "max")
    wm, kwm = m.worst(window, "min")
    qc, kqc = m.worst(charge, "max")
    print(f"worst access at {ka}; least split at {ks}; highest unaddressed wordline at {kw}")
    print(f"lines furthest apart at {ker} (after a read) and {kew} (after a write); slowest sense "
          f"output at {kso}; least LE margins at {kml} and {kmc}; lowest higher input at {khi}; "
          f"latest wordline fall at {kwk}; least window at {kwm}; most tail charge at {kqc}")
    print(f"t_access_ns = {ta:.4f}")
    print(f"split_mv = {sp:.2f}")
    print(f"wl_unaddressed_peak_mv = {wp:.1f}")
    print(f"eq_after_read_mv = {er:.2f}")
    print(f"eq_after_write_mv = {ew:.2f}")
    print(f"eq_mv = {max(er, ew):.2f}")
    print(f"sae_to_out_ns = {so:.4f}")
    print(f"le_margin_ns = {ml:.4f}")
    print(f"capture_margin_ns = {mc:.4f}")
    print(f"sense_high_min_v = {hi:.4f}")
    print(f"wl_fall_after_sae_ns = {wk:.4f}")
    print(f"window_margin_mv = {wm:.2f}")
    print(f"tail_charge_fc = {qc:.2f}")

if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"read_post: {e}")
