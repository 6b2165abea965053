#!/usr/bin/env python3
"""Read timing of the macro at each corner, for the benches that stand in for it.

Reads the read bench's waveforms (SIGNOFF_DIR of `signoff sim signoff/jiaport.toml read --corner
C --out FOLDER`, one folder a corner) and prints the .param lines that benches/sense_margin.sp,
benches/sa_icmr.sp and benches/col_periph_float.sp take per corner:

    python3 scripts/read_timing.py RUN_NAME tt=FOLDER ss=FOLDER ff=FOLDER sf=FOLDER fs=FOLDER

sense_margin: port A's read of row 15 at 40 ns (both ports reading it). Edge times are 10 to 90%
(the wordline's is twice its 10 to 50% time, since a killed wordline may fall before it is fully
up); spacings are between 50% points; v_start is the lines' lowest level at PRE's fall in port
A's reads at 50 and 60 ns. sa_icmr: the largest split at SAE, SAE high time and REL high time (SAE's
rise to REL's fall) over every read. col_periph_float: the same three figures of the read with the
slowest rising sense output, and the PRE low time of that port's write one cycle before it.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VDD = {"tt": 1.8, "ss": 1.62, "ff": 1.98, "sf": 1.62, "fs": 1.62}
EXPECT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "gen",
                      "read.expect")


def edge(t, v, vdd, direction, t_from, t_to, lo=0.1, hi=0.9):
    """10 to 90% time of the first edge in the window, s."""
    a = m.crossing(t, v, (lo if direction == "rise" else hi) * vdd, direction, t_from, t_to)
    b = m.crossing(t, v, (hi if direction == "rise" else lo) * vdd, direction, a, t_to)
    return b - a


def reads():
    with open(EXPECT) as f:
        rows = [x.split() for x in f if x.strip() and not x.startswith("#")]
    return rows


def corner_figures(folder, vdd):
    waves = m.load_wrdata(os.path.join(folder, "read.txt"))
    t = m.wave(waves, "time")
    w = lambda name: m.wave(waves, name)  # noqa: E731
    half = vdd / 2

    # port A's read of row 15 at 40 ns
    te = 40e-9
    t_sae, t_sae_off = m.sae_window(waves, "v(xdut.saea)", vdd, te, te + 9e-9)
    _, t_rel_off = m.sae_window(waves, "v(xdut.rela)", vdd, te, te + 9e-9)
    t_pre = m.crossing(t, w("v(xdut.prea)"), half, "fall", te, t_sae)
    t_pren = m.crossing(t, w("v(xdut.prena)"), half, "rise", te, t_sae)
    t_wl = m.crossing(t, w("v(xdut.wla15)"), half, "rise", t_pre, t_sae + 1e-9)
    t_wl_off = m.crossing(t, w("v(xdut.wla15)"), half, "fall", t_wl, te + 9e-9)
    t_pre_on = m.crossing(t, w("v(xdut.prea)"), half, "rise", t_sae_off, te + 9e-9)
    t_pren_off = m.crossing(t, w("v(xdut.prena)"), half, "fall", t_sae_off, te + 9e-9)
    wl_10 = m.crossing(t, w("v(xdut.wla15)"), 0.1 * vdd, "rise", t_pre, t_wl)
    sm = {
        "wl_rise": 2 * (t_wl - wl_10),
        "wl_fall": edge(t, w("v(xdut.wla15)"), vdd, "fall", t_wl, te + 9e-9),
        "sae_rise": edge(t, w("v(xdut.saea)"), vdd, "rise", te, te + 9e-9),
        "sae_fall": edge(t, w("v(xdut.saea)"), vdd, "fall", t_sae, te + 9e-9),
        "pre_fall": edge(t, w("v(xdut.prea)"), vdd, "fall", te, te + 9e-9),
        "pre_rise": edge(t, w("v(xdut.prea)"), vdd, "rise", t_sae_off, te + 9e-9),
        "pren_rise": edge(t, w("v(xdut.prena)"), vdd, "rise", te, te + 9e-9),
        "pren_fall": edge(t, w("v(xdut.prena)"), vdd, "fall", t_sae_off, te + 9e-9),
        "rel_fall": edge(t, w("v(xdut.rela)"), vdd, "fall", t_sae, te + 9e-9),
        "pre_to_wl": t_wl - t_pre,
        "pre_to_pren": t_pren - t_pre,
        "pren_to_pre": t_pren_off - t_pre_on,
        "sae_to_wl": t_wl_off - t_sae,
        "sae_high": t_sae_off - t_sae,
        "rel_high": t_rel_off - t_sae,
        "rel_to_pre": t_pre_on - t_rel_off,
    }
    starts = []
    for ts in (50e-9, 60e-9):
        tp = m.crossing(t, w("v(xdut.prea)"), half, "fall", ts, ts + 5e-9)
        starts += [m.value_at(t, w("v(xdut.bla15)"), tp), m.value_at(t, w("v(xdut.blan15)"), tp)]
    sm["v_start"] = min(starts)

    # every read: split at SAE, SAE's and REL's high times; the slowest sense output's read
    rows = reads()
    icmr = {"split_sae": 0.0, "sae_high": 0.0, "rel_high": 0.0}
    slowest = None
    last_write = {}
    for f in rows:
        if f[0] == "aggr":
            last_write[f[1]] = float(f[2])
            continue
        if f[0] != "read":
            continue
        p, te, b15, b14 = f[1], float(f[2]), int(f[4]), int(f[5])
        bl = {"a": ("bla", "blan"), "b": ("blb", "blbn")}[p]
        on, off = m.sae_window(waves, f"v(xdut.sae{p})", vdd, te, te + 9e-9)
        _, rel_off = m.sae_window(waves, f"v(xdut.rel{p})", vdd, te, te + 9e-9)
        split = max(abs(m.value_at(t, w(f"v(xdut.{bl[0]}{c})"), on)
                        - m.value_at(t, w(f"v(xdut.{bl[1]}{c})"), on)) for c in (15, 14))
        icmr["split_sae"] = max(icmr["split_sae"], split)
        icmr["sae_high"] = max(icmr["sae_high"], off - on)
        icmr["rel_high"] = max(icmr["rel_high"], rel_off - on)
        outs = [c for c, b in ((15, b15), (14, b14)) if b]
        rise = max(m.crossing(t, w(f"v(xdut.sout{p}{c})"), half, "rise", on, te + 9e-9) - on
                   for c in outs)
        if slowest is None or rise > slowest[0]:
            slowest = (rise, p, te, split, off - on, rel_off - on)
    rise, p, te, split, sae_high, rel_high = slowest
    # the port's write one cycle before the slowest read: its PRE low time
    tw = te - 10e-9
    t_off = m.crossing(t, w(f"v(xdut.pre{p})"), half, "fall", tw - 1e-9, te)
    t_on = m.crossing(t, w(f"v(xdut.pre{p})"), half, "rise", t_off, te)
    flt = {"split_sae": split, "sae_high": sae_high, "rel_high": rel_high, "twrite": t_on - t_off,
           "case": f"{p}@{te * 1e9:.1f}ns"}
    return sm, icmr, flt


def corner_param(name, values, unit):
    order = [values[c] for c in CORNERS]
    if unit == "n":
        text = ", ".join(f"{v * 1e9:.3f}n" for v in order)
    else:
        text = ", ".join(f"{v:.3f}" for v in order)
    return f".param {name} = {{corner({text})}}"


def main(argv):
    if len(argv) < 3:
        sys.exit(__doc__)
    run = argv[1]
    folders = dict(a.split("=", 1) for a in argv[2:])
    if set(folders) != set(CORNERS):
        sys.exit(f"read_timing: one folder for each of {', '.join(CORNERS)} is needed")
    sm, icmr, flt = {}, {}, {}
    for c in CORNERS:
        print(f"read_timing: {c} from {folders[c]}", file=sys.stderr)
        sm[c], icmr[c], flt[c] = corner_figures(folders[c], VDD[c])
    print(f"* sense_margin.sp (run {run})")
    for k in sm["tt"]:
        print(corner_param(k, {c: sm[c][k] for c in CORNERS}, "" if k == "v_start" else "n"))
    print(f"* sa_icmr.sp (run {run})")
    for k in icmr["tt"]:
        print(corner_param(k, {c: icmr[c][k] for c in CORNERS}, "" if k == "split_sae" else "n"))
    print(f"* col_periph_float.sp (run {run}): " + ", ".join(f"{c} {flt[c]['case']}" for c in CORNERS))
    for k in ("split_sae", "sae_high", "rel_high", "twrite"):
        print(corner_param(k, {c: flt[c][k] for c in CORNERS}, "" if k == "split_sae" else "n"))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"read_timing: {e}")
