#!/usr/bin/env python3
"""Figure of the cell_write_phase bench, from SIGNOFF_DIR/cell_write_phase.txt and
benches/gen/cell_write_phase.expect.

Each case writes row 15 of both columns (column w1 the listed bit, column w0 the other) while
port B reads it, its wordline at an offset from port A's. For each cell, the time from WLA's 50%
rise until both storage nodes stay within 10% of their rails to the case's end; WLB rising once
the cell stands in that band ends the window (a read disturb, not the write). Prints a line per
case and cell with the reader's offset, the longest, and t_write_ns.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402


def read_expect(path):
    """The write lines: (t_from, t_to, wordline A, wordline B, bit of column w1), times in s."""
    cases = []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] != "write" or len(fields) != 6 or fields[5] not in ("0", "1"):
                raise m.MeasureError(f"{path}: unparsed line: {line.strip()}")
            try:
                times = [float(x) for x in fields[1:5]]
            except ValueError as e:
                raise m.MeasureError(f"{path}: unparsed line: {line.strip()}") from e
            cases.append((*times, int(fields[5])))
    if not cases:
        raise m.MeasureError(f"{path} lists no write")
    return cases


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    vdd = float(os.environ["SIGNOFF_VDD"])
    expect = read_expect(argv[1])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "cell_write_phase.txt"))
    t = m.wave(waves, "time")
    cases = {}
    for t_from, t_to, tw, tr, bit in expect:
        t_wl = m.crossing(t, m.wave(waves, "v(wla)"), vdd / 2, "rise", t_from, t_to)
        r10, r50 = m.wordline_rise(waves, "v(wlb)", vdd, t_from, t_to)
        t_read = r10 if r10 > t_wl else None
        for column, b in (("w1", bit), ("w0", 1 - bit)):
            cell = f"v(x{column}.x15"
            offset = round((r50 - t_wl) * 1e9, 2) + 0.0
            name = f"B reads at {offset:+.2f} ns, column {column} writes {b}"
            cases[name] = m.write_ns(waves, "v(wla)", cell + ".q)", cell + ".qb)", b, vdd,
                                     t_from, t_to, t_read)
    for name, value in cases.items():
        print(f"case {name}: {value:.3f} ns")
    longest, name = m.worst(cases, "max")
    print(f"longest: {name}")
    print(f"t_write_ns = {longest:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"cell_write_phase_post: {e}")
