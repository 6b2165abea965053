#!/usr/bin/env python3
"""Offset budget of the sense amplifier, from the kit's mismatch constants and the gm/ID tables.

Reads sw_mm_vth0_* (V um) from the kit's models_global.spice at run time; the kit applies each
per device as A / sqrt(W L mult), so a matched pair's difference has sigma A sqrt(2 / (W L)).
Reads the pair, load and tail sizes from cells/sense_amp.spice. Then

    sigma_os^2 = sigma_pair^2 + (gm_load / gm_pair)^2 sigma_load^2 + rest^2
    split floor: sqrt(2) Vov + 6 sigma_os + |systematic| <= 120 mV

with gm/ID of the pair and the load from scripts/gmid.py at tt, each device at ISS/2.
"""
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gmid  # noqa: E402

ROOT = gmid.ROOT
GLOBAL = os.path.join(gmid.LIB, "continuous", "models_global.spice")
CELL = os.path.join(ROOT, "cells", "sense_amp.spice")
ISS = 44e-6            # A, the tail current at tt (simulated: cells/sa_bias.spice 9.2 uA, diode 1:4 by W)
REST = 2.0e-3          # V, the plan's allowance for the rest (tail, inverter, second-order terms)
SYSTEMATIC = 9.1e-3    # V, mean of sa_offset at tt over its 40 samples (the mirror's drain imbalance
                       # against the inverter's trip point); rerun the bench after a size change
FLOOR = 0.120          # V, the specification's bitline split floor


def mismatch_constants():
    a = {}
    with open(GLOBAL) as f:
        for line in f:
            m = re.search(r"sw_mm_vth0_sky130_fd_pr__(\w+)\s*=\s*([0-9.eE+-]+)", line)
            if m:
                a[m.group(1)] = float(m.group(2))
    for need in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8"):
        if need not in a:
            sys.exit(f"budget_offset: sw_mm_vth0 of {need} not found in {GLOBAL}")
    return a


def device(name):
    with open(CELL) as f:
        for line in f:
            if line.split() and line.split()[0] == name:
                model = re.search(r"sky130_fd_pr__(\w+)", line).group(1)
                w = float(re.search(r"\bw=([0-9.]+)", line).group(1))
                length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
                return model, w, length
    sys.exit(f"budget_offset: device {name} not found in {CELL}")


def main():
    a = mismatch_constants()
    pm, pw, pl = device("XMIP")
    lm, lw, ll = device("XMLD")
    pair = gmid.at_id(gmid.table(pm, pl, "tt"), ISS / 2 / pw)
    load = gmid.at_id(gmid.table(lm, ll, "tt"), ISS / 2 / lw)
    s_pair = a[pm] * math.sqrt(2 / (pw * pl))
    s_load = a[lm] * math.sqrt(2 / (lw * ll))
    ratio = (load["gm_id"]) / (pair["gm_id"])      # same current in both: gm ratio = gm/ID ratio
    s_os = math.sqrt(s_pair ** 2 + (ratio * s_load) ** 2 + REST ** 2)
    vov = pair["vov"]
    steer = math.sqrt(2) * vov
    total = steer + 6 * s_os + abs(SYSTEMATIC)
    print("mismatch constants (V um, per device A / sqrt(W L)):",
          ", ".join(f"{k} {v * 1e3:.3f} mV um" for k, v in sorted(a.items())
                    if k in ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_01v8", "pfet_01v8")))
    print(f"pair {pm} W {pw} L {pl} (W L {pw * pl:.2f} um^2): sigma_pair = {s_pair * 1e3:.2f} mV")
    print(f"load {lm} W {lw} L {ll} (W L {lw * ll:.2f} um^2): sigma_load = {s_load * 1e3:.2f} mV")
    print(f"at ID = ISS/2 = {ISS / 2 * 1e6:.1f} uA, tt: pair gm/ID {pair['gm_id']:.1f} /V, Vov {vov * 1e3:.1f} mV;"
          f" load gm/ID {load['gm_id']:.1f} /V; gm_load/gm_pair = {ratio:.2f}")
    print(f"load term {ratio * s_load * 1e3:.2f} mV, rest {REST * 1e3:.1f} mV")
    print(f"sigma_os = {s_os * 1e3:.2f} mV (limit 8, plan 6.2, stretch 5)")
    print(f"split floor: sqrt(2) Vov {steer * 1e3:.1f} + 6 sigma {6 * s_os * 1e3:.1f}"
          f" + |systematic| {abs(SYSTEMATIC) * 1e3:.1f} = {total * 1e3:.1f} mV (at most {FLOOR * 1e3:.0f})")
    print(f"(gm/ID view of the same pair: 2 / (gm/ID) = {2 / pair['gm_id'] * 1e3:.0f} mV, the square-law"
          f" Vov that gives its gm/ID)")
    return 0 if total <= FLOOR and s_os <= 8e-3 else 1


if __name__ == "__main__":
    sys.exit(main())
