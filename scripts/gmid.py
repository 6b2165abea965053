#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V devices at the lengths that the sense path uses.

Sweeps VGS in ngspice (the kit's combined models, one thread a run) for
nfet_01v8_lvt, pfet_01v8_lvt, nfet_01v8 and pfet_01v8, with |VDS| held at
VDS_HELD, and records gm/ID, ID/W, the overdrive VGS - Vt, the model's Vdsat and
Vt. Writes one CSV a device, length and corner under build/gmid/ (generated, not
committed) and prints the points that the sense amplifier, its bias and the
precharge are sized from.

    python3 scripts/gmid.py            # every corner in CORNERS
    python3 scripts/gmid.py tt fs      # some of them

Other scripts (budget_offset.py, budget_cm.py) import table() and at_id().
"""
import csv
import os
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gmid")
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK, "sky130A", "libs.tech", "combined")

# name: (kit process section, VDD, temperature C); as in signoff/jiaport.limits.toml
CORNERS = {
    "tt": ("tt", 1.8, 25),
    "ss": ("ss", 1.62, -40),
    "ff": ("ff", 1.98, 85),
    "sf": ("sf", 1.62, 85),
    "fs": ("fs", 1.62, -40),
}
RES = {"tt": "nom", "ss": "high", "ff": "low", "sf": "nom", "fs": "nom"}

# device, polarity, lengths (um) used in the sense path; width of the swept device (um)
DEVICES = [
    ("nfet_01v8_lvt", "n", [0.35, 0.5, 0.6, 1.0]),   # sense pair (0.35: round 2)
    ("pfet_01v8_lvt", "p", [1.0, 2.0]),        # mirror load (long L)
    ("nfet_01v8", "n", [0.15, 0.5, 1.0]),      # tail, diode, precharge, switches
    ("pfet_01v8", "p", [0.15, 1.0, 2.0]),      # equalizer, hold, regular-Vt load (for R1)
]
W_SWEEP = 2.0
VDS_HELD = 0.4        # |VDS|: a pair device or load in a read sits 0.3 to 0.6 V
# the same start-up settings as the project's sign-off runs (BSIM "hsa" mode, one thread)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
COLUMNS = ["vgs", "id", "gm", "vth", "vdsat", "gm_id", "id_w", "vov"]


def header(corner):
    proc, vdd, temp = CORNERS[corner]
    res = RES[corner]
    cap = {"high": "high", "low": "low"}.get(res, "nom")
    c = os.path.join(LIB, "continuous")
    return "\n".join([
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/parameters_fet_{proc}.spice",
        f".include {c}/parameters_res_{res}.spice",
        f".include {c}/parameters_cap_{cap}.spice",
        f".include {c}/models_global.spice",
        f".include {c}/models_fet.spice",
        f".include {c}/models_resistors.spice",
        f".include {c}/models_capacitors.spice",
        f".include {LIB}/corners/{proc}.spice",
        f".temp {temp}",
    ])


def deck(corner, dev, pol, length, out):
    vdd = CORNERS[corner][1]
    name = f"sky130_fd_pr__{dev}"
    w = W_SWEEP
    a, p = f"{w*0.29:.4f}", f"{2*(w+0.29):.4f}"
    inner = f"@m.xm1.m{name}"
    if pol == "n":
        dut = f"XM1 d g 0 0 {name} w={w} l={length} ad={a} as={a} pd={p} ps={p}"
        vd = f"VD d 0 {VDS_HELD}"
        vg = "VG g 0 0"
        idexpr = f"{inner}[id]"
    else:  # source at VDD, drain VDS_HELD below it; VG swept as VSG
        dut = f"XM1 d g s s {name} w={w} l={length} ad={a} as={a} pd={p} ps={p}"
        vd = f"VS s 0 {vdd}\nVD s d {VDS_HELD}"
        vg = "VG s g 0"
        idexpr = f"abs({inner}[id])"
    return f"""* gm/ID sweep {dev} L={length} {corner}
{header(corner)}
{dut}
{vd}
{vg}
.control
set num_threads=1
save {inner}[id] {inner}[gm] {inner}[vth] {inner}[vdsat]
dc VG 0 {vdd} 0.005
let idd = {idexpr}
let gmm = {inner}[gm]
let vt = abs({inner}[vth])
let vds = abs({inner}[vdsat])
wrdata {out} idd gmm vt vds
.endc
.end
"""


def sweep(corner, dev, pol, length):
    os.makedirs(OUT, exist_ok=True)
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        raw = os.path.join(tmp, "sweep.txt")
        sp = os.path.join(tmp, "sweep.sp")
        with open(sp, "w") as f:
            f.write(deck(corner, dev, pol, length, raw))
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        r = subprocess.run(["ngspice", "-b", sp], capture_output=True, text=True, timeout=300, cwd=tmp)
        if r.returncode != 0 or not os.path.exists(raw):
            sys.exit(f"gmid: ngspice failed on {dev} L={length} {corner}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
        d = np.loadtxt(raw)
    if d.ndim != 2 or d.shape[1] < 8:
        sys.exit(f"gmid: unreadable sweep for {dev} L={length} {corner}")
    vgs, idd, gm, vt, vds = d[:, 0], d[:, 1], d[:, 3], d[:, 5], d[:, 7]
    ok = idd > 1e-12
    rows = []
    for i in np.nonzero(ok)[0]:
        rows.append([vgs[i], idd[i], gm[i], vt[i], vds[i], gm[i] / idd[i], idd[i] / W_SWEEP, vgs[i] - vt[i]])
    path = os.path.join(OUT, f"{dev}_L{length}_{corner}.csv")
    with open(path, "w", newline="") as f:
        wr = csv.writer(f)
        wr.writerow(COLUMNS)
        wr.writerows(rows)
    return path


def table(dev, length, corner):
    """The CSV for one device, length and corner as a dict of numpy arrays (sweeps it if missing)."""
    path = os.path.join(OUT, f"{dev}_L{length}_{corner}.csv")
    if not os.path.exists(path):
        pol = {d: p for d, p, _ in DEVICES}[dev]
        sweep(corner, dev, pol, length)
    with open(path) as f:
        rd = csv.reader(f)
        cols = next(rd)
        data = np.array([[float(x) for x in r] for r in rd])
    if data.size == 0:
        sys.exit(f"gmid: empty table {path}")
    return {c: data[:, i] for i, c in enumerate(cols)}


def at_id(t, id_w):
    """Interpolate a table at a current density ID/W (A/um): returns a dict of every column."""
    x = t["id_w"]
    if not (x.min() <= id_w <= x.max()):
        sys.exit(f"gmid: ID/W {id_w:g} A/um outside the table ({x.min():g} to {x.max():g})")
    order = np.argsort(x)
    return {c: float(np.interp(id_w, x[order], v[order])) for c, v in t.items()}


def at_vov(t, vov):
    """Interpolate a table at an overdrive VGS - Vt (V)."""
    x = t["vov"]
    order = np.argsort(x)
    return {c: float(np.interp(vov, x[order], v[order])) for c, v in t.items()}


def main(argv):
    corners = argv or ["tt", "fs", "ff"]
    for c in corners:
        if c not in CORNERS:
            sys.exit(f"gmid: unknown corner {c}")
    for c in corners:
        for dev, pol, lengths in DEVICES:
            for length in lengths:
                sweep(c, dev, pol, length)
    print(f"gm/ID tables in {OUT}, |VDS| = {VDS_HELD} V, W = {W_SWEEP} um")
    # the points the sizing uses
    for c in corners:
        print(f"-- {c}: {CORNERS[c]}")
        for dev, length, what, val in [
            ("nfet_01v8_lvt", 0.6, "vov", 0.05),     # sense pair at Vov 50 mV
            ("pfet_01v8_lvt", 2.0, "vov", 0.15),     # load
            ("nfet_01v8", 1.0, "vov", 0.05),         # tail and its diode
            ("pfet_01v8", 2.0, "vov", 0.15),         # a regular-Vt load (R1)
        ]:
            t = table(dev, length, c)
            p = at_vov(t, val)
            print(f"{dev:14s} L={length:<4} Vov={p['vov']*1e3:6.1f} mV  gm/ID={p['gm_id']:5.1f} /V"
                  f"  ID/W={p['id_w']*1e6:7.3f} uA/um  Vt={p['vth']*1e3:6.1f} mV  Vdsat={p['vdsat']*1e3:6.1f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
