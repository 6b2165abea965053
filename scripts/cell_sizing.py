#!/usr/bin/env python3
"""Sizing sweeps of the jiaport 8T bit cell (bitcell_half) in plain ngspice.

For each candidate size set it prints, from simulations on the kit under $PDK_ROOT:

  snm_sf_mv     read SNM, both wordlines high, bitlines at VDD, kit sf, 85 C, 1.62 V; the
                butterfly from a DC sweep of one half, the largest square found here by vector
                math on a dense grid (an independent check of benches/snm.sp's rotated-axis solver)
  iread_tt_ua   read current of one port, both ports reading that row, bitlines held at the
  iread_fs_ua   precharge level (tt 1.8 V 25 C: 1.10 V; fs -40 C 1.62 V: 0.80 V), stored 0
  t180_fs_ns    50 fF * 180 mV / iread_fs: the time to a 180 mV split at fs, -40 C
  ileak_ff_na   one cell's standby current at ff, 85 C, 1.98 V: wordlines low, the four bitlines
                at VDD (an idle NMOS-precharged bitline creeps up towards VDD), VDDAR plus
                bitline currents

Usage:
  python3 scripts/cell_sizing.py [--rundir /tmp/run_cell/sizing] [--only NAME]

Each simulation is one ngspice process with one thread; runs are sequential.
"""
import argparse
import os
import subprocess
import sys

import numpy as np

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIBS = f"{PDK}/sky130A/libs.tech/combined"

CORNERS = {  # process, vdd, temp, res/cap section
    "tt": ("tt", 1.8, 25, "nom", "res_typical__cap_typical"),
    "ss": ("ss", 1.62, -40, "high", "res_high__cap_high"),
    "ff": ("ff", 1.98, 85, "low", "res_low__cap_low"),
    "sf": ("sf", 1.62, 85, "nom", "res_typical__cap_typical"),
    "fs": ("fs", 1.62, -40, "nom", "res_typical__cap_typical"),
}

# Candidate sizes, um: pull-down, pull-up, access (W, L).
CANDIDATES = {
    "first_cut": dict(pd=(1.26, 0.15), pu=(0.42, 0.15), ax=(0.42, 0.18)),
    "pd1.68": dict(pd=(1.68, 0.15), pu=(0.42, 0.15), ax=(0.42, 0.15)),
    "pd1.68_pu.3": dict(pd=(1.68, 0.15), pu=(0.42, 0.30), ax=(0.42, 0.15)),
    "pd1.68_L.18": dict(pd=(1.68, 0.18), pu=(0.42, 0.30), ax=(0.42, 0.18)),
    "pd1.68_L.18_pu.18": dict(pd=(1.68, 0.18), pu=(0.42, 0.18), ax=(0.42, 0.18)),  # chosen: cells/bitcell_half.spice
    "pd2.0_L.18": dict(pd=(2.0, 0.18), pu=(0.42, 0.30), ax=(0.42, 0.18)),
    "pd1.26_L.18_ax.2": dict(pd=(1.26, 0.18), pu=(0.42, 0.30), ax=(0.42, 0.20)),
    "weak_pd": dict(pd=(0.42, 0.15), pu=(0.42, 0.15), ax=(0.42, 0.15)),
}


def header(corner):
    proc, vdd, temp, res, rescap = CORNERS[corner]
    lines = [
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {LIBS}/continuous/parameters_fet_{proc}.spice",
        f".include {LIBS}/continuous/parameters_res_{res}.spice",
        f".include {LIBS}/continuous/parameters_cap_{res}.spice",
    ]
    for m in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {LIBS}/continuous/models_{m}.spice")
    lines += [
        f".include {LIBS}/corners/{proc}.spice",
        f".include {LIBS}/corners/{proc}/specialized_cells.spice",
        f".include {LIBS}/rescap/{rescap}.spice",
        f".include {LIBS}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
    ]
    return "\n".join(lines) + "\n", vdd


def dev(name, d, g, s, b, model, w, l):
    a = w * 0.29
    p = 2 * (w + 0.29)
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} "
            f"ad={a:.4f} as={a:.4f} pd={p:.3f} ps={p:.3f}\n")


def half(c):
    return (".subckt bitcell_half out in bla blb wla wlb vddar vss\n"
            + dev("XMPD", "out", "in", "vss", "vss", "nfet_01v8", *c["pd"])
            + dev("XMPU", "out", "in", "vddar", "vddar", "pfet_01v8", *c["pu"])
            + dev("XMAA", "out", "wla", "bla", "vss", "nfet_01v8", *c["ax"])
            + dev("XMAB", "out", "wlb", "blb", "vss", "nfet_01v8", *c["ax"])
            + ".ends bitcell_half\n"
            ".subckt bitcell bla blan blb blbn wla wlb vddar vss\n"
            "X1 q qb bla blb wla wlb vddar vss bitcell_half\n"
            "X2 qb q blan blbn wla wlb vddar vss bitcell_half\n"
            ".ends bitcell\n")


def run(rundir, name, deck):
    os.makedirs(rundir, exist_ok=True)
    path = os.path.join(rundir, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True,
                       cwd=rundir, timeout=600)
    out = r.stdout + r.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(out)
    if r.returncode != 0:
        sys.exit(f"ngspice failed on {path}: see {path[:-3]}.log")
    return out


def figures(out, names):
    got = {}
    for line in out.splitlines():
        if "=" in line:
            k, _, v = line.partition("=")
            k = k.strip()
            if k in names:
                got[k] = float(v.split()[0])
    missing = [n for n in names if n not in got]
    if missing:
        sys.exit(f"missing figures {missing}")
    return got


def butterfly_snm(vin, vout):
    """Side of the largest square in the smaller lobe of a symmetric butterfly.

    Curve 1: y = f(x); curve 2 (the other half, same f): x = f(y). In axes rotated by
    45 degrees the square's diagonal is the vertical gap between the curves.
    """
    r2 = np.sqrt(2.0)
    u1 = (vin - vout) / r2          # curve 1, u rises with vin
    v1 = (vin + vout) / r2
    u2 = (vout - vin) / r2          # curve 2: x = vout, y = vin; u falls with vin
    v2 = (vout + vin) / r2
    o1 = np.argsort(u1)
    o2 = np.argsort(u2)
    lo = max(u1.min(), u2.min())
    hi = min(u1.max(), u2.max())
    ug = np.linspace(lo, hi, 20001)
    d = np.interp(ug, u1[o1], v1[o1]) - np.interp(ug, u2[o2], v2[o2])
    return min(d.max(), -d.min()) / r2


def snm(rundir, tag, c, corner):
    hdr, vdd = header(corner)
    deck = (f"* vtc {tag}\n{hdr}{half(c)}"
            f"vdd vdd 0 {vdd}\nvin in 0 0\n"
            "X1 out in vdd vdd vdd vdd vdd 0 bitcell_half\n"
            ".control\nset num_threads=1\n"
            f"dc vin 0 {vdd} 0.001\nwrdata {tag}_{corner}_vtc.txt v(out)\n.endc\n.end\n")
    run(rundir, f"{tag}_{corner}_vtc", deck)
    data = np.loadtxt(os.path.join(rundir, f"{tag}_{corner}_vtc.txt"))
    return butterfly_snm(data[:, 0], data[:, 1])


VPRE = {"tt": 1.10, "fs": 0.80}


def iread(rundir, tag, c, corner):
    hdr, vdd = header(corner)
    vp = VPRE[corner]
    deck = (f"* iread {tag}\n{hdr}{half(c)}"
            f"vdd vdd 0 {vdd}\nvwl wl 0 {vdd}\n"
            f"vbla bla 0 {vp}\nvblb blb 0 {vp}\nvblan blan 0 {vp}\nvblbn blbn 0 {vp}\n"
            "X1 bla blan blb blbn wl wl vdd 0 bitcell\n"
            f".nodeset v(x1.q)=0 v(x1.qb)={vdd}\n"
            ".control\nset num_threads=1\nop\n"
            "let ia = -i(vbla)*1e6\nlet vq = v(x1.q)\n"
            "echo \"iread_ua = $&ia\"\necho \"vq = $&vq\"\n.endc\n.end\n")
    out = run(rundir, f"{tag}_{corner}_iread", deck)
    f = figures(out, ["iread_ua", "vq"])
    # q must hold 0: the op found the stored-0 state, not the other one
    if f["vq"] > 0.5 * vdd:
        sys.exit(f"{tag} {corner}: read op lost the stored 0 (vq = {f['vq']})")
    return -f["iread_ua"] if f["iread_ua"] < 0 else f["iread_ua"]


def ileak(rundir, tag, c, corner="ff"):
    hdr, vdd = header(corner)
    deck = (f"* ileak {tag}\n{hdr}{half(c)}"
            f"vdd vdd 0 {vdd}\nvwl wl 0 0\n"
            f"vbla bla 0 {vdd}\nvblb blb 0 {vdd}\nvblan blan 0 {vdd}\nvblbn blbn 0 {vdd}\n"
            "X1 bla blan blb blbn wl wl vdd 0 bitcell\n"
            f".nodeset v(x1.q)={vdd} v(x1.qb)=0\n"
            ".control\nset num_threads=1\nop\n"
            "let il = -(i(vdd)+i(vbla)+i(vblb)+i(vblan)+i(vblbn))*1e9\nlet vq = v(x1.q)\n"
            "echo \"ileak_na = $&il\"\necho \"vq = $&vq\"\n.endc\n.end\n")
    out = run(rundir, f"{tag}_{corner}_ileak", deck)
    f = figures(out, ["ileak_na", "vq"])
    if f["vq"] < 0.5 * vdd:
        sys.exit(f"{tag}: leakage op lost the stored 1")
    return f["ileak_na"]


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--rundir", default="/tmp/run_cell/sizing")
    ap.add_argument("--only", default=None)
    a = ap.parse_args()
    print(f"{'candidate':18s} {'snm_tt':>7s} {'snm_sf':>7s} {'iread_tt':>8s} {'iread_fs':>8s}"
          f" {'t180_fs':>7s} {'ileak_ff':>8s}")
    for tag, c in CANDIDATES.items():
        if a.only and tag != a.only:
            continue
        s_tt = snm(a.rundir, tag, c, "tt") * 1e3
        s_sf = snm(a.rundir, tag, c, "sf") * 1e3
        i_tt = iread(a.rundir, tag, c, "tt")
        i_fs = iread(a.rundir, tag, c, "fs")
        t180 = 50e-15 * 0.18 / (i_fs * 1e-6) * 1e9
        il = ileak(a.rundir, tag, c)
        print(f"{tag:18s} {s_tt:7.1f} {s_sf:7.1f} {i_tt:8.2f} {i_fs:8.2f} {t180:7.3f} {il:8.2f}",
              flush=True)


if __name__ == "__main__":
    main()
