#!/usr/bin/env python3
"""Count bit errors of a function bench: every expected read bit that came back wrong, is not
settled within 10% of its rail, or was never sampled (the run ended first) is an error.

Usage: func_post.py EXPECT_FILE   (run by signoff after the deck, with SIGNOFF_DIR and SIGNOFF_VDD
set; reads SIGNOFF_DIR/dout.txt written by the deck). Prints `bit_errors = N`.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure  # noqa: E402


def count_errors(waves, expect_lines, vdd):
    t = measure.wave(waves, "time")
    errors = 0
    reads = 0
    for line in expect_lines:
        parts = line.split()
        port, when, want = parts[0], float(parts[1]), [int(b) for b in parts[2:]]
        reads += 1
        for i, b in enumerate(want):
            if when > t[-1]:
                errors += 1  # never sampled: the run ended first
                continue
            v = float(np.interp(when, t, measure.wave(waves, f"v(dout{port}{i})")))
            ok = v >= 0.9 * vdd if b else v <= 0.1 * vdd
            errors += 0 if ok else 1
    return errors, reads


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = [x for x in f if x.strip() and not x.startswith("#")]
    if not lines:
        sys.exit(f"func_post: {argv[1]} lists no read")
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = measure.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "dout.txt"))
    errors, reads = count_errors(waves, lines, vdd)
    print(f"reads checked: {reads}, bits: {reads * 16}")
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except measure.MeasureError as e:
        sys.exit(f"func_post: {e}")
