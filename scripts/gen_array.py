#!/usr/bin/env python3
"""Type out jiaport's regular netlists: the cell array with its estimated wire loads
(cells/gen/array.spice), the critical-path array and netlist (array_crit, jiaport_crit), the
top level (jiaport) and its copy with each block's VDD on a pin of its own (jiaport_e, for the
energy bench's shares).

The array is 16 rows x 16 columns of `bitcell` (instances x_r<row>_c<col>: a bench reaches a
stored bit as v(xdut.xarr.x_r3_c5.q)), a replica column at the far end of the wordlines (each
row's cell rail-tied to 1, read by that row's wordline: its pair ends sensing), and two dummy
bitlines, DBLA and DBLB, each with 16 access drains (a dummy column of 16 `bitcell_half`) and a
real bitline's metal. K of those halves have their stored node tied to 0 (input tied to VDDAR) and
read 0 on every access of their port, pulling the dummy bitline down; only their access gates
are on RWLA and RWLB, whose drivers are sized for a real wordline's edge on that lighter load.
A capacitor sets each dummy bitline's load per reading cell.

Wires are capacitors only (no resistance). Bitlines run on metal2 along the column, 48 um (16
cells at a 3 um pitch), each split into NSEG segments; wordlines on metal1 across 16 cell widths.
Track order in one column: BLA BLAN VSS BLB BLBN, then a VSS shield track at the column boundary,
so no bitline of port B lies beside one of port A of the next column; the array's left edge has a
shield track too, so every column sees the same neighbours. Adjacent tracks are joined by
coupling capacitors from the kit's sidewall values; a track beside VSS gets that capacitor to VSS.

Capacitance values: Magic technology file of the kit, sky130A.tech (under
$PDK_ROOT/sky130A/libs.tech/magic), extract section, nominal values, in aF/um^2 (area, to
substrate) and aF/um (perimeter fringe; sidewall, which Magic applies as C * length /
(spacing + offset)). The constants are typed in below and copied into the output's comments.

array_crit is the array with full cells only in the critical column (15, the far end of every
wordline and control line) and its neighbour (14); every other column holds `bitcell_load` (the
four access devices on storage tied to the rails, in a checkerboard), so each wordline and
bitline keeps its real-device load while the netlist sheds 14 x 16 cells' inverters.
jiaport_crit is the top level on array_crit; jiaport the top level on array. The top level:
ctrl (synthesised), per port a timing block, a row decoder, a sense bias and 16 output latches,
16 col_periph and the array; control and data wires as grounded capacitors.

Usage:
  python3 scripts/gen_array.py [OUTDIR]        # writes OUTDIR (default cells/gen)/array.spice,
                                               # array_crit, jiaport, jiaport_crit, jiaport_e
  python3 scripts/gen_array.py --k 4           # four dummy cells on each dummy bitline
  python3 scripts/gen_array.py --print-caps    # prints the per-line capacitances and exits

The arrays need `bitcell`, `bitcell_half` and `bitcell_load` in the deck that includes them.
"""
import argparse
import os
import sys

ROWS = 16
COLS = 16
NSEG = 2                 # segments along the column for each bitline's metal

# Geometry (um): estimates until the cell is drawn.
CELL_PITCH_COL_UM = 3.0  # cell height along the column
CELL_WIDTH_UM = 3.6      # cell width along the row (8T, six metal2 tracks of a column fit in 1.7 um)
BL_WIDTH_UM = 0.14       # metal2 minimum width
BL_SPACE_UM = 0.14       # metal2 minimum spacing: the most coupling the tracks can have
WL_WIDTH_UM = 0.14       # metal1 minimum width

# Kit values, sky130A.tech, extract section (nominal).
M2_AREA_AF_UM2 = 17.5    # defaultareacap allm2 metal2 17.5
M2_FRINGE_AF_UM = 37.76  # defaultperimeter allm2 metal2 37.76
M2_SIDE_AF = 50.0        # defaultsidewall allm2 metal2 50 0.3
M2_SIDE_OFFSET_UM = 0.3
M1_AREA_AF_UM2 = 25.78   # defaultareacap allm1 metal1 25.78
M1_FRINGE_AF_UM = 40.57  # defaultperimeter allm1 metal1 40.57

TRACKS = ["bla", "blan", "vss", "blb", "blbn", "vss"]  # one column; the last is the shield


def bl_length_um():
    return ROWS * CELL_PITCH_COL_UM


def wl_length_um():
    return (COLS + 1) * CELL_WIDTH_UM     # the replica column at the far end


def c_ground_ff(length, width, area, fringe):
    """Area plus both edges' fringe to substrate, fF."""
    return (area * width + 2 * fringe) * length * 1e-3


def c_couple_ff(length):
    """Sidewall coupling of two adjacent metal2 tracks at BL_SPACE_UM, fF."""
    return M2_SIDE_AF / (BL_SPACE_UM + M2_SIDE_OFFSET_UM) * length * 1e-3


def caps():
    lb = bl_length_um()
    lw = wl_length_um()
    return {
        "bl_ground_ff": c_ground_ff(lb, BL_WIDTH_UM, M2_AREA_AF_UM2, M2_FRINGE_AF_UM),
        "bl_couple_ff": c_couple_ff(lb),
        "wl_ground_ff": c_ground_ff(lw, WL_WIDTH_UM, M1_AREA_AF_UM2, M1_FRINGE_AF_UM),
    }


def column_tracks(c):
    """Left to right, the tracks of column c and its boundary shield: net names."""
    return [t if t == "vss" else f"{t}{c}" for t in TRACKS]


def write_wire_caps(f, tracks, prefix, left="vss", seg=NSEG):
    """Capacitors of a row of parallel bitline tracks, each split into `seg` segments.

    tracks: net names left to right ("vss" for a shield); left: the net beside the first track.
    Each signal track gets its ground capacitance; each pair of neighbours a coupling capacitor
    (to VSS where the neighbour is a shield). Returns the number of capacitors written.
    """
    k = caps()
    cg = k["bl_ground_ff"] / seg
    cc = k["bl_couple_ff"] / seg
    n = 0
    seq = [left] + list(tracks)
    for s in range(seg):
        for i, t in enumerate(tracks):
            if t != "vss":
                f.write(f"c{prefix}g_{t}_s{s} {t} vss {cg:.4f}f\n")
                n += 1
        for a, b in zip(seq[:-1], seq[1:]):
            if a == "vss" and b == "vss":
                continue
            f.write(f"c{prefix}c_{a}_{b}_s{s} {a} {b} {cc:.4f}f\n")
            n += 1
    return n


def write_wl_caps(f, nets, prefix, seg=NSEG):
    k = caps()
    cw = k["wl_ground_ff"] / seg
    for net in nets:
        for s in range(seg):
            f.write(f"c{prefix}_{net}_s{s} {net} vss {cw:.4f}f\n")


def ports():
    p = [f"bla{c}" for c in range(COLS)] + [f"blan{c}" for c in range(COLS)]
    p += [f"blb{c}" for c in range(COLS)] + [f"blbn{c}" for c in range(COLS)]
    p += [f"wla{r}" for r in range(ROWS)] + [f"wlb{r}" for r in range(ROWS)]
    p += ["rwla", "rwlb", "dbla", "dblb", "rbla", "rblan", "rblb", "rblbn", "vddar", "vss"]
    return p


def header(f, k, cmdline):
    c = caps()
    f.write(
        "* array: jiaport cell array, 16 x 16 bitcell, dummy bitlines DBLA/DBLB, wire capacitors.\n"
        "* GENERATED FILE, not hand-written: typed out by scripts/gen_array.py\n"
        f"* ({cmdline}); edit the script and run it again, not this file.\n"
        "* Needs bitcell and bitcell_half (cells/bitcell.spice, cells/bitcell_half.spice).\n"
        f"* Dummy bitlines: k = {k} reading cells each (stored 0, gates on rwla / rwlb), "
        f"{ROWS - k} holding 1 with their access terminals on vddar and gates on vss.\n"
        "* Wire capacitance, from the kit's Magic technology file sky130A.tech, extract section,\n"
        "* nominal values (area aF/um^2 to substrate, fringe and sidewall aF/um; sidewall C * L /\n"
        "* (spacing + offset)):\n"
        f"*   metal2 area {M2_AREA_AF_UM2}, fringe {M2_FRINGE_AF_UM}, sidewall {M2_SIDE_AF} "
        f"offset {M2_SIDE_OFFSET_UM} um\n"
        f"*   metal1 area {M1_AREA_AF_UM2}, fringe {M1_FRINGE_AF_UM}\n"
        f"* Bitline: metal2, {bl_length_um():.0f} um ({ROWS} cells at {CELL_PITCH_COL_UM} um), "
        f"{BL_WIDTH_UM} um wide at {BL_SPACE_UM} um spacing,\n"
        f"*   {NSEG} segments: to ground {c['bl_ground_ff']:.3f} fF, to each neighbour "
        f"{c['bl_couple_ff']:.3f} fF (a line has two neighbours)\n"
        f"* Wordline: metal1, {wl_length_um():.1f} um ({COLS + 1} cells at {CELL_WIDTH_UM} um, an "
        f"estimate), {WL_WIDTH_UM} um wide: {c['wl_ground_ff']:.3f} fF to ground\n"
        "* Track order in a column: BLA BLAN VSS BLB BLBN VSS(shield); a VSS shield at the left edge.\n"
        "* Replica column (far end of the wordlines): every row's cell stores 1 on rail-tied halves, so\n"
        "* the addressed row's replica cell pulls RBLAN (RBLBN) exactly as a real cell on that wordline.\n"
    )


CRIT_COLS = (14, 15)      # full-cell columns of array_crit
C_DRAIN_FF = 0.3          # one access device's drain junction on a bitline (W 0.42, ad 0.12 um^2)
# Capacitor on each dummy bitline beside its access drains, its metal and the timing block's
# gates. The split at SAE was set with five reading cells on a line loaded like its port's real
# bitlines (the drawn col_periph's wiring, 33.6 fF on port A and 18.1 fF on port B, and 5 fF for
# the periphery's gates): 81.1 and 65.6 fF. Three cells on 3/5 of that load fall at the same rate
# and draw 3/5 of the charge. The line's own load at k = 3 is 38.6 fF (energy ledger), which
# leaves these.
K_DUMMY = 3
C_DBL_FF = {"a": 10.1, "b": 0.8}


def write_array(f, k=K_DUMMY, cmdline="python3 scripts/gen_array.py", name="array"):
    if not 1 <= k <= ROWS:
        raise ValueError(f"k = {k}: the dummy bitline has {ROWS} cells")
    header(f, k, cmdline)
    if name == "array_crit":
        f.write(f"* array_crit: full cells in columns {CRIT_COLS[0]} and {CRIT_COLS[1]} only; the others "
                "hold bitcell_load\n* (access devices on rail-tied storage, checkerboard).\n")
    p = ports()
    f.write(f".subckt {name}\n")
    for i in range(0, len(p), 12):
        f.write("+ " + " ".join(p[i:i + 12]) + "\n")
    f.write("* cells: row r on wla<r>/wlb<r>, column c on bla<c> blan<c> blb<c> blbn<c>\n")
    for r in range(ROWS):
        for c in range(COLS):
            if name == "array" or c in CRIT_COLS:
                f.write(f"x_r{r}_c{c} bla{c} blan{c} blb{c} blbn{c} wla{r} wlb{r} vddar vss bitcell\n")
            else:
                q, qb = ("vddar", "vss") if (r + c) % 2 else ("vss", "vddar")
                f.write(f"x_r{r}_c{c} bla{c} blan{c} blb{c} blbn{c} wla{r} wlb{r} {q} {qb} vss "
                        "bitcell_load\n")
    f.write("* dummy column: 16 cells (two halves each); the first k cells' stored-0 half (input at\n"
            "* vddar) has its access drains on dbla / dblb and its gates on rwla / rwlb, and reads 0 on\n"
            "* every access; every other half holds 1 with its access terminals on vddar and its gates\n"
            "* on vss (a half storing 1 on dbl would hold it near 0.57 V and slow the detector)\n")
    for r in range(ROWS):
        if r < k:
            f.write(f"x_dum{r}a dq{r} vddar dbla dblb rwla rwlb vddar vss bitcell_half\n")
        else:
            f.write(f"x_dum{r}a dq{r} vss vddar vddar vss vss vddar vss bitcell_half\n")
        f.write(f"x_dum{r}b dqb{r} vss vddar vddar vss vss vddar vss bitcell_half\n")
    f.write("* dummy bitlines: the capacitor that sets their load per reading cell\n")
    for p in "ab":
        f.write(f"cdbl{p}_eq dbl{p} vss {C_DBL_FF[p]:.2f}f\n")
    f.write("* replica column: on each row a 1 held by rail-tied halves (the 0 half pulls rblan, rblbn)\n")
    for r in range(ROWS):
        f.write(f"x_rep{r}a rq{r} vss rbla rblb wla{r} wlb{r} vddar vss bitcell_half\n")
        f.write(f"x_rep{r}b rqb{r} vddar rblan rblbn wla{r} wlb{r} vddar vss bitcell_half\n")
    f.write("* bitline metal: every column, left edge shield first, then the replica column\n")
    n = 0
    for c in range(COLS):
        n += write_wire_caps(f, column_tracks(c), f"c{c}", left="vss")
    n += write_wire_caps(f, ["rbla", "rblan", "vss", "rblb", "rblbn", "vss"], "cr", left="vss")
    f.write("* dummy bitlines: same metal, a VSS track on each side\n")
    n += write_wire_caps(f, ["dbla", "vss", "dblb", "vss"], "d", left="vss")
    f.write("* wordline metal\n")
    write_wl_caps(f, [f"wla{r}" for r in range(ROWS)] + [f"wlb{r}" for r in range(ROWS)]
                  + ["rwla", "rwlb"], "w")
    f.write(f".ends {name}\n")
    return n


# ---- top level ----
PORTS = ("a", "b")
# Estimated wire loads (fF): a control line runs along 16 column pitches (about 60 um of metal1 or
# metal2, about 0.15 fF/um with its fringe); an address or data line from the registers about 50 um.
C_CTRL_FF = 10.0
C_DATA_FF = 8.0


# Supply of each block in jiaport_e, the energy bench's copy of jiaport (one net a block's share).
SPLIT = {"ctrl": "vdd_ctrl", "timing": "vdd_tim", "decoder": "vdd_dec", "bias": "vdd_bias",
         "columns": "vdd_col", "latches": "vdd_lat"}


def write_top(f, name, array, cmdline, split=False):
    add = lambda line: f.write(line + "\n")  # noqa: E731
    sup = SPLIT if split else {k: "vdd" for k in SPLIT}
    pins = list(SPLIT.values()) if split else ["vdd"]
    pins += ["vddar", "vss", "rst_n"]
    for p in PORTS:
        pins += [f"clk{p}", f"en{p}", f"we{p}"] + [f"addr{p}{i}" for i in range(4)]
        pins += [f"din{p}{i}" for i in range(COLS)] + [f"dout{p}{i}" for i in range(COLS)]
    add(f"* {name}: top level of jiaport on `{array}`.")
    add(f"* GENERATED FILE, not hand-written: typed out by scripts/gen_array.py ({cmdline}).")
    if split:
        add("* The netlist of jiaport with each block's VDD on a pin of its own (" +
            ", ".join(f"{v} {k}" for k, v in SPLIT.items()) + "),")
        add("* for the energy bench's shares; the replica column's periphery is in the timing share.")
    add("* Needs jiaport_ctrl (build/ctrl/jiaport_ctrl.spice, made by the Makefile), col_periph and")
    add("* the leaf cells. LE's wire: {0} fF (PRE, PREN, SAE, REL and WDEN are drawn in col_periph); "
        "address and data wires {1} fF.".format(C_CTRL_FF, C_DATA_FF))
    add(f".subckt {name}")
    for i in range(0, len(pins), 12):
        add("+ " + " ".join(pins[i:i + 12]))
    cp = ["rst_n"]
    for p in PORTS:
        cp += [f"clk{p}", f"en{p}", f"we{p}"] + [f"addr{p}{i}" for i in range(4)]
        cp += [f"din{p}{i}" for i in range(COLS)]
        cp += [f"start{p}", f"we{p}_q"] + [f"addr{p}_q{i}" for i in range(4)]
        cp += [f"din{p}_q{i}" for i in range(COLS)] + [f"rst{p}_n"]
    cp += [sup["ctrl"], "vss"]
    add("XCTRL")
    for i in range(0, len(cp), 12):
        add("+ " + " ".join(cp[i:i + 12]))
    add("+ jiaport_ctrl")
    for p in PORTS:
        P = p.upper()
        add(f"* port {P}")
        add(f"XTIM{P} start{p} rst{p}_n we{p}_q rout{p} pre{p} pren{p} wlen{p} rwl{p} kl{p} dbl{p}")
        add(f"+ sae{p} rel{p} le{p} wden{p} {sup['timing']} vss timing")
        add(f"XDEC{P} " + " ".join(f"addr{p}_q{i}" for i in range(4)) + f" wlen{p} kl{p}")
        add("+ " + " ".join(f"wl{p}{r}" for r in range(ROWS)) + f" {sup['decoder']} vss row_decoder")
        add(f"XBIAS{P} vbn{p} {sup['bias']} vss sa_bias")
        for c in range(COLS):
            add(f"XLAT{P}{c} sout{p}{c} le{p} rst{p}_n dout{p}{c} {sup['latches']} vss dout_latch")
        # PRE, PREN, SAE, REL and WDEN run inside the drawn col_periph, whose extracted netlist carries
        # their metal; LE runs along the latches
        add(f"Cw_le{p} le{p} vss {C_CTRL_FF}f")
        for c in range(COLS):
            add(f"Cw_din{p}{c} din{p}_q{c} vss {C_DATA_FF}f")
        for i in range(4):
            add(f"Cw_addr{p}{i} addr{p}_q{i} vss {C_DATA_FF}f")
    add("* columns")
    for c in range(COLS):
        add(f"XCOL{c} bla{c} blan{c} blb{c} blbn{c} prea prena preb prenb saea saeb rela relb vbna vbnb")
        add(f"+ wdena wdenb dina_q{c} dinb_q{c} souta{c} soutb{c} {sup['columns']} vddar vss col_periph")
    add("* replica column: the same periphery on the replica bitlines; its sense outputs end each")
    add("* port's sensing in the timing block. Its write drivers swing the replica pair on each of")
    add("* the port's writes, so the replica amplifier starts a read after a write from the same")
    add("* state as the real ones (common source lifted by the written line's full swing). Data 1:")
    add("* the addressed replica cell holds RBLAN (RBLBN) low, so the driver lifts RBLA (RBLB) to VDD")
    add("* unopposed (with data 0 the cell held the line the driver had to lift)")
    add("XCOLR rbla rblan rblb rblbn prea prena preb prenb saea saeb rela relb vbna vbnb")
    add(f"+ wdena wdenb {sup['timing']} {sup['timing']} routa routb {sup['timing']} vddar vss col_periph")
    ap = ports()
    add("XARR")
    for i in range(0, len(ap), 12):
        add("+ " + " ".join(ap[i:i + 12]))
    add(f"+ {array}")
    add(f".ends {name}")


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--k", type=int, default=K_DUMMY, help="reading cells on each dummy bitline")
    here = os.path.dirname(os.path.abspath(__file__))
    ap.add_argument("outdir", nargs="?", default=os.path.join(here, "..", "cells", "gen"))
    ap.add_argument("--print-caps", action="store_true")
    a = ap.parse_args()
    if a.print_caps:
        for key, v in caps().items():
            print(f"{key} = {v:.4f}")
        return
    os.makedirs(a.outdir, exist_ok=True)
    cmd = "python3 scripts/gen_array.py" + (f" --k {a.k}" if a.k != K_DUMMY else "")
    for name in ("array", "array_crit"):
        with open(os.path.join(a.outdir, f"{name}.spice"), "w") as f:
            write_array(f, a.k, cmd, name)
    for name, array, split in (("jiaport", "array", False), ("jiaport_crit", "array_crit", False),
                               ("jiaport_e", "array", True)):
        with open(os.path.join(a.outdir, f"{name}.spice"), "w") as f:
            write_top(f, name, array, cmd, split)
    print("gen_array: wrote array, array_crit, jiaport, jiaport_crit, jiaport_e in "
          f"{os.path.normpath(a.outdir)}")


if __name__ == "__main__":
    sys.exit(main())
