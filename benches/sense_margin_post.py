#!/usr/bin/env python3
"""Figures of the sense_margin bench, from SIGNOFF_DIR/sense1.txt and sense0.txt.

Each file is one read of the stored bit in its name, with SAE at the delay at which this sample's
cell gave a 120 mV split. A read is wrong unless the sense output stands at or above 90% of VDD
(1) or at or below 10% (0) when REL falls, with LE, the latch's capture (SAE falls first, and x
holds its level until then). Prints a line and its figures for each read, then errors,
the count of wrong reads.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402

FLOOR_MV = 120.0
TOLERANCE_MV = 2.0


def read(path, bit, vdd):
    waves = m.load_wrdata(path)
    t = m.wave(waves, "time")
    t_wl = m.crossing(t, m.wave(waves, "v(wl)"), vdd / 2, "rise")
    t_on, _ = m.sae_window(waves, "v(sae)", vdd, t_wl, t[-1])
    _, t_off = m.sae_window(waves, "v(rel)", vdd, t_wl, t[-1])
    split = m.split_mv(waves, "v(bla)", "v(blan)", "v(sae)", bit, vdd, t_wl, t[-1])
    t_start = m.crossing(t, m.wave(waves, "v(wl)"), 0.1 * vdd, "rise")
    start = m.value_at(t, m.wave(waves, "v(bla)"), t_start)
    if abs(split - FLOOR_MV) > TOLERANCE_MV:
        raise m.MeasureError(f"read of {bit}: split at SAE {split:.1f} mV, not held at the floor")
    right, settle = m.sense_read(waves, "v(out)", bit, vdd, t_on, t_off)
    out = m.wave(waves, "v(out)")
    win = (t >= t_on) & (t <= t_off)
    figures = {
        f"v_start_{bit}_v": start,
        f"wl_to_sae_{bit}_ns": 1e9 * (t_on - t_wl),
        f"split_{bit}_mv": split,
    }
    if right:
        figures[f"sae_to_settle_{bit}_ns"] = 1e9 * (settle - t_on)
    if bit == 0:
        figures["out_peak_0_mv"] = 1e3 * float(np.max(out[win]))
    end = m.value_at(t, out, t_off)
    verdict = "right" if right else f"WRONG, out at {end:.3f} V at the capture"
    print(f"read of {bit}: {verdict}; split at SAE {split:.1f} mV, {1e9 * (t_on - t_wl):.3f} ns "
          f"after the wordline; capture {1e9 * (t_off - t_on):.3f} ns after SAE")
    return right, figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ["SIGNOFF_DIR"]
    wrong = 0
    for bit in (1, 0):
        right, figures = read(os.path.join(folder, f"sense{bit}.txt"), bit, vdd)
        wrong += not right
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    print(f"errors = {wrong}")


if __name__ == "__main__":
    try:
        main()
    except m.MeasureError as e:
        sys.exit(f"sense_margin_post: {e}")
