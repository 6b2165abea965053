#!/usr/bin/env python3
"""Delay table of the kit's 1.8 V devices as static CMOS stages, swept in ngspice.

Each stage is driven by an inverter of its own unit size (a real slope, not a step) and
loaded by h unit-inverter inputs (h = fan-out), plus junctions as drawn. The table gives
the 50%-to-50% rise and fall delays in ps against fan-out at the chosen corners; the row
decoder, timing chain and output latch are sized from it.

Unit sizes (um), chosen so that rise and fall are near equal at tt:
  inv   N 0.5  P 1.0
  nand2 N 1.0  P 1.0   (two N in series)
  nand3 N 1.5  P 1.0   (three N in series)
  nor2  N 0.5  P 2.0   (two P in series)
  invL  N 0.42 P 0.84, L 0.5 (a slow delay cell for the write margin)

Usage: python3 scripts/delay_table.py [--corners tt ss fs] [--fanout 1 2 4 8]
        [--run DIR]
A failed simulation or a missing measure stops the script with a non-zero exit.
"""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

# corner: (process section, supply V, temperature C, resistor and capacitor sections)
CORNERS = {
    "tt": ("tt", 1.8, 25, "nom"),
    "ss": ("ss", 1.62, -40, "high"),
    "ff": ("ff", 1.98, 85, "low"),
    "sf": ("sf", 1.62, 85, "nom"),
    "fs": ("fs", 1.62, -40, "nom"),
}

# gate: (N width, P width, L, number of series N, number of series P)
GATES = {
    "inv": (0.5, 1.0, 0.15, 1, 1),
    "nand2": (1.0, 1.0, 0.15, 2, 1),
    "nand3": (1.5, 1.0, 0.15, 3, 1),
    "nor2": (0.5, 2.0, 0.15, 1, 2),
    "invL": (0.42, 0.84, 0.5, 1, 1),
}


def fet(name, d, g, s, b, kind, w, l):
    a = w * 0.29
    p = 2 * (w + 0.29)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 w={w:g} l={l:g} "
            f"ad={a:.4g} as={a:.4g} pd={p:.4g} ps={p:.4g}\n")


def gate_subckt(gate):
    """The gate as a subcircuit 'in out vdd vss'; unused inputs of NAND tied high, NOR tied low."""
    wn, wp, l, nn, npp = GATES[gate]
    s = f".subckt g_{gate} in out vdd vss\n"
    # series N stack: the switching input at the top (next to the output), the rest tied to vdd
    node = "out"
    for i in range(nn):
        nxt = "vss" if i == nn - 1 else f"n{i}"
        s += fet(f"N{i}", node, "in" if i == 0 else "vdd", nxt, "vss", "nfet", wn, l)
        node = nxt
    # parallel P for a NAND (the others tied to vdd, so off); series P for a NOR
    if npp == 1:
        s += fet("P0", "out", "in", "vdd", "vdd", "pfet", wp, l)
        for i in range(1, nn):
            s += fet(f"P{i}", "out", "vdd", "vdd", "vdd", "pfet", wp, l)
    else:
        node = "out"
        for i in range(npp):
            nxt = "vdd" if i == npp - 1 else f"p{i}"
            s += fet(f"P{i}", node, "in" if i == 0 else "vss", nxt, "vdd", "pfet", wp, l)
            node = nxt
        # the other N of the NOR (input tied low) adds its drain to the output
        s += fet("N9", "out", "vss", "vss", "vss", "nfet", wn, l)
    return s + f".ends g_{gate}\n"


def header(corner):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/continuous")
    proc, _, _, rc = CORNERS[corner]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for f in (f"parameters_fet_{proc}", f"parameters_res_{rc}", f"parameters_cap_{rc}",
              "models_global", "models_fet"):
        lines.append(f".include {kit}/{f}.spice")
    return "\n".join(lines) + "\n"


def deck(gate, corner, fo):
    proc, vdd, temp, _ = CORNERS[corner]
    s = f"* delay of {gate} at fan-out {fo}, corner {corner}\n" + header(corner)
    s += gate_subckt("inv") + (gate_subckt(gate) if gate != "inv" else "")
    s += f".temp {temp}\nvdd vdd 0 {vdd}\n"
    s += f"vin src 0 pulse(0 {vdd} 0.2n 50p 50p 1.5n 3n)\n"
    # driver: a unit stage of the same gate (its own slope), then the stage under test
    s += f"xdrv src a vdd 0 g_{gate}\nxdut a y vdd 0 g_{gate}\n"
    for i in range(fo):
        s += f"xl{i} y l{i} vdd 0 g_inv\n"
    half = vdd / 2
    s += ".control\nset num_threads=1\ntran 2p 3.2n\n"
    # a falls at 0.2n+ (driver inverts), so y rises first: tplh, then tphl
    s += f"meas tran tplh trig v(a) val={half} fall=1 targ v(y) val={half} rise=1\n"
    s += f"meas tran tphl trig v(a) val={half} rise=1 targ v(y) val={half} fall=1\n"
    s += "echo \"tplh_s = $&tplh\"\necho \"tphl_s = $&tphl\"\n.endc\n.end\n"
    return s


def run(args, gate, corner, fo):
    path = os.path.join(args.run, f"dt_{gate}_{corner}_{fo}.sp")
    with open(path, "w") as f:
        f.write(deck(gate, corner, fo))
    r = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, cwd=args.run)
    out = r.stdout + r.stderr
    vals = dict(re.findall(r"^(tplh_s|tphl_s) = ([-+0-9.eE]+)\s*$", out, re.M))
    if r.returncode != 0 or len(vals) != 2 or "failed" in out.lower():
        sys.exit(f"delay_table: {path} failed (rc {r.returncode}):\n{out[-2000:]}")
    return gate, corner, fo, float(vals["tplh_s"]) * 1e12, float(vals["tphl_s"]) * 1e12


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", nargs="+", default=["tt", "ss", "fs"], choices=list(CORNERS))
    ap.add_argument("--fanout", nargs="+", type=int, default=[1, 2, 4, 8])
    ap.add_argument("--gates", nargs="+", default=list(GATES), choices=list(GATES))
    ap.add_argument("--run", default="/tmp/run_delay_table")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice processes at a time (one thread each)")
    args = ap.parse_args()
    os.makedirs(args.run, exist_ok=True)
    with open(os.path.join(args.run, ".spiceinit"), "w") as f:
        f.write("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    jobs = [(g, c, h) for g in args.gates for c in args.corners for h in args.fanout]
    with ThreadPoolExecutor(args.jobs) as ex:
        rows = list(ex.map(lambda j: run(args, *j), jobs))
    print(f"{'gate':6s} {'corner':6s} {'fo':>3s} {'tplh_ps':>8s} {'tphl_ps':>8s} {'avg_ps':>7s}")
    for g, c, h, lh, hl in rows:
        print(f"{g:6s} {c:6s} {h:3d} {lh:8.1f} {hl:8.1f} {(lh + hl) / 2:7.1f}")


if __name__ == "__main__":
    main()
