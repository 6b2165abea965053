#!/usr/bin/env python3
"""The model's parameter file from its block runs at the corner.

Runs benches/model_char.sp (both ports of jiaport_crit: a read after reset, a write, a read from
the written lines' state) with the corner's header and the listed cells that signoff gives a
command bench ($SIGNOFF_HEADER, $SIGNOFF_NETLIST), then measures each stage of each read and
writes OUTDIR/jiaport_model.params, which rtl/jiaport_model.sv reads:

  ck_start    CLK 50% to START 50%
  start_wl    START to the wordline's 50% rise
  pre_v       the bitlines' level at the wordline's rise
  slew        the low bitline's fall from 10 to 60 mV under its start, V/ns (I_cell / C_BL)
  dbl_start   the dummy bitline at the wordline's rise (RWL leads the wordline)
  dbl_trip    the dummy bitline when the kill gate KL passes 50%
  dbl_gain    the dummy bitline's mean slope from the wordline's rise to the trip, over slew
  trip_sae    KL to SAE, 50% rises
  sae_out     SAE to the stored 1's sense output, 50% rises
  sae_le      SAE to LE, 50% rises
  le_dout     max(LE, out) to the last DOUT bit's 50% crossing
  wl_write    a write's wordline, 50% rise to 50% fall

The read after reset gives the plain figures, the read after the write those with suffix _w.
split_need_mv is the specification's bitline split floor (signoff/jiaport.limits.toml).

Usage:
  model_params.py OUTDIR                  block runs, then OUTDIR/jiaport_model.params
  model_params.py OUTDIR --waves FILE     parameters from a run's waveforms (no simulation)
"""
import argparse
import os
import subprocess
import sys
import tomllib

import measure as m

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
DECK = os.path.join(ROOT, "benches", "model_char.sp")
EXPECT = os.path.join(ROOT, "benches", "gen", "model_char.expect")
LIMITS = os.path.join(ROOT, "signoff", "jiaport.limits.toml")
# cells that signoff's netlist gives (drawn or listed): the deck's own copies are dropped
LISTED = ("col_periph.spice",)
SPICEINIT = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
             "set ngbehavior=hsa\n")
SLEW_FROM_V = 0.010
SLEW_TO_V = 0.060


def compose_deck(header, netlist, deck=DECK):
    """A bench deck with the corner's header and the listed cells, its paths made absolute."""
    bench_dir = os.path.dirname(deck)
    with open(deck) as f:
        lines = f.read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            path = line.split(None, 1)[1].strip()
            if os.path.basename(path) in LISTED:
                continue
            out.append(".include " + os.path.normpath(os.path.join(bench_dir, path)))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def run_deck(deck, outdir, waves):
    """Run a bench deck in outdir as signoff would, at the command bench's corner; returns the
    path of the waveform file `waves` that the deck writes."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise SystemExit("model_params: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set "
                         "(run it as a signoff command bench)")
    os.makedirs(outdir, exist_ok=True)
    name = os.path.splitext(os.path.basename(deck))[0]
    with open(os.path.join(outdir, name + ".sp"), "w") as f:
        f.write(compose_deck(header, netlist, deck))
    with open(os.path.join(outdir, ".spiceinit"), "w") as f:
        f.write(SPICEINIT)
    print(f"model_params: {os.path.relpath(deck, ROOT)} at corner "
          f"{os.environ.get('SIGNOFF_CORNER', '?')}", flush=True)
    r = subprocess.run(["ngspice", "-b", "-o", name + ".log", name + ".sp"], cwd=outdir)
    path = os.path.join(outdir, waves)
    if r.returncode != 0 or not os.path.exists(path):
        raise SystemExit(f"model_params: ngspice failed (exit {r.returncode}), see "
                         f"{os.path.join(outdir, name + '.log')}")
    return path


def run_char(outdir):
    return run_deck(DECK, outdir, "model_char.txt")


def split_floor_mv():
    with open(LIMITS, "rb") as f:
        lim = tomllib.load(f)
    for row in lim.get("spec", []):
        if row.get("figure") == "read.split_mv" and "min" in row:
            return float(row["min"])
    raise SystemExit(f"model_params: no bitline split floor (read.split_mv) in {LIMITS}")


def read_expect():
    reads, writes = [], []
    with open(EXPECT) as f:
        for line in f:
            w = line.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "read":
                reads.append((w[1], float(w[2]), int(w[3]), int(w[4]), int(w[5]), w[6]))
            elif w[0] == "write":
                writes.append((w[1], float(w[2]), int(w[3])))
            else:
                raise SystemExit(f"model_params: unparsed line in {EXPECT}: {line.strip()}")
    if len(reads) != 4 or len(writes) != 2:
        raise SystemExit(f"model_params: {EXPECT} must hold 4 reads and 2 writes")
    return reads, writes


def either(t, v, level, t_from, t_to):
    """First crossing of level in either direction."""
    found = []
    for d in ("rise", "fall"):
        try:
            found.append(m.crossing(t, v, level, d, t_from, t_to))
        except m.MeasureError:
            pass
    if not found:
        raise m.MeasureError(f"no crossing of {level:.3g} between {t_from:.4g} and {t_to:.4g} s")
    return min(found)


def read_stages(w, port, edge, row, bit15, bit14, vdd):
    """Stage times of one read (s, V/s), from its waveforms."""
    t = m.wave(w, "time")
    v = lambda n: m.wave(w, f"v({n})")  # noqa: E731
    x = f"xdut.{{}}{port}"
    end = edge + 10e-9                     # the cycle
    t_clk = m.crossing(t, v(f"clk{port}"), vdd / 2, "rise", edge - 1e-9, end)
    t_start = either(t, v(x.format("start")), vdd / 2, t_clk, end)
    t_wl = m.crossing(t, v(f"xdut.wl{port}{row}"), vdd / 2, "rise", t_start, end)
    t_kl = m.crossing(t, v(x.format("kl")), vdd / 2, "rise", t_wl, end)
    t_sae = m.crossing(t, v(x.format("sae")), vdd / 2, "rise", t_wl, end)
    t_le = m.crossing(t, v(x.format("le")), vdd / 2, "rise", t_sae, end)

    # the stored 1's column: its complement line falls; the 0's column: its true line
    bits = {15: bit15, 14: bit14}
    lows = [f"xdut.bl{port}n{c}" if b else f"xdut.bl{port}{c}" for c, b in bits.items()]
    lines = [f"xdut.bl{port}{c}" for c in bits] + [f"xdut.bl{port}n{c}" for c in bits]
    pre = sum(m.value_at(t, v(n), t_wl) for n in lines) / len(lines)
    slews = []
    for n in lows:
        v0 = m.value_at(t, v(n), t_wl)
        t1 = m.crossing(t, v(n), v0 - SLEW_FROM_V, "fall", t_wl, t_sae)
        t2 = m.crossing(t, v(n), v0 - SLEW_TO_V, "fall", t1, t_sae)
        slews.append((SLEW_TO_V - SLEW_FROM_V) / (t2 - t1))
    dbl_start = m.value_at(t, v(x.format("dbl")), t_wl)
    dbl_trip = m.value_at(t, v(x.format("dbl")), t_kl)
    dbl_slew = (dbl_start - dbl_trip) / (t_kl - t_wl)
    ones = [c for c, b in bits.items() if b]
    t_out = max(m.crossing(t, v(f"xdut.sout{port}{c}"), vdd / 2, "rise", t_sae, end) for c in ones)

    # DOUT: the last of the bits that change at this read
    t_dout = None
    for c, b in bits.items():
        q = v(f"dout{port}{c}")
        if round(m.value_at(t, q, edge) / vdd) == b:
            continue
        tc = m.crossing(t, q, vdd / 2, "rise" if b else "fall", t_clk, end)
        t_dout = tc if t_dout is None else max(t_dout, tc)
    if t_dout is None:
        raise m.MeasureError(f"port {port}: no DOUT bit changes at the read of {edge:.4g} s")
    return {
        "ck_start": t_start - t_clk,
        "start_wl": t_wl - t_start,
        "pre_v": pre,
        "slew": min(slews),
        "dbl_start": dbl_start,
        "dbl_trip": dbl_trip,
        "dbl_gain": dbl_slew / min(slews),
        "trip_sae": t_sae - t_kl,
        "sae_out": t_out - t_sae,
        "sae_le": t_le - t_sae,
        "le_dout": t_dout - max(t_le, t_out),
        "access": t_dout - t_clk,
    }


def write_wordline(w, port, edge, row, vdd):
    t = m.wave(w, "time")
    wl = m.wave(w, f"v(xdut.wl{port}{row})")
    t_rise = m.crossing(t, wl, vdd / 2, "rise", edge, edge + 10e-9)
    t_fall = m.crossing(t, wl, vdd / 2, "fall", t_rise, edge + 10e-9)
    return t_fall - t_rise


def params(waves_path, vdd):
    """{name: value} of the parameter file, and each read's access (ns) for the log."""
    w = m.load_wrdata(waves_path)
    reads, writes = read_expect()
    out, access = {}, {}
    for port, edge, row, bit15, bit14, kind in reads:
        s = read_stages(w, port, edge, row, bit15, bit14, vdd)
        suffix = "_w" if kind == "after_write" else ""
        access[f"{port}{suffix}"] = s["access"] * 1e9
        if not suffix:
            out[f"{port}_ck_start_ns"] = s["ck_start"] * 1e9
            out[f"{port}_start_wl_ns"] = s["start_wl"] * 1e9
            out[f"{port}_pre_v"] = s["pre_v"]
        out[f"{port}_slew{suffix}_v_per_ns"] = s["slew"] * 1e-9
        out[f"{port}_dbl_gain{suffix}"] = s["dbl_gain"]
        out[f"{port}_dbl_start{suffix}_v"] = s["dbl_start"]
        out[f"{port}_dbl_trip{suffix}_v"] = s["dbl_trip"]
        for k in ("trip_sae", "sae_out", "sae_le", "le_dout"):
            out[f"{port}_{k}{suffix}_ns"] = s[k] * 1e9
    for port, edge, row in writes:
        out[f"{port}_wl_write_ns"] = write_wordline(w, port, edge, row, vdd) * 1e9
    out["split_need_mv"] = split_floor_mv()
    for k, val in out.items():
        if not val > 0:
            raise m.MeasureError(f"{k} = {val:.4g} is not positive")
    return out, access


def write_params(path, values, corner):
    with open(path, "w") as f:
        f.write(f"# jiaport model parameters at corner {corner}: generated by "
                "scripts/model_params.py from the block runs (benches/model_char.sp); "
                "not hand-written\n")
        for k in sorted(values):
            f.write(f"{k} = {values[k]:.6g}\n")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("outdir")
    ap.add_argument("--waves", help="a model_char run's waveforms: measure only")
    ap.add_argument("--vdd", type=float, default=None)
    a = ap.parse_args(argv)
    vdd = a.vdd if a.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise SystemExit("model_params: no supply (SIGNOFF_VDD or --vdd)")
    waves = a.waves or run_char(a.outdir)
    try:
        values, access = params(waves, vdd)
    except m.MeasureError as e:
        raise SystemExit(f"model_params: {e}")
    os.makedirs(a.outdir, exist_ok=True)
    out = os.path.join(a.outdir, "jiaport_model.params")
    write_params(out, values, os.environ.get("SIGNOFF_CORNER", "given"))
    for k, val in access.items():
        print(f"model_params: block-run access of port {k}: {val:.3f} ns")
    print(f"model_params: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
