#!/usr/bin/env python3
"""Type out the stimuli, initial cell states and expected results of jiaport's macro benches.

Usage: gen_stim.py OUTDIR

Every input pin is driven by an ideal PWL source through 1 kOhm with 100 ps edges (levels in
{vdd}). Each port's clock rises at the edge times listed for it (50% point) and stays high 4 ns;
a port's inputs change 4 ns before each of its edges. Files written (all generated, not
hand-written):

  dut.spice, dut_crit.spice   the macro (jiaport, or jiaport_crit) as XDUT on the benches' nets,
  dut_e.spice                 jiaport_e (each block's VDD on its own pin) for the energy bench,
                              each DOUT loaded by a sky130_fd_sc_hd__inv_1 input and 10 fF
  BENCH.stim.spice            sources and `.param t_end`
  BENCH.ic.spice              .ic of the cells' storage nodes where the bench needs known data
                              (standby: with .nodeset of the sense bias, for the operating point
                              that it starts from)
  BENCH.expect                the bench's expected events, read by its post script
  read.seq                    the read bench's sequence for the model's testbench
                              (benches/model_tb.sv): cell words, reset, each port's edges

Benches: func_tt (1024 read bits: checkerboard, inverse and walking one; A writes while B reads),
func_corners (512 read bits: checkerboard and inverse, then 20 ns more of idle), read and write
(on jiaport_crit: row 15 is the critical row, columns 15 and 14 its full-cell columns, storing
opposite bits, each with the other cells of its column opposite, set by .ic), leakage (the array
alone, a checkerboard set by .ic), energy (every row written, then port A reads words whose 16
bits all toggle), model_char (the model's block runs on jiaport_crit: both ports read, write
and read again on one edge), standby (the whole macro idle after the reset release, clocks
stopped, a checkerboard, then two reads on both ports), cell_write_phase (the controls of
cell_write's column pair, port B's read at every phase of port A's write). Whole-macro benches
write every row before they measure rather than set 512 storage nodes by .ic, whose operating
point took about 6 minutes against 45 s without it.
"""
import sys

T = 10e-9           # 100 MHz
T0 = 20e-9          # first clock edge; RST_N rises at 15 ns; two edges release the reset flops
EDGE = 100e-12
SETUP = 4e-9
HIGH = 4e-9
NCOL = 16
NROW = 16
CRIT_ROW = 15
CRIT_COLS = (15, 14)   # full-cell columns of jiaport_crit; 15 is the far end of every line


def bits(word):
    return [(word >> i) & 1 for i in range(NCOL)]


def checker(row, inv=False):
    w = 0x5555 if row % 2 == 0 else 0xAAAA
    return w ^ 0xFFFF if inv else w


class Port:
    """One port's sequence: a list of (edge time, op); op is None (EN low), ('r', row) or
    ('w', row, word)."""

    def __init__(self, name):
        self.name = name
        self.edges = []

    def at(self, t, op=None):
        if self.edges and t - self.edges[-1][0] < T - 1e-12:
            raise ValueError(f"port {self.name}: edges closer than one period at {t}")
        self.edges.append((t, op))


def pwl(name, events):
    """events: (time, level) from time 0; each change takes EDGE."""
    pts = [(0.0, events[0][1])]
    lvl_prev = events[0][1]
    for t, lvl in events[1:]:
        if lvl == lvl_prev:
            continue
        if t < pts[-1][0] + EDGE:
            raise ValueError(f"{name}: overlapping edges at {t}")
        pts += [(t, lvl_prev), (t + EDGE, lvl)]
        lvl_prev = lvl
    body = " ".join(f"{t * 1e9:.4f}n {'{vdd}' if v else '0'}" for t, v in pts)
    return f"V{name} {name}_s 0 PWL({body})\nR{name} {name}_s {name} 1k"


def stim(ports, rst_events, t_end):
    out = [f".param t_end={t_end * 1e9:.2f}n", pwl("rst_n", rst_events)]
    for p in ports:
        n = p.name
        clk = [(0, 0)]
        en, we = [(0, 0)], [(0, 0)]
        addr = [[(0, 0)] for _ in range(4)]
        din = [[(0, 0)] for _ in range(NCOL)]
        for t, op in p.edges:
            clk += [(t - EDGE / 2, 1), (t + HIGH - EDGE / 2, 0)]
            tc = t - SETUP
            if op is None:
                en.append((tc, 0))
                continue
            en.append((tc, 1))
            we.append((tc, 1 if op[0] == "w" else 0))
            for i in range(4):
                addr[i].append((tc, (op[1] >> i) & 1))
            if op[0] == "w":
                for i, b in enumerate(bits(op[2])):
                    din[i].append((tc, b))
        if p.edges:
            en.append((p.edges[-1][0] + HIGH + 1e-9, 0))
        out.append(pwl(f"clk{n}", clk))
        out.append(pwl(f"en{n}", en))
        out.append(pwl(f"we{n}", we))
        out += [pwl(f"addr{n}{i}", addr[i]) for i in range(4)]
        out += [pwl(f"din{n}{i}", din[i]) for i in range(NCOL)]
    return "\n".join(out) + "\n"


def idle_ports(ta=(), tb=()):
    a, b = Port("a"), Port("b")
    for t in ta:
        a.at(t)
    for t in tb:
        b.at(t)
    return a, b


RST = [(0, 0), (15e-9, 1)]
# The macro benches start powered up, with the sense bias settled (bias.ic.spice), so RST_N's
# power-up wait (the README's 2 us) is not simulated; each starts with a 15 ns reset.
PWR_RST = 15e-9

# The sense bias's settled node voltages (V) at each corner, from `python3 scripts/bias_sizing.py
# ic` (the bias's operating point): vbn, x, then inside xcore pg, g, su, d1 to d11, r1 to r7.
BIAS_NODES = (["vbn", "x"] + [f"xcore.{n}" for n in ("pg", "g", "su")]
              + [f"xcore.d{i}" for i in range(1, 12)] + [f"xcore.r{i}" for i in range(1, 8)])
BIAS_OP = {
    "tt": (0.707, 1.182, 1.267, 0.689, 0.001, 0.102, 0.075, 0.059, 0.047, 0.038, 0.031, 0.024,
           0.018, 0.013, 0.008, 0.004, 0.603, 0.517, 0.431, 0.345, 0.259, 0.172, 0.086),
    "ss": (0.763, 1.335, 0.893, 0.738, 0.000, 0.088, 0.064, 0.050, 0.040, 0.033, 0.026, 0.021,
           0.016, 0.011, 0.007, 0.003, 0.646, 0.554, 0.461, 0.369, 0.277, 0.185, 0.092),
    "ff": (0.660, 1.044, 1.627, 0.647, 0.008, 0.117, 0.086, 0.068, 0.055, 0.044, 0.036, 0.028,
           0.021, 0.015, 0.010, 0.005, 0.566, 0.485, 0.404, 0.323, 0.242, 0.162, 0.081),
    "sf": (0.627, 1.002, 1.066, 0.619, 0.001, 0.114, 0.084, 0.066, 0.053, 0.043, 0.035, 0.027,
           0.021, 0.015, 0.009, 0.005, 0.541, 0.464, 0.387, 0.309, 0.232, 0.155, 0.077),
    "fs": (0.789, 1.370, 1.103, 0.758, 0.000, 0.089, 0.065, 0.051, 0.041, 0.033, 0.027, 0.021,
           0.016, 0.011, 0.007, 0.004, 0.663, 0.569, 0.474, 0.379, 0.284, 0.190, 0.095),
}
# A deck sees only {vdd} and the kit's parameters: the supply and the corner's NMOS threshold
# shift (tt 0, ss +0.015, ff -0.015, sf -0.027, fs +0.027 V) pick the row.
VTH = "sw_vth0_sky130_fd_pr__nfet_01v8"


def bias_ic(supplies, card=".ic"):
    """.ic (or .nodeset) of both ports' bias nodes at the corner's settled values, and of the
    supply nodes if any are named."""
    out = [f"{card} " + " ".join(f"v({n})={{vdd}}" for n in supplies)] if supplies else []
    for i, node in enumerate(BIAS_NODES):
        v = {c: BIAS_OP[c][i] for c in BIAS_OP}
        expr = (f"{{vdd > 1.9 ? {v['ff']} : vdd > 1.7 ? {v['tt']} : {VTH} < -0.01 ? {v['sf']} : "
                f"{VTH} > 0.02 ? {v['fs']} : {v['ss']}}}")
        for p in "ab":
            net = f"xdut.vbn{p}" if node == "vbn" else f"xdut.xbias{p}.{node}"
            out.append(f"{card} v({net})={expr}")
    return "\n".join(out) + "\n"
IDLE = 20e-9        # func_corners: idle added after its last cycle
IDLE_WINDOW = 10e-9


def ic_lines(states, cols=range(NCOL), array="xdut.xarr", card=".ic"):
    """.ic (or .nodeset) of q and qb for {(row, col): bit}, in the array instance `array`."""
    out = []
    for (r, c), b in sorted(states.items()):
        if c not in cols:
            continue
        cell = f"{array}.x_r{r}_c{c}"
        out.append(f"{card} v({cell}.q)={'{vdd}' if b else '0'} v({cell}.qb)={'0' if b else '{vdd}'}")
    return "\n".join(out) + "\n"


def func(bench):
    """Function benches: a cycle list run on both ports from the third edge on."""
    a, b = Port("a"), Port("b")
    # both ports on one edge: A's write and B's read of another row overlap fully (the read bench
    # offsets the ports' edges); aligned edges also keep the run's time points few
    skew_b = 0.0
    mem = {}
    expect = []
    lo, hi = range(0, 8), range(8, 16)
    cyc = []

    def w(row, word):
        mem[row] = word
        return ("w", row, word)

    def r(row):
        return ("r", row, mem[row])

    def both(xs, ys):
        for x, y in zip(xs, ys):
            cyc.append((x, y))

    both([w(i, checker(i)) for i in lo], [w(i, checker(i)) for i in hi])
    both([r(i) for i in hi], [r(i) for i in lo])
    if bench == "func_corners":
        both([w(i, checker(i, True)) for i in lo], [w(i, checker(i, True)) for i in hi])
        both([r(i) for i in hi], [r(i) for i in lo])
    else:
        xs, ys = [], []
        for x, y in zip(lo, hi):      # B reads the checkerboard while A writes the inverse
            ys.append(r(y))
            xs.append(w(x, checker(x, True)))
        both(xs, ys)
        xs, ys = [], []
        for x, y in zip(lo, hi):      # A reads the inverse while B writes it
            xs.append(r(x))
            ys.append(w(y, checker(y, True)))
        both(xs, ys)
        both([r(i) for i in hi], [r(i) for i in lo])
        both([w(i, 1 << i) for i in lo], [w(i, 1 << i) for i in hi])   # walking one
        both([r(i) for i in hi], [r(i) for i in lo])
    for k in range(2):
        a.at(T0 + k * T)
        b.at(T0 + skew_b + k * T)
    for k, (x, y) in enumerate(cyc):
        for port, op, t in ((a, x, T0 + (k + 2) * T), (b, y, T0 + skew_b + (k + 2) * T)):
            port.at(t, op[:2] if op[0] == "r" else op)
            if op[0] == "r":
                # sampled 9.5 ns after the edge, just before the port's next edge: function
                # within the cycle (the read bench times the access)
                expect.append(f"{port.name} {t + 9.5e-9:.5e} " + " ".join(map(str, bits(op[2]))))
    t_end = T0 + skew_b + (len(cyc) + 2) * T
    params = ""
    if bench == "func_corners":
        # idle stretch after the last access, clocks stopped: the standby currents are averaged
        # over its last IDLE_WINDOW
        t_end += IDLE
        params = f".param t_idle={(t_end - IDLE_WINDOW) * 1e9:.2f}n\n"
    header = ["# port sample_time_s bit0 ... bit15"]
    return params + stim([a, b], RST, t_end), None, header + expect, len(cyc)


def crit_states():
    """Row 15 holds 1 in column 15 and 0 in column 14; every other row the opposite."""
    st = {}
    for r in range(NROW):
        st[(r, 15)] = 1 if r == CRIT_ROW else 0
        st[(r, 14)] = 0 if r == CRIT_ROW else 1
    return st


def crit_word(row):
    """The word the full-cell columns hold in `row` (other columns hold fixed load cells)."""
    st = crit_states()
    return sum(st[(row, c)] << c for c in CRIT_COLS)


def read_bench():
    """Read cases on jiaport_crit, one per line of read.expect:
    kind port edge_s row bit15 bit14 split access
    split=1: the read's data has the other cells of each full column opposite (worst case);
    access=1: DOUT14 and DOUT15 both toggle at this read, so it is timed.
    Other lines: 'aggr port edge_s row' for the other port's opposing write; 'reset t0 t1'."""
    a, b = Port("a"), Port("b")
    ex = []
    opp = 1 << 14          # row 3 written with column 15 = 0, column 14 = 1: drives BL15 and BLN14
    # the macro starts powered up with its bias settled (bias.ic.spice); RST_N is released at
    # 15 ns and the first clock edge comes 5 ns later
    t0 = PWR_RST + 5e-9
    for t in (t0, t0 + T):                     # reset release
        a.at(t)
        b.at(t)

    def rd(port, tt, row, split, access):
        port.at(tt, ("r", row))
        w = crit_word(row)
        ex.append(f"read {port.name} {tt:.5e} {row} {(w >> 15) & 1} {(w >> 14) & 1} {split} {access}")

    def wr(port, tt, row, word):
        port.at(tt, ("w", row, word))
        ex.append(f"aggr {port.name} {tt:.5e} {row}")

    def slot(k, off):
        return t0 + k * T + off

    ns = 1e-9
    # both ports read the critical row on the same edge (both wordlines high); DOUT15 rises
    rd(a, slot(2, 0), 15, 1, 0)
    rd(b, slot(2, 0), 15, 1, 0)
    # both read row 14: DOUT15 falls, DOUT14 rises
    rd(a, slot(3, 0), 14, 0, 1)
    rd(b, slot(3, 0), 14, 0, 1)
    # A reads row 15 while B writes opposing data to row 3 of the column, B's edge 0.5 ns later
    rd(a, slot(4, 0), 15, 1, 1)
    wr(b, slot(4, 0.5 * ns), 3, opp)
    # B reads row 15 while A writes opposing data, A's edge 0.5 ns later
    rd(b, slot(5, 0.5 * ns), 15, 1, 1)
    wr(a, slot(5, 1.0 * ns), 3, opp)
    rd(a, slot(6, 1.0 * ns), 14, 0, 1)
    rd(b, slot(6, 1.0 * ns), 14, 0, 1)
    # A reads row 15 with B's opposing write 0.5 ns before A's edge
    rd(a, slot(7, 1.5 * ns), 15, 1, 1)
    wr(b, slot(7, 1.0 * ns), 3, opp)
    # B reads row 15 with A's opposing write 0.5 ns before B's edge
    rd(b, slot(8, 2.0 * ns), 15, 1, 1)
    wr(a, slot(8, 1.5 * ns), 3, opp)
    # RST_N pulsed low for 10 ns (the stated minimum) and released; the first permitted edge
    # reads row 15 (a one in column 15 after the reset's zero)
    r0, r1 = slot(9, 3 * ns), slot(10, 3 * ns)
    ex.append(f"reset {r0:.5e} {r1:.5e}")
    rst = [(0, 0), (PWR_RST, 1), (r0, 0), (r1, 1)]
    for k in (10, 11, 12):           # an edge inside reset, then the two release edges
        a.at(slot(k, 2 * ns))
        b.at(slot(k, 2 * ns))
    rd(a, slot(13, 2 * ns), 15, 1, 0)
    rd(b, slot(13, 2.5 * ns), 15, 1, 0)
    t = slot(13, 3 * ns)
    t_end = t + T
    read_bench.sequence = sequence([a, b], rst, t_end)
    return stim([a, b], rst, t_end), ic_lines(crit_states(), CRIT_COLS), ex, None


def crit_full_word(row):
    """The whole word of `row` in jiaport_crit: the full-cell columns' bits, and each load
    cell's rail-tied bit (bitcell_load, 1 where row + column is odd)."""
    w = crit_word(row)
    for c in range(NCOL):
        if c not in CRIT_COLS and (row + c) % 2:
            w |= 1 << c
    return w


def sequence(ports, rst_events, t_end):
    """A bench's sequence as text for the model's testbench: the words of jiaport_crit, RST_N's
    levels, each port's edges (op n, r or w, row, word) and the pins' timing, times in ns."""
    out = [f"timing {SETUP * 1e9:.4f} {HIGH * 1e9:.4f} {t_end * 1e9:.4f}"]
    out += [f"init {r} {crit_full_word(r):04x}" for r in range(NROW)]
    out += [f"rst {t * 1e9:.4f} {lvl}" for t, lvl in rst_events]
    for p in ports:
        for t, op in p.edges:
            if op is None:
                out.append(f"edge {p.name} {t * 1e9:.4f} n 0 0000")
            elif op[0] == "r":
                out.append(f"edge {p.name} {t * 1e9:.4f} r {op[1]} 0000")
            else:
                out.append(f"edge {p.name} {t * 1e9:.4f} w {op[1]} {op[2]:04x}")
    return "\n".join(out) + "\n"


def model_char_bench():
    """The model's block runs on jiaport_crit, both ports on one edge: a read of row 15 after the
    reset (DOUT15 rises), a write of row 3 whose data opposes the next read in both full columns,
    then a read of row 14 (DOUT15 falls, DOUT14 rises) from the written lines' state."""
    a, b = Port("a"), Port("b")
    t0 = PWR_RST + 5e-9
    for t in (t0, t0 + T):                     # reset release
        a.at(t)
        b.at(t)
    for port in (a, b):
        port.at(t0 + 2 * T, ("r", 15))
        port.at(t0 + 3 * T, ("w", 3, 1 << 15))
        port.at(t0 + 4 * T, ("r", 14))
    ex = [f"read {p} {t0 + 2 * T:.5e} 15 1 0 plain" for p in "ab"]
    ex += [f"write {p} {t0 + 3 * T:.5e} 3" for p in "ab"]
    ex += [f"read {p} {t0 + 4 * T:.5e} 14 0 1 after_write" for p in "ab"]
    t_end = t0 + 5 * T                     # a whole cycle for the last read
    rst = [(0, 0), (PWR_RST, 1)]
    return stim([a, b], rst, t_end), ic_lines(crit_states(), CRIT_COLS), ex, None


# The writer's wordline falls at most 3.99 ns after its clock edge (50% points), at ss in the
# write bench on commit 3b1e3e4. The reading port's edge is swept from 0.5 ns before the writer's
# to the first step at or past that, one stimulus for every corner; write_post checks the end at
# the corner it runs.
WRITE_WL_END = 3.99e-9
READER_FIRST = -0.5e-9
READER_STEP = 0.25e-9


def reader_offsets():
    """The reading port's edge less the writer's, from READER_FIRST to WRITE_WL_END or past it."""
    n = 0
    while READER_FIRST + n * READER_STEP < WRITE_WL_END - 1e-12:
        n += 1
    return [READER_FIRST + k * READER_STEP for k in range(n + 1)]


def write_bench():
    """Write cases on jiaport_crit: 'write port edge_s row bit15 bit14 reader reader_edge_s', the
    reading port reading that row. Both polarities at once (columns 15 and 14 opposite), both
    port orders, and the reader's edge at every offset of reader_offsets(), so today's cases
    (the reader on the writer's edge and 0.5 ns before it) are among them. Every write flips the
    row, and each port keeps 10 ns between its edges."""
    a, b = Port("a"), Port("b")
    ex = []
    for t in (T0, T0 + T):
        a.at(t)
        b.at(t)
    w0 = crit_word(CRIT_ROW)               # column 15 = 1, column 14 = 0
    w1 = (w0 ^ 0xFFFF) & ((1 << 15) | (1 << 14))
    cur = w0
    t_w = None
    for wp, rp in ((a, b), (b, a)):
        for off in reader_offsets():
            # the writer's edge as early as both ports' last edges allow
            t_w = max(wp.edges[-1][0] + T, rp.edges[-1][0] + T - off)
            word = w1 if cur == w0 else w0
            wp.at(t_w, ("w", CRIT_ROW, word))
            rp.at(t_w + off, ("r", CRIT_ROW))
            ex.append(f"write {wp.name} {t_w:.5e} {CRIT_ROW} {(word >> 15) & 1} {(word >> 14) & 1} "
                      f"{rp.name} {t_w + off:.5e}")
            cur = word
    t_end = t_w + T + 1e-9
    return stim([a, b], RST, t_end), ic_lines(crit_states(), CRIT_COLS), ex, None


# cell_write_phase: the writer as in cell_write (PRE 0.3 ns ahead of its wordline, WDEN with it,
# both back 0.2 ns after it) with its wordline up as long as the macro's write wordline at ss
# (2.53 to 2.63 ns at 50% in the write bench on commit 192cfb7); the reader as the macro's read
# at ss (PRE off 0.40 to 0.47 ns ahead, wordline up 0.27 to 0.37 ns until the kill). The
# reader's precharge returns 0.2 ns after its wordline, not at LE as in the macro, since once its
# wordline has fallen its lines no longer reach the cell. Every case then has 2 ns of precharge.
PHASE_WL_WRITE = 2.6e-9
PHASE_PRE_WRITE = 0.3e-9
PHASE_PRE_READ = 0.4e-9
PHASE_WL_READ = 0.35e-9
PHASE_BACK = 0.2e-9
PHASE_RESTORE = 2.0e-9


def phase_offsets():
    """The reader's wordline less the writer's, from READER_FIRST to PHASE_WL_WRITE or past it."""
    n = 0
    while READER_FIRST + n * READER_STEP < PHASE_WL_WRITE - 1e-12:
        n += 1
    return [READER_FIRST + k * READER_STEP for k in range(n + 1)]


def cell_write_phase_bench():
    """cell_write's column pair with port B's read swept against port A's write, one case an
    offset: 'write t_from_s t_to_s wl_a_s wl_b_s bit_w1' (column w0 writes the other bit). Times
    are 50% points; every write flips both cells."""
    pre_a, pre_b, wl_a, wl_b, wden, d = [(0, 1)], [(0, 1)], [(0, 0)], [(0, 0)], [(0, 0)], [(0, 1)]
    ex = []
    t_start = 1.2e-9
    bit = 1
    for off in phase_offsets():
        lead = max(PHASE_PRE_WRITE, PHASE_PRE_READ - off)
        tw = t_start + lead
        tr = tw + off
        t_stop = max(tw + PHASE_WL_WRITE, tr + PHASE_WL_READ) + PHASE_BACK
        d.append((t_start - 0.5e-9, bit))
        pre_a += [(tw - PHASE_PRE_WRITE, 0), (tw + PHASE_WL_WRITE + PHASE_BACK, 1)]
        wden += [(tw, 1), (tw + PHASE_WL_WRITE + PHASE_BACK, 0)]
        wl_a += [(tw, 1), (tw + PHASE_WL_WRITE, 0)]
        pre_b += [(tr - PHASE_PRE_READ, 0), (tr + PHASE_WL_READ + PHASE_BACK, 1)]
        wl_b += [(tr, 1), (tr + PHASE_WL_READ, 0)]
        t_next = t_stop + PHASE_RESTORE
        ex.append(f"write {t_start - 0.5e-9:.5e} {t_next - 0.5e-9:.5e} {tw:.5e} {tr:.5e} {bit}")
        t_start = t_next
        bit ^= 1
    out = [f".param t_end={(t_start - 0.5e-9) * 1e9:.2f}n"]
    # each edge centred on its time, as in cell_write
    for name, events in (("prea", pre_a), ("preb", pre_b), ("wla", wl_a), ("wlb", wl_b),
                         ("wdena", wden), ("d1", d)):
        out.append(pwl(name, [(t - EDGE / 2 if t else t, v) for t, v in sorted(events)]))
    for name, events in (("prena", pre_a), ("prenb", pre_b), ("d0", d)):
        out.append(pwl(name, [(t - EDGE / 2 if t else t, 1 - v) for t, v in sorted(events)]))
    return "\n".join(out) + "\n", None, ex, None


def write_all(a, b, t0, words):
    """Both ports write all 16 rows (A rows 0-7, B rows 8-15) from edge time t0: 8 cycles.
    Every cell then holds a known value (no cell is left at its metastable operating point)."""
    for k in range(8):
        a.at(t0 + k * T, ("w", k, words[k]))
        b.at(t0 + k * T, ("w", k + 8, words[k + 8]))
    return t0 + 8 * T


def leakage_bench():
    """The array alone holds a checkerboard, set by .ic; there is no access and no stimulus."""
    states = {(r, c): (checker(r) >> c) & 1 for r in range(NROW) for c in range(NCOL)}
    return None, ic_lines(states, array="xarr"), None, None


# standby: RST_N released at 2 ns, each port's two release edges with EN low, then the clocks
# stop; the supply currents are averaged from 30 to 50 ns. The third edge of both ports reads row
# 0 from the bitlines' idle level, and the fourth reads row 1.
STANDBY_RST = 2e-9
STANDBY_EDGES = (5e-9, 15e-9)
STANDBY_WINDOW = (30e-9, 50e-9)
STANDBY_READS = ((55e-9, 0), (65e-9, 1))


def standby_bench():
    """The whole macro idles with its clocks stopped after the reset release, then both ports
    read. It starts from the macro's own operating point, bitlines at their idle level
    (benches/standby.sp): the cells' checkerboard is set by .ic, and both biases' settled levels
    are .nodeset."""
    a, b = idle_ports(STANDBY_EDGES, STANDBY_EDGES)
    states = {(r, c): (checker(r) >> c) & 1 for r in range(NROW) for c in range(NCOL)}
    ic = ic_lines(states) + bias_ic((), card=".nodeset")
    t0, t1 = STANDBY_WINDOW
    expect = ["# window_from_s window_to_s", f"window {t0:.5e} {t1:.5e}",
              "# read port edge_s row bit0 ... bit15"]
    for t, row in STANDBY_READS:
        for port in (a, b):
            port.at(t, ("r", row))
            expect.append(f"read {port.name} {t:.5e} {row} " + " ".join(map(str, bits(checker(row)))))
    t_end = STANDBY_READS[-1][0] + T
    return stim([a, b], [(0, 0), (STANDBY_RST, 1)], t_end), ic, expect, None


def energy_bench():
    """Both ports write every row (row 0 all ones, row 1 all zeros, the rest a checkerboard);
    then port A reads row 0 and row 1 in turn, so every DOUT bit toggles at every read. The
    energy of reads 3 to 6 (one period each, from 1 ns before the edge) is averaged."""
    a, b = Port("a"), Port("b")
    for t in (T0, T0 + T):
        a.at(t)
        b.at(t)
    words = [0xFFFF, 0x0000] + [checker(r) for r in range(2, NROW)]
    t = write_all(a, b, T0 + 2 * T, words)
    ex = []
    for k in range(6):
        a.at(t + k * T, ("r", k % 2))
        if k >= 2:
            ex.append(f"cycle {t + k * T - 1e-9:.5e} {t + (k + 1) * T - 1e-9:.5e}")
    return stim([a, b], RST, t + 6 * T + 1e-9), None, ex, None


# jiaport_e's supply pins, one a block's share of the energy bench (scripts/gen_array.py, SPLIT)
SHARES = ("vdd_ctrl", "vdd_tim", "vdd_dec", "vdd_bias", "vdd_col", "vdd_lat")


def dut(name):
    split = name == "jiaport_e"
    pins = (list(SHARES) if split else ["vdd"]) + ["vddar", "0", "rst_n"]
    for p in "ab":
        pins += [f"clk{p}", f"en{p}", f"we{p}"] + [f"addr{p}{i}" for i in range(4)]
        pins += [f"din{p}{i}" for i in range(NCOL)] + [f"dout{p}{i}" for i in range(NCOL)]
    lines = [f"* {name} on the benches' nets: generated by scripts/gen_stim.py; not hand-written."]
    lines.append("XDUT " + " ".join(pins[:24]))
    for k in range(24, len(pins), 24):
        lines.append("+ " + " ".join(pins[k:k + 24]))
    lines.append(f"+ {name}")
    for p in "ab":
        for i in range(NCOL):
            sup = "vdd_lat" if split else "vdd"
            lines.append(f"XLD{p}{i} dout{p}{i} 0 0 {sup} {sup} ld{p}{i} sky130_fd_sc_hd__inv_1")
            lines.append(f"CW{p}{i} dout{p}{i} 0 10f")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 2:
        sys.exit(__doc__)
    out = argv[1]
    note = "* generated by scripts/gen_stim.py; not hand-written.\n"
    for name, fn in (("jiaport", "dut.spice"), ("jiaport_crit", "dut_crit.spice"),
                     ("jiaport_e", "dut_e.spice")):
        with open(f"{out}/{fn}", "w") as f:
            f.write(dut(name))
    benches = {"func_tt": lambda: func("func_tt"), "func_corners": lambda: func("func_corners"),
               "read": read_bench, "write": write_bench, "leakage": leakage_bench,
               "standby": standby_bench,
               "energy": energy_bench, "model_char": model_char_bench,
               "cell_write_phase": cell_write_phase_bench}
    with open(f"{out}/bias.ic.spice", "w") as f:
        f.write("* sense bias settled, supplies on: " + note[2:] + bias_ic(("vdd", "vddar")))
    with open(f"{out}/bias_e.ic.spice", "w") as f:
        f.write("* sense bias settled, supplies on (jiaport_e): " + note[2:]
                + bias_ic(SHARES + ("vddar",)))
    for bench, make in benches.items():
        st, ic, ex, ncyc = make()
        if st is not None:
            with open(f"{out}/{bench}.stim.spice", "w") as f:
                f.write(f"* {bench} stimuli: " + note[2:] + st)
        if ic is not None:
            what = "cell states and sense bias guesses" if ".nodeset" in ic else "initial cell states"
            with open(f"{out}/{bench}.ic.spice", "w") as f:
                f.write(f"* {bench} {what}: " + note[2:] + ic)
        if ex is not None:
            with open(f"{out}/{bench}.expect", "w") as f:
                f.write(f"# {bench} expected events: generated by scripts/gen_stim.py; not hand-written.\n")
                f.write("\n".join(ex) + "\n")
        if bench == "read":
            with open(f"{out}/read.seq", "w") as f:
                f.write("# read bench sequence for the model: generated by scripts/gen_stim.py; "
                        "not hand-written.\n" + read_bench.sequence)
        extra = f", {ncyc} access cycles" if ncyc else ""
        print(f"gen_stim: {bench}{extra}")


if __name__ == "__main__":
    main(sys.argv)
