#!/usr/bin/env python3
"""Figure of the write bench (jiaport_crit), from SIGNOFF_DIR/write.txt and benches/gen/write.expect.

For every write of the critical row (columns 15 and 14 written opposite bits, so both polarities
at once, while the other port reads that row): the writing port's wordline 50% rise to both
storage nodes of the cell within 10% of their rails. Prints a line per case and t_write_ns, the
longest.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    with open(argv[1]) as f:
        lines = [x.split() for x in f if x.strip() and not x.startswith("#")]
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "write.txt"))
    cases = {}
    for f in lines:
        if f[0] != "write":
            continue
        p, te, row, b15, b14 = f[1], float(f[2]), int(f[3]), int(f[4]), int(f[5])
        for col, bit in ((15, b15), (14, b14)):
            cell = f"v(xdut.xarr.x_r{row}_c{col}"
            cases[f"{p}@{te * 1e9:.1f}ns_col{col}_bit{bit}"] = m.write_ns(
                waves, f"v(xdut.wl{p}{row})", cell + ".q)", cell + ".qb)", bit, vdd,
                te, te + 8e-9)
    for k, v in cases.items():
        print(f"case {k}: write {v:.3f} ns")
    tw, kw = m.worst(cases, "max")
    print(f"longest write at {kw}")
    print(f"t_write_ns = {tw:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"write_post: {e}")
