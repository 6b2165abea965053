#!/usr/bin/env python3
"""Sizing sweeps of sa_bias, the threshold-referenced tail bias, and of the tail it feeds.

Each study simulates variants of the bias in ngspice on the kit under $PDK_ROOT (the same model
files and corner sections as the sign-off runs, one thread a run) and prints a table:

  mirror     tail current over a VBN diode: one narrow diode against a stack of tail devices
  tail       tail W and L: current and Vdsat in a sense_amp at the read's lowest input level
  core       M1 size and mirror width: tail spread over the corners and the headroom left
  follower   width of the follower M2: headroom of MP2 at x
  tune       resistor length for 25.5 uA a tail at tt against the stack count (bias current)
  decap      rise of VBN and the tails' current while SAE is high, against the decoupling
  loop       phase margin of the reference's loop against the compensation on x
  startup    start-up pull-up options, and a power-up without the start-up circuit
  check      the committed cells/sa_bias.spice and sense_amp.spice at the five corners
  crossings  the committed cells at the crossings of the specification's ranges
  ic         initial conditions of the bias's nodes for benches that start from them (uic)

    python3 scripts/bias_sizing.py check           # one study
    python3 scripts/bias_sizing.py all             # every study, about 4 minutes

Sizes not swept in a study are those of DEFAULT, which equal the committed cell.
"""
import os
import re
import subprocess
import sys
import tempfile

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LIB = os.path.join(PDK, "sky130A", "libs.tech", "combined")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"

# name: (kit process section, VDD, temperature C, resistor and capacitor section)
CORNERS = {
    "tt": ("tt", 1.8, 25, "nom"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 85, "low"),
    "sf": ("sf", 1.62, 85, "nom"),
    "fs": ("fs", 1.62, -40, "nom"),
}
CROSSINGS = {
    "ss_85C": ("ss", 1.62, 85, "high"),
    "ff_1.62V": ("ff", 1.62, 85, "low"),
    "ff_-40C": ("ff", 1.98, -40, "low"),
    "sf_-40C": ("sf", 1.62, -40, "nom"),
    "fs_85C_1.98V": ("fs", 1.98, 85, "nom"),
    "ff_res_high": ("ff", 1.98, 85, "high"),
    "ss_res_low": ("ss", 1.62, -40, "low"),
    "sf_res_high": ("sf", 1.62, 85, "high"),
    "fs_res_low": ("fs", 1.62, -40, "low"),
}
# Input common mode of the amplifier at which the tail is judged: the lowest bitline level at the
# start of a read (sa_icmr's v_pre_min_v) and the idle level (v_idle_v), from
# `signoff sim signoff/jiaport.toml sa_icmr` at each corner (crossings: with --at where it
# reaches them, else the corner's).
VCM_READ = {"tt": 1.152, "ss": 0.889, "ff": 1.433, "sf": 1.087, "fs": 0.896,
            "ss_85C": 0.969, "ff_1.62V": 1.090, "ff_-40C": 1.347, "sf_-40C": 1.016,
            "fs_85C_1.98V": 1.291, "ff_res_high": 1.433, "ss_res_low": 0.889,
            "sf_res_high": 1.087, "fs_res_low": 0.896}
VCM_IDLE = {"tt": 1.509, "ss": 1.145, "ff": 1.972, "sf": 1.472, "fs": 1.144}

# Sizes (um) and counts; equal to cells/sa_bias.spice and the tail in cells/sense_amp.spice.
DEFAULT = dict(
    wp=4, lp=2,            # mirror MP1, MP2 and each output copy, pfet_01v8_lvt
    copies=3,              # output copies of MP1 into VBN
    w1=1, l1=4,            # M1, nfet_01v8
    w2=20, l2=0.35,        # follower M2, nfet_01v8_lvt
    segments=8, rl=156,    # resistor: segments of res_high_po W 0.35, each this long
    wt=10, lt=0.25,        # tail, nfet_01v8; the VBN stack is made of the same device
    stack=12,              # devices in the VBN stack
    cdec=8,                # decoupling: this many nfet_01v8 W 35 L 2
    cx=10,                 # compensation on x: nfet_01v8 W cx L 1
    startup=True, su_gate="vbn", su_l=20,
)


def log(msg):
    print(msg, flush=True)


def header(point):
    proc, vdd, temp, res = point
    rc = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[res]
    c = os.path.join(LIB, "continuous")
    return "\n".join([
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {c}/parameters_fet_{proc}.spice",
        f".include {c}/parameters_res_{res}.spice",
        f".include {c}/parameters_cap_{res}.spice",
        f".include {c}/models_global.spice",
        f".include {c}/models_fet.spice",
        f".include {c}/models_resistors.spice",
        f".include {c}/models_capacitors.spice",
        f".include {LIB}/corners/{proc}.spice",
        f".include {LIB}/corners/{proc}/specialized_cells.spice",
        f".include {LIB}/rescap/{rc}.spice",
        f".include {LIB}/rescap/{rc}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ])


def run(body, point, timeout=900):
    """Run one deck; returns {name: value} of its `name = value` lines. Exits on an ngspice error."""
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        with open(os.path.join(tmp, "deck.sp"), "w") as f:
            f.write(f"* bias_sizing\n{header(point)}\n{body}\n.end\n")
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write(SPICEINIT)
        r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True,
                           timeout=timeout, cwd=tmp)
        waves = None
        if os.path.exists(os.path.join(tmp, "waves.txt")):
            waves = np.loadtxt(os.path.join(tmp, "waves.txt"))
    out = {m.group(1): float(m.group(2))
           for m in re.finditer(r"^(\w+) = ([-+0-9.eE]+)\s*$", r.stdout, re.M)}
    errors = [x for x in (r.stdout + r.stderr).splitlines() if "rror" in x]
    if r.returncode != 0 or errors or "done" not in out:
        sys.exit(f"bias_sizing: ngspice failed at {point}:\n" + "\n".join(errors[:10]) + r.stdout[-1500:])
    out["waves"] = waves
    return out


def mos(name, d, g, s, b, model, w, length):
    a, p = w * 0.29, 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:g} l={length:g}"
            f" ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}")


def bias(p):
    """sa_bias_open and sa_bias from the sizes p (DEFAULT reproduces the committed cell)."""
    q = dict(DEFAULT)
    q.update(p)
    p = q
    lines = [".subckt sa_bias_open vbn vdd vss x xg",
             mos("MP1", "pg", "pg", "vdd", "vdd", "pfet_01v8_lvt", p["wp"], p["lp"]),
             mos("MP2", "x", "pg", "vdd", "vdd", "pfet_01v8_lvt", p["wp"], p["lp"]),
             mos("M1", "x", "g", "vss", "vss", "nfet_01v8", p["w1"], p["l1"]),
             mos("M2", "pg", "xg", "g", "vss", "nfet_01v8_lvt", p["w2"], p["l2"])]
    nodes = ["g"] + [f"r{i}" for i in range(1, p["segments"])] + ["vss"]
    for i in range(p["segments"]):
        lines.append(f"XR{i + 1} {nodes[i]} {nodes[i + 1]} vss sky130_fd_pr__res_high_po w=0.35 l={p['rl']:g}")
    if p["cx"]:
        lines.append(mos("CX", "vss", "x", "vss", "vss", "nfet_01v8", p["cx"], 1))
    for i in range(p["copies"]):
        lines.append(mos(f"MP{3 + i}", "vbn", "pg", "vdd", "vdd", "pfet_01v8_lvt", p["wp"], p["lp"]))
    nodes = ["vbn"] + [f"d{i}" for i in range(1, p["stack"])] + ["vss"]
    for i in range(p["stack"]):
        lines.append(mos(f"MD{i + 1}", nodes[i], "vbn", nodes[i + 1], "vss", "nfet_01v8", p["wt"], p["lt"]))
    for i in range(p["cdec"]):
        lines.append(mos(f"C{i + 1}", "vss", "vbn", "vss", "vss", "nfet_01v8", 35, 2))
    if p["startup"]:
        gate = {"vbn": "vbn", "vss": "vss"}[p["su_gate"]]
        lines += [mos("MSU", "su", gate, "vdd", "vdd", "pfet_01v8", 0.42, p["su_l"]),
                  mos("MSD", "su", "vbn", "vss", "vss", "nfet_01v8", 1, 1),
                  mos("MS", "pg", "su", "vss", "vss", "nfet_01v8", 0.42, 1)]
    lines += [".ends sa_bias_open", ".subckt sa_bias vbn vdd vss",
              "XCORE vbn vdd vss x x sa_bias_open", ".ends sa_bias"]
    return "\n".join(lines)


def committed_bias():
    with open(os.path.join(ROOT, "cells", "sa_bias.spice")) as f:
        return f.read()


def sense_amp(wt=None, lt=None):
    """cells/sense_amp.spice, with the tail XMT resized if wt and lt are given."""
    with open(os.path.join(ROOT, "cells", "sense_amp.spice")) as f:
        text = f.read()
    if wt is not None:
        text = re.sub(r"^XMT .*$", mos("MT", "t", "vbn", "vss", "vss", "nfet_01v8", wt, lt), text, flags=re.M)
    return text


def probe(inst, model, what):
    return f"@m.{inst}.msky130_fd_pr__{model}[{what}]"


def amp_op(bias_text, sa_text, point, vcm):
    """VBN, the bias's own supply current, and the tail's current, VDS and Vdsat in one sense_amp
    with SAE high and both inputs at vcm."""
    t = "xsa.xmt"
    body = "\n".join([
        bias_text, sa_text, "VDD vdd 0 {vdd}", "VSA vdda 0 {vdd}", "XB vbn vdd 0 sa_bias",
        f"VCM cm 0 {vcm}", "VSAE sae 0 {vdd}", "XSA cm cm sae sae vbn out vdda 0 sense_amp",
        ".control",
        "save all " + " ".join(probe(t, "nfet_01v8", k) for k in ("id", "vds", "vdsat")),
        "op",
        f"let itail = {probe(t, 'nfet_01v8', 'id')} * 1e6",
        f"let vdsat = {probe(t, 'nfet_01v8', 'vdsat')} * 1e3",
        f"let vds = {probe(t, 'nfet_01v8', 'vds')} * 1e3",
        "let ibias = -i(VDD) * 1e6",
        'echo "vbn = $&v(vbn)"', 'echo "ibias = $&ibias"', 'echo "itail = $&itail"',
        'echo "vds = $&vds"', 'echo "vdsat = $&vdsat"', 'echo "done = 1"', ".endc"])
    return run(body, point)


def tails_op(bias_text, point, wt, lt, vds=0.2):
    """16 tail devices with their drains held at vds: VBN, bias current, a tail's current, and the
    headroom of the core devices (VDS - Vdsat, V)."""
    devs = {"m1": ("xb.xcore.xm1", "nfet_01v8"), "m2": ("xb.xcore.xm2", "nfet_01v8_lvt"),
            "mp1": ("xb.xcore.xmp1", "pfet_01v8_lvt"), "mp2": ("xb.xcore.xmp2", "pfet_01v8_lvt")}
    lines = [bias_text, "VDD vdd 0 {vdd}", "XB vbn vdd 0 sa_bias", f"VT t 0 {vds}"]
    lines += [mos(f"MT{i}", "t", "vbn", "0", "0", "nfet_01v8", wt, lt) for i in range(16)]
    lines += [".control", "save all " + " ".join(probe(i, m, k) for i, m in devs.values() for k in ("vds", "vdsat")),
              "op", "let itail = -i(VT) / 16 * 1e6", "let ibias = -i(VDD) * 1e6",
              'echo "vbn = $&v(vbn)"', 'echo "ibias = $&ibias"', 'echo "itail = $&itail"',
              'echo "g = $&v(xb.xcore.g)"', 'echo "xnode = $&v(xb.x)"']
    for k, (i, m) in devs.items():
        lines += [f"let {k} = abs({probe(i, m, 'vds')}) - abs({probe(i, m, 'vdsat')})", f'echo "{k}_room = $&{k}"']
    lines += ['echo "done = 1"', ".endc"]
    return run("\n".join(lines), point)


def spread(values):
    return max(values) / min(values)


# ---- studies ----

def study_mirror():
    log("mirror: a tail (nfet W 10 L 0.25, VDS 0.2 V) over a VBN diode fed 1.25 uA, current / nominal ratio")
    io = 1.25e-6
    for kind, w in [("single", 0.5), ("single", 1.0), ("single", 2.0), ("stack", 10)]:
        row = []
        for c, pt in CORNERS.items():
            if kind == "single":
                diode = mos("MD", "vbn", "vbn", "0", "0", "nfet_01v8", w, 0.25)
                nominal = 10 / w
            else:
                n = 20
                nodes = ["vbn"] + [f"d{i}" for i in range(1, n)] + ["0"]
                diode = "\n".join(mos(f"MD{i}", nodes[i], "vbn", nodes[i + 1], "0", "nfet_01v8", 10, 0.25)
                                  for i in range(n))
                nominal = n
            body = "\n".join([f"IB 0 vbn {io}", diode, mos("MT", "t", "vbn", "0", "0", "nfet_01v8", 10, 0.25),
                              "VT t 0 0.2", ".control", "op", "let it = -i(VT)",
                              'echo "it = $&it"', 'echo "done = 1"', ".endc"])
            row.append(run(body, pt)["it"] / io / nominal)
        what = f"one diode W {w} L 0.25" if kind == "single" else "stack of 20 tail devices"
        log(f"  {what:26s} " + " ".join(f"{c} {v:.2f}" for c, v in zip(CORNERS, row)) + f"  spread {spread(row):.2f}")


def study_tail():
    log("tail: W/L in a sense_amp, SAE high, inputs at the read's lowest level; stack of the same device")
    for wt, lt, stack in [(6, 0.15, 15), (8, 0.2, 15), (10, 0.25, 15), (12, 0.35, 15), (20, 0.5, 15)]:
        b = bias(dict(wt=wt, lt=lt, stack=stack))
        res = {c: amp_op(b, sense_amp(wt, lt), pt, VCM_READ[c]) for c, pt in CORNERS.items()}
        cur = [r["itail"] for r in res.values()]
        log(f"  {wt}/{lt}: " + " ".join(f"{c} {r['itail']:.1f} uA ({r['vdsat']:.0f} mV, VDS {r['vds']:.0f})"
                                         for c, r in res.items()) + f"  spread {spread(cur):.2f}")
    for lt, wt in [(0.15, 6), (0.25, 10)]:
        b = bias(dict(wt=wt, lt=lt))
        i = [tails_op(b, CORNERS["tt"], wt, lt, v)["itail"] for v in (0.2, 0.8)]
        log(f"  L {lt}: tail at VDS 0.8 V / at 0.2 V = {i[1] / i[0]:.2f} (tt)")


def study_core():
    log("core: M1 W/L and mirror W, R retuned for 26 uA a tail at tt (tails at VDS 0.2 V);"
        " headroom = least VDS - Vdsat of M1, M2, MP1, MP2 over the corners")
    for w1, l1 in [(0.42, 4), (1, 2), (1, 4), (2, 4)]:
        for wp in (2, 4):
            p = dict(w1=w1, l1=l1, wp=wp, stack=13)
            for _ in range(2):
                o = tails_op(bias(p), CORNERS["tt"], DEFAULT["wt"], DEFAULT["lt"])
                p["rl"] = round(p.get("rl", DEFAULT["rl"]) * o["itail"] / 26, 1)
            res = {c: tails_op(bias(p), pt, DEFAULT["wt"], DEFAULT["lt"]) for c, pt in CORNERS.items()}
            cur = [r["itail"] for r in res.values()]
            room = {c: min(r[k + "_room"] for k in ("m1", "m2", "mp1", "mp2")) for c, r in res.items()}
            worst = min(room, key=room.get)
            log(f"  M1 {w1}/{l1} MP W {wp}: VGS(M1) {res['tt']['g']:.3f} V  "
                + " ".join(f"{c} {v:.1f}" for c, v in zip(CORNERS, cur))
                + f"  spread {spread(cur):.3f}  headroom {room[worst] * 1e3:.0f} mV at {worst}")


def study_follower():
    log("follower: M2 W (L 0.35) against MP2's headroom at x (VDS - Vdsat), and x")
    for w2 in (4, 10, 20):
        res = {c: tails_op(bias(dict(w2=w2)), CORNERS[c], DEFAULT["wt"], DEFAULT["lt"]) for c in ("fs", "ss", "tt")}
        log(f"  W {w2}: " + " ".join(f"{c} x {r['xnode']:.3f} V room {r['mp2_room'] * 1e3:.0f} mV"
                                     for c, r in res.items()))


def study_tune():
    log("tune: resistor segment length for 25.5 uA a tail at tt, for three stack counts")
    for stack in (11, 12, 13):
        p = dict(DEFAULT, stack=stack)
        for _ in range(4):
            r = amp_op(bias(p), sense_amp(), CORNERS["tt"], VCM_READ["tt"])
            p["rl"] = round(p["rl"] * r["itail"] / 25.5)
        r = amp_op(bias(p), sense_amp(), CORNERS["tt"], VCM_READ["tt"])
        log(f"  stack of {stack}: {p['segments']} segments of L {p['rl']} um, tail {r['itail']:.1f} uA,"
            f" bias {r['ibias']:.2f} uA, VBN {r['vbn']:.3f} V")


def droop(bias_text, point, vcm):
    """16 sense_amps on one VBN, SAE high for 1.2 ns: VBN's rise and dip (V), and one tail's mean
    current while SAE is high (uA)."""
    lines = [bias_text, sense_amp(), "VDD vdd 0 {vdd}", "XB vbn vdd 0 sa_bias",
             f"VCM cm 0 {vcm}", f"VCN cmn 0 {vcm - 0.18}", "VSAE saes 0 pulse 0 {vdd} 20n 100p 100p 1.2n 10n"]
    for i in range(16):
        lines += [f"RS{i} saes sae{i} 1k", f"RP{i} cm inp{i} 1k", f"RN{i} cmn inn{i} 1k",
                  f"XSA{i} inp{i} inn{i} sae{i} sae{i} vbn out{i} vdd 0 sense_amp", f"CO{i} out{i} 0 3f"]
    it = probe("xsa0.xmt", "nfet_01v8", "id")
    lines += [".tran 10p 40n", ".control", f"save v(vbn) {it}", "run",
              f"wrdata waves.txt v(vbn) {it}", 'echo "done = 1"', ".endc"]
    d = run("\n".join(lines), point)["waves"]
    t, v, i = d[:, 0], d[:, 1], d[:, 3]
    v0 = np.interp(19.9e-9, t, v)
    w = (t > 20e-9) & (t < 40e-9)
    on = (t > 20.1e-9) & (t < 21.3e-9)
    mean = np.trapezoid(i[on], t[on]) / (t[on][-1] - t[on][0])
    return v0, v[w].max() - v0, v[w].min() - v0, mean * 1e6


def study_decap():
    log("decap: 16 amplifiers fire together (inputs at the read's lowest level, 180 mV apart)")
    for n in (0, 2, 4, 6, 8):
        b = bias(dict(cdec=n))
        row = []
        for c in ("tt", "ff", "ss"):
            v0, up, down, mean = droop(b, CORNERS[c], VCM_READ[c])
            st = amp_op(b, sense_amp(), CORNERS[c], VCM_READ[c])["itail"]
            row.append(f"{c} +{up / v0 * 100:.1f}% {down / v0 * 100:.1f}% tail {mean:.1f}/{st:.1f} uA")
        log(f"  {n} x W 35 L 2 ({n * 35 * 2 * 7.1e-3:.1f} pF): " + " | ".join(row))


def loop_gain(bias_text, point):
    """Return ratio T(f) of the loop opened at the follower's gate (Tian's two injections)."""
    body = "\n".join([
        bias_text, "VDD vdd 0 {vdd}", "XB vbn vdd 0 x xg sa_bias_open", "VI xg x dc 0 ac 0", "II 0 x dc 0 ac 0",
        "\n".join(mos(f"MT{i}", "0", "vbn", "0", "0", "nfet_01v8", DEFAULT["wt"], DEFAULT["lt"]) for i in range(16)),
        ".control", "op", "alter VI acmag=1", "ac dec 40 1k 10g", "alter VI acmag=0", "alter II acmag=1",
        "ac dec 40 1k 10g", "let tv = -ac1.v(x) / ac1.v(xg)", "let ti = -1 / ac2.i(vi) - 1",
        "let tl = (tv * ti - 1) / (tv + ti + 2)", "wrdata waves.txt tl", 'echo "done = 1"', ".endc"])
    d = run(body, point)["waves"]
    return d[:, 0], d[:, 1] + 1j * d[:, 2]


def margin(f, t):
    mag = np.abs(t)
    ph = np.degrees(np.unwrap(np.angle(t)))
    on = mag >= 1
    return 20 * np.log10(mag[0]), 180 + ph[on].min(), f[np.nonzero(on)[0][-1]]


def study_loop():
    log("loop: phase margin (least 180 + phase where |T| >= 1) against the capacitor on x")
    for cx in (0, 5, 10, 20):
        row = []
        for c, pt in CORNERS.items():
            dc, pm, fu = margin(*loop_gain(bias(dict(cx=cx)), pt))
            row.append(f"{c} {dc:.0f} dB {pm:.0f} deg {fu / 1e6:.1f} MHz")
        log(f"  W {cx} L 1 ({cx * 7.1:.0f} fF): " + " | ".join(row))


def power_up(bias_text, point, ramp=100e-9, t_end=3e-6):
    """VDD from 0 over `ramp`; returns (VBN at the end, settling time after VDD's 90%, s)."""
    lines = [bias_text, f"VDD vdd 0 pwl 0 0 {ramp} {{vdd}}", "XB vbn vdd 0 sa_bias"]
    lines += [mos(f"MT{i}", "0", "vbn", "0", "0", "nfet_01v8", DEFAULT["wt"], DEFAULT["lt"]) for i in range(16)]
    lines += [f".tran 1n {t_end} uic", ".control", "save v(vbn)", "run", "wrdata waves.txt v(vbn)",
              'echo "done = 1"', ".endc"]
    d = run("\n".join(lines), point)["waves"]
    t, v = d[:, 0], d[:, 1]
    final = v[-1]
    out = np.nonzero(np.abs(v - final) > 0.01 * final)[0]
    return final, (t[out[-1]] if len(out) else 0) - 0.9 * ramp


def study_startup():
    log("startup: standing current of the start-up pull-up (pfet W 0.42) with VBN at its level")
    for gate, length in [("vss", 20), ("vbn", 10), ("vbn", 20)]:
        row = []
        for c, pt in CORNERS.items():
            with_su = tails_op(bias(dict(su_gate=gate, su_l=length)), pt, DEFAULT["wt"], DEFAULT["lt"])
            without = tails_op(bias(dict(startup=False)), pt, DEFAULT["wt"], DEFAULT["lt"])
            row.append(f"{c} {(with_su['ibias'] - without['ibias']) * 1e3:.0f} nA")
        log(f"  gate on {gate}, L {length}: " + " ".join(row))
    log("startup: power-up over 100 ns, 16 tails on VBN: VBN at 3 us and its settling after VDD's 90%")
    for label, p in [("with start-up", {}), ("without start-up", dict(startup=False))]:
        row = []
        for c, pt in CORNERS.items():
            final, ts = power_up(bias(p), pt)
            row.append(f"{c} {final:.3f} V {ts * 1e9:.0f} ns")
        log(f"  {label}: " + " | ".join(row))


def study_check(points, title):
    log(f"{title}: committed cells; tail in a sense_amp with SAE high, inputs at the read's lowest level")
    b = committed_bias()
    for c, pt in points.items():
        r = amp_op(b, sense_amp(), pt, VCM_READ[c])
        idle = f"  idle {VCM_IDLE[c]} V: {amp_op(b, sense_amp(), pt, VCM_IDLE[c])['itail']:.1f} uA" if c in VCM_IDLE else ""
        log(f"  {c:13s} {pt[0]} {pt[1]} V {pt[2]:>3} C res {pt[3]:4s}: VBN {r['vbn']:.3f} V, bias {r['ibias']:.2f} uA,"
            f" tail {r['itail']:.1f} uA at {VCM_READ[c]} V (VDS {r['vds']:.0f} mV, Vdsat {r['vdsat']:.0f} mV){idle}")
    log(f"{title}: power-up over 100 ns (16 tails on VBN) and the reference's loop")
    for c, pt in points.items():
        final, ts = power_up(b, pt, t_end=4e-6)
        dc, pm, fu = margin(*loop_gain(b, pt))
        log(f"  {c:13s}: VBN {final:.3f} V settled within 1% {ts * 1e9:.0f} ns after VDD's 90%;"
            f" loop {dc:.1f} dB, phase margin {pm:.1f} deg, unity {fu / 1e6:.1f} MHz")
    if points is CORNERS:
        log("check: 16 amplifiers fire together: VBN's rise and dip, a tail's mean current while SAE is high")
        for c, pt in points.items():
            v0, up, down, mean = droop(b, pt, VCM_READ[c])
            log(f"  {c}: +{up / v0 * 100:.2f}% {down / v0 * 100:.2f}%, tail {mean:.1f} uA")


IC_NODES = ["vbn", "x", "xcore.pg", "xcore.g", "xcore.su"] + [f"xcore.d{i}" for i in range(1, 12)] \
    + [f"xcore.r{i}" for i in range(1, 8)]


def amps_off(n=16):
    """n sense_amps on VBN with SAE low through 1 kOhm and inputs on VDD through 1 kOhm."""
    lines = ["RIN vdd in 1k", "VSAE saes 0 0"]
    for i in range(n):
        lines += [f"RS{i} saes sae{i} 1k", f"XSA{i} in in sae{i} sae{i} vbn out{i} vdd 0 sense_amp", f"CO{i} out{i} 0 3f"]
    return "\n".join(lines)


def bias_nodes(point):
    """Operating point of the committed bias's named nodes (IC_NODES), V."""
    net = lambda n: "v(vbn)" if n == "vbn" else f"v(xb.{n})"
    body = "\n".join([committed_bias(), sense_amp(), "VDD vdd 0 {vdd}", "XB vbn vdd 0 sa_bias", amps_off(),
                      ".control", "op"] + [f'echo "n{i} = $&{net(n)}"' for i, n in enumerate(IC_NODES)]
                     + ['echo "done = 1"', ".endc"])
    r = run(body, point)
    return {n: r[f"n{i}"] for i, n in enumerate(IC_NODES)}


def settle_from(point, ic, t_end=2e-6):
    """VDD on from 0 (its node at VDD too, so it couples no step) with the bias's nodes at `ic`
    (uic): ns until VBN stays within 1% and 0.1% of its value at t_end, and VBN's largest
    excursion from that value (V)."""
    net = lambda n: "v(vbn)" if n == "vbn" else f"v(xb.{n})"
    body = "\n".join([committed_bias(), sense_amp(), "VDD vdd 0 {vdd}", "XB vbn vdd 0 sa_bias", amps_off(),
                      ".ic v(vdd)={vdd} " + " ".join(f"{net(n)}={v:.3f}" for n, v in ic.items()),
                      f".tran 0.1n {t_end} uic", ".control", "save v(vbn)", "run", "wrdata waves.txt v(vbn)",
                      'echo "done = 1"', ".endc"])
    d = run(body, point)["waves"]
    t, v = d[:, 0], d[:, 1]
    final = v[-1]
    res = []
    for tol in (0.01, 0.001):
        out = np.nonzero(np.abs(v - final) > tol * final)[0]
        res.append(t[out[-1]] * 1e9 if len(out) else 0.0)
    return res[0], res[1], float(np.max(np.abs(v - final)))


def study_ic():
    log("ic: the bias's nodes at the operating point (V; node names inside an sa_bias instance)")
    table = {c: bias_nodes(pt) for c, pt in CORNERS.items()}
    log("  " + " ".join(f"{n:>9s}" for n in ["corner"] + IC_NODES))
    for c, row in table.items():
        log("  " + f"{c:>9s} " + " ".join(f"{row[n]:9.3f}" for n in IC_NODES))
    shared = {n: (table["ss"][n] + table["fs"][n]) / 2 for n in IC_NODES}
    log("  " + f"{'ss+fs':>9s} " + " ".join(f"{shared[n]:9.3f}" for n in IC_NODES))
    log("ic: VDD on at 0 with v(vdd) and the nodes at those values (uic): time to VBN within 1% and 0.1%")
    for c, pt in CORNERS.items():
        t1, t01, peak = settle_from(pt, {n: round(v, 3) for n, v in table[c].items()})
        line = f"  {c}: own values {t1:.1f} ns, {t01:.1f} ns (largest step {peak * 1e3:.1f} mV)"
        if c in ("ss", "fs"):
            t1, t01, peak = settle_from(pt, {n: round(v, 3) for n, v in shared.items()})
            line += f"; shared ss+fs values {t1:.1f} ns, {t01:.1f} ns (largest step {peak * 1e3:.1f} mV)"
        log(line)


STUDIES = {
    "mirror": study_mirror, "tail": study_tail, "core": study_core, "follower": study_follower,
    "tune": study_tune, "decap": study_decap, "loop": study_loop, "startup": study_startup, "ic": study_ic,
    "check": lambda: study_check(CORNERS, "check"), "crossings": lambda: study_check(CROSSINGS, "crossings"),
}


def main(argv):
    names = list(STUDIES) if argv == ["all"] else argv
    if not names or any(n not in STUDIES for n in names):
        sys.exit(__doc__)
    for n in names:
        STUDIES[n]()


if __name__ == "__main__":
    main(sys.argv[1:])
