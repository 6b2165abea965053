#!/usr/bin/env python3
"""Figure of the write bench (jiaport_crit), from SIGNOFF_DIR/write.txt and benches/gen/write.expect.

For every write of the critical row (columns 15 and 14 written opposite bits, so both polarities
at once, while the other port reads that row, its edge at an offset from the writer's): the
writing port's wordline 50% rise to both storage nodes of the cell within 10% of their rails. A
reader's wordline that rises once the cell stands in that band ends the window (a read disturb,
not the write). Prints a line per case with the reader's offset, the longest, and t_write_ns.
It fails if the writer's wordline at this corner outlasts the readers' latest offset, since the
sweep would then miss a phase.
"""
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import measure as m  # noqa: E402

WINDOW = 8e-9


def read_expect(path):
    """The write lines of write.expect, each as
    (writer, edge_s, row, bit15, bit14, reader, reader_edge_s)."""
    cases = []
    with open(path) as f:
        for line in f:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] != "write" or len(fields) != 8:
                raise m.MeasureError(f"{path}: unparsed line: {line.strip()}")
            try:
                cases.append((fields[1], float(fields[2]), int(fields[3]), int(fields[4]),
                              int(fields[5]), fields[6], float(fields[7])))
            except ValueError as e:
                raise m.MeasureError(f"{path}: unparsed line: {line.strip()}") from e
    if not cases:
        raise m.MeasureError(f"{path} lists no write")
    return cases


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    vdd = float(os.environ["SIGNOFF_VDD"])
    expect = read_expect(argv[1])
    waves = m.load_wrdata(os.path.join(os.environ["SIGNOFF_DIR"], "write.txt"))
    t = m.wave(waves, "time")
    cases = {}
    wl_end = 0.0
    for wp, te, row, b15, b14, rp, tr in expect:
        if wp == rp:
            raise m.MeasureError(f"write at {te:.4g} s: port {wp} cannot read its own write")
        wl_w, wl_r = f"v(xdut.wl{wp}{row})", f"v(xdut.wl{rp}{row})"
        t_wl = m.crossing(t, m.wave(waves, wl_w), vdd / 2, "rise", te, te + WINDOW)
        wl_end = max(wl_end, m.crossing(t, m.wave(waves, wl_w), vdd / 2, "fall", t_wl,
                                        te + WINDOW) - te)

        # the reader's wordline: its start, if after the writer's, bounds the write's window
        r10, r50 = m.wordline_rise(waves, wl_r, vdd, tr, te + WINDOW)
        t_read = r10 if r10 > t_wl else None
        for col, bit in ((15, b15), (14, b14)):
            cell = f"v(xdut.xarr.x_r{row}_c{col}"
            lag = round((r50 - t_wl) * 1e9, 2) + 0.0
            name = (f"{wp} writes, {rp} reads at {(tr - te) * 1e9:+.2f} ns "
                    f"(wordlines {lag:+.2f} ns apart), col{col} bit{bit}")
            cases[name] = m.write_ns(waves, wl_w, cell + ".q)", cell + ".qb)", bit, vdd,
                                     te, te + WINDOW, t_read)
    for k, v in cases.items():
        print(f"case {k}: write {v:.3f} ns")

    # the sweep must reach the writer's wordline's end at this corner
    reach = max(tr - te for _, te, _, _, _, _, tr in expect)
    print(f"writer's wordline falls at most {wl_end * 1e9:.3f} ns after its edge; "
          f"the readers' edges reach {reach * 1e9:+.2f} ns")
    if wl_end > reach + 1e-12:
        raise m.MeasureError("the readers' offsets stop short of the writer's wordline's end: "
                             "raise WRITE_WL_END in scripts/gen_stim.py")
    tw, kw = m.worst(cases, "max")
    print(f"longest write: {kw}")
    print(f"t_write_ns = {tw:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except m.MeasureError as e:
        sys.exit(f"write_post: {e}")
