#!/usr/bin/env python3
# Datasheet plots
# Generates the datasheet's PNGs in doc/ from one sign-off run folder (run by hand, never in CI):
#   python3 scripts/datasheet_plots.py --run CI-e686cf9 [build/signoff/jiaport]
# Every PNG names this script, the run and its folder in its caption and its PNG metadata.
import argparse
import csv
import glob
import os
import re
import sys
import tomllib

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import measure as m  # noqa: E402

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
CORNERS = ("tt", "ss", "ff", "sf", "fs")
SCRIPT = "scripts/datasheet_plots.py"
READ_CASE = "a@81.0ns_row14"
WIDTH_IN, HEIGHT_IN, DPI = 8.0, 5.0, 100
ENERGY_BLOCKS = (
    ("e_sense_pj", "sense amplifiers"),
    ("e_timing_pj", "timing block, replica column"),
    ("e_bitlines_pj", "bitlines (VDDAR)"),
    ("e_latches_pj", "latches, DOUT loads"),
    ("e_ctrl_pj", "ctrl"),
    ("e_bias_pj", "both biases"),
    ("e_decoder_pj", "decoder"),
)

plt.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7,
                     "axes.spines.top": False, "axes.spines.right": False})


class PlotError(Exception):
    """A file of the run is missing, or a figure in it cannot be parsed."""


def read_text(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e


def printed(path, name):
    """The figure `name = value` that a bench printed in `path`."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines print {name}, one expected")
    try:
        return float(found[0])
    except ValueError as e:
        raise PlotError(f"{path}: {name} = {found[0]} is no number") from e


def conditions(folder, corner):
    """(vdd, temperature) of a corner, from the title line that signoff gave its read deck."""
    path = os.path.join(folder, "spec", "read", corner, "run.log")
    hit = re.search(r"run at (\w+), ([\d.]+) v, (-?[\d.]+) c", read_text(path))
    if not hit or hit.group(1) != corner:
        raise PlotError(f"{path}: no 'run at {corner}, VDD v, T c' line")
    return float(hit.group(2)), float(hit.group(3))


def load_values(folder):
    """{row: {where: value}} from the run's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    values = {}
    try:
        with open(path, newline="") as f:
            for rec in csv.DictReader(f):
                values.setdefault(rec["row"], {})[rec["where"]] = float(rec["value"])
    except OSError as e:
        raise PlotError(f"cannot read {path}: {e}") from e
    except (KeyError, TypeError, ValueError) as e:
        raise PlotError(f"{path}: unparsed row: {e}") from e
    return values


def at_corners(values, row):
    """A row's figure at each of the five corners."""
    got = values.get(row, {})
    missing = [c for c in CORNERS if c not in got]
    if missing:
        raise PlotError(f"values.csv holds no {row} at {', '.join(missing)}")
    return [got[c] for c in CORNERS]


def load_limits():
    path = os.path.join(ROOT, "signoff", "jiaport.limits.toml")
    try:
        with open(path, "rb") as f:
            rows = tomllib.load(f)["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise PlotError(f"cannot read the rows of {path}: {e}") from e
    return {r["name"]: r for r in rows}


def limit(limits, row, key):
    if row not in limits or key not in limits[row]:
        raise PlotError(f"jiaport.limits.toml gives {row} no {key}")
    return float(limits[row][key])


def read_cases(folder, corner):
    """{case: access ns} of the read bench's post.log at a corner."""
    path = os.path.join(folder, "spec", "read", corner, "post.log")
    cases = {k: float(v) for k, v in
             re.findall(r"^case (\S+): access ([\d.]+) ns", read_text(path), re.M)}
    if not cases:
        raise PlotError(f"{path}: no 'case ...: access' line")
    return cases


def case_edge(case):
    """(port, edge time in s, row) from a case name such as a@81.0ns_row14."""
    hit = re.fullmatch(r"([ab])@([\d.]+)ns_row(\d+)", case)
    if not hit:
        raise PlotError(f"case name {case} is not PORT@TIMEns_rowROW")
    return hit.group(1), float(hit.group(2)) * 1e-9, int(hit.group(3))


def load_waves(folder, corner):
    try:
        return m.load_wrdata(os.path.join(folder, "spec", "read", corner, "read.txt"))
    except m.MeasureError as e:
        raise PlotError(str(e)) from e


def dout_hold_ns(folder, corner, vdd):
    """Least CLK to LE rise over a corner's reads: DOUT moves no sooner."""
    waves = load_waves(folder, corner)
    holds = {}
    for case in read_cases(folder, corner):
        port, edge, _ = case_edge(case)
        holds[case] = m.output_hold_ns(waves, f"v(clk{port})", f"v(xdut.le{port})", vdd,
                                       edge - 0.5e-9, edge + 9e-9)
    return m.worst(holds, "min")[0]


def caption(fig, run, folder, text):
    fig.text(0.01, 0.012, f"{text} Generated by {SCRIPT} from run {run} ({shown(folder)}).",
             fontsize=6, color="0.35")


def shown(folder):
    """The run folder from its build/ on, as it stands in any clone."""
    path = os.path.realpath(folder)
    cut = path.rfind(os.sep + "build" + os.sep)
    return path[cut + 1:] if cut >= 0 else path


def save(fig, out_dir, name, title, run, folder):
    path = os.path.join(out_dir, name)
    meta = {"Title": title, "Software": SCRIPT, "Source": os.path.realpath(folder),
            "Description": f"{title}. Generated by {SCRIPT} from run {run} ({shown(folder)})."}
    fig.savefig(path, dpi=DPI, metadata=meta)
    plt.close(fig)
    print(f"datasheet_plots: wrote {path} ({os.path.getsize(path) / 1024:.0f} kB)")


def plot_read(folder, run, case):
    vdd, temp = conditions(folder, "ss")
    cases = read_cases(folder, "ss")
    if case not in cases:
        raise PlotError(f"spec/read/ss/post.log has no case {case}")
    port, edge, row = case_edge(case)
    other = {"a": "b", "b": "a"}[port] + case[1:]
    waves = load_waves(folder, "ss")
    t = m.wave(waves, "time")
    p, P = port, port.upper()

    # Check the case's access against its waveforms
    bits = []
    for b in (15, 14):
        end = m.value_at(t, m.wave(waves, f"v(dout{p}{b})"), edge + 9e-9)
        if 0.1 * vdd < end < 0.9 * vdd:
            raise PlotError(f"DOUT{P}{b} has not settled 9 ns after {case}")
        bits.append(int(end > vdd / 2))
    access = m.access_ns(waves, f"v(clk{p})", [f"v(dout{p}15)", f"v(dout{p}14)"], bits, vdd,
                         edge - 0.5e-9, edge + 9e-9)
    if abs(access - cases[case]) > 0.002:
        raise PlotError(f"{case}: the waveforms give {access:.3f} ns, post.log "
                        f"{cases[case]:.3f} ns")
    print(f"datasheet_plots: read {case} at ss, access {access:.3f} ns (post.log "
          f"{cases[case]:.3f} ns)")

    # Take the window from 1 ns before the edge to 7 ns after
    t_clk = m.crossing(t, m.wave(waves, f"v(clk{p})"), vdd / 2, "rise", edge - 0.5e-9,
                       edge + 9e-9)
    win = (t >= t_clk - 1e-9) & (t <= t_clk + 7e-9)
    x = 1e9 * (t[win] - t_clk)
    t_sae = 1e9 * (m.crossing(t, m.wave(waves, f"v(xdut.sae{p})"), vdd / 2, "rise", t_clk,
                              edge + 9e-9) - t_clk)

    fig, (top, mid, low) = plt.subplots(3, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN),
                                        gridspec_kw={"height_ratios": [3, 2.2, 1.4]})
    fig.subplots_adjust(left=0.08, right=0.82, top=0.93, bottom=0.13, hspace=0.15)
    traces = ((f"v(clk{p})", f"CLK{P}", "0.55"),
              (f"v(xdut.wl{p}{row})", f"WL{P}{row}", "tab:blue"),
              (f"v(xdut.sae{p})", f"SAE{P}", "tab:orange"),
              (f"v(xdut.le{p})", f"LE{P}", "tab:green"))
    for name, text, color in traces:
        top.plot(x, m.wave(waves, name)[win], color=color, lw=1.2, label=text)
    both = ", both ports reading that row" if other in cases else ""
    top.set_title(f"Read of row {row} on port {P} at ss ({vdd:g} V, {temp:g} C){both}")

    # Draw the bitlines and their split at SAE's rise
    bl, bln = m.wave(waves, f"v(xdut.bl{p}15)")[win], m.wave(waves, f"v(xdut.bl{p}n15)")[win]
    mid.plot(x, bl, color="tab:purple", lw=1.2, label=f"BL{P}15")
    mid.plot(x, bln, color="tab:cyan", lw=1.2, label=f"BL{P}N15")
    split = abs(np.interp(t_sae, x, bl) - np.interp(t_sae, x, bln)) * 1e3
    mid.annotate(f"{split:.0f} mV apart at SAE{P}'s rise", xy=(t_sae, np.interp(t_sae, x, bl)),
                 xytext=(t_sae - 0.3, np.min(np.concatenate([bl, bln])) + 0.03), ha="right",
                 fontsize=7, arrowprops={"arrowstyle": "->", "lw": 0.7})

    # Draw DOUT and the case's access time
    low.plot(x, m.wave(waves, f"v(dout{p}15)")[win], color="tab:red", lw=1.2, label=f"DOUT{P}15")
    low.annotate("", xy=(access, 0.5 * vdd), xytext=(0, 0.5 * vdd),
                 arrowprops={"arrowstyle": "<->", "lw": 0.8})
    low.text(access / 2, 0.58 * vdd, f"access {access:.2f} ns", ha="center", fontsize=7)
    low.set_xlabel(f"time from CLK{P}'s rising edge (50%), ns")
    for ax in (top, mid, low):
        ax.set_ylabel("V")
        ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), frameon=False)
        ax.axvline(0, color="0.55", lw=0.7, ls=":")
        ax.axvline(access, color="k", lw=0.9, ls="--")
        ax.axvline(t_sae, color="tab:orange", lw=0.7, ls=":")
    caption(fig, run, folder, f"Read bench, jiaport_crit with the extracted column periphery, "
            f"case {case} of {len(cases)}.")
    return fig, "datasheet_read_ss.png", "Read at ss"


def plot_access_split(folder, run, values, limits):
    supplies, temps = zip(*(conditions(folder, c) for c in CORNERS))
    labels = [f"{c}\n{v:g} V\n{temp:g} C" for c, v, temp in zip(CORNERS, supplies, temps)]
    access = at_corners(values, "read_access")
    split = at_corners(values, "bitline_split")
    hold = [dout_hold_ns(folder, c, v) for c, v in zip(CORNERS, supplies)]
    for c, h in zip(CORNERS, hold):
        print(f"datasheet_plots: DOUT hold at {c} (CLK to LE's rise, least of the reads) "
              f"{h:.2f} ns")
    pos = np.arange(len(CORNERS))

    fig, (left, right) = plt.subplots(1, 2, figsize=(WIDTH_IN, HEIGHT_IN))
    fig.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.2, wspace=0.28)

    # Draw access, its limit and stretch, and the DOUT hold
    left.bar(pos - 0.2, hold, width=0.38, color="0.6",
             label="previous DOUT held at least (LE's rise)")
    left.bar(pos + 0.2, access, width=0.38, color="tab:blue", label="read access (slowest read)")
    for i, (a, h) in enumerate(zip(access, hold)):
        left.text(i - 0.2, h + 0.08, f"{h:.2f}", ha="center", fontsize=6.5)
        left.text(i + 0.2, a + 0.08, f"{a:.2f}", ha="center", fontsize=6.5)
    top_limit = limit(limits, "read_access", "max")
    stretch = limit(limits, "read_access_stretch", "max")
    left.axhline(top_limit, color="tab:red", lw=1.2, label=f"limit {top_limit:g} ns")
    left.axhline(stretch, color="tab:red", lw=1, ls="--", label=f"stretch {stretch:g} ns")
    left.set_ylim(0, top_limit * 1.25)
    left.set_ylabel("ns from the clock's rising edge")
    left.set_title("Read access, clock to valid DOUT")
    left.legend(loc="upper left", frameon=False)

    # Draw the split and its floor
    right.bar(pos, split, width=0.55, color="tab:purple",
              label="least split (worst cell, both ports reading)")
    for i, s in enumerate(split):
        right.text(i, s + 4, f"{s:.0f}", ha="center", fontsize=7)
    floor = limit(limits, "bitline_split", "min")
    right.axhline(floor, color="tab:red", lw=1.2, label=f"limit, at least {floor:g} mV")
    right.set_ylim(0, max(split) * 1.3)
    right.set_ylabel("mV at SAE's rise")
    right.set_title("Bitline split at sense enable")
    right.legend(loc="upper left", frameon=False)
    for ax in (left, right):
        ax.set_xticks(pos, labels)
    caption(fig, run, folder, "Read bench at the five corners, jiaport_crit with the extracted "
            "column periphery (values.csv, waveforms).")
    return (fig, "datasheet_access_split.png", "Read access and bitline split"), hold


def plot_offset(folder, run, values, limits):
    count = int(limit(limits, "sa_offset_sigma", "samples"))
    logs = glob.glob(os.path.join(folder, "spec", "sa_offset", "tt_sample_*", "run.log"))
    if len(logs) != count:
        raise PlotError(f"{len(logs)} sa_offset sample runs at tt, {count} expected")
    offsets = np.array([printed(path, "offset_mv") for path in logs])
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    recorded = values.get("sa_offset_sigma", {})
    if len(recorded) != 1 or abs(next(iter(recorded.values())) - sigma) > 1e-3:
        raise PlotError(f"the samples give sigma {sigma:.4f} mV, values.csv {recorded}")
    print(f"datasheet_plots: sa_offset at tt, {count} samples, mean {mean:.2f} mV, "
          f"sigma {sigma:.2f} mV, {offsets.min():.2f} to {offsets.max():.2f} mV")
    most = limit(limits, "sa_offset_sigma", "max")
    stretch = limit(limits, "sa_offset_sigma_stretch", "max")

    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    fig.subplots_adjust(left=0.08, right=0.98, top=0.9, bottom=0.15)
    width = 2.0
    edges = np.arange(np.floor((mean - 4 * most) / width) * width, mean + 4 * most + width, width)
    ax.hist(offsets, bins=edges, color="tab:blue", alpha=0.75, edgecolor="white",
            label=f"{count} samples at tt")

    # Draw normal curves of the measured sigma and of the limit, about the mean
    v = np.linspace(edges[0], edges[-1], 400)
    for s, style, text in ((sigma, "-", f"measured sigma {sigma:.2f} mV"),
                           (most, "--", f"limit, sigma {most:g} mV (stretch {stretch:g})")):
        pdf = count * width * np.exp(-0.5 * ((v - mean) / s) ** 2) / (s * np.sqrt(2 * np.pi))
        ax.plot(v, pdf, style, color="tab:red" if s == most else "k", lw=1.2, label=text)
    ax.axvline(mean, color="k", lw=0.8, ls=":", label=f"mean {mean:.2f} mV (systematic part)")
    ax.axvline(0, color="0.55", lw=0.7)
    ax.set_xlabel("input offset, mV (VID at which the output switches)")
    ax.set_ylabel("samples")
    ax.set_title("Sense amplifier input offset, raw (no trim), with its bias, mismatch at tt")
    ax.legend(loc="upper left", frameon=False)
    caption(fig, run, folder, "sa_offset bench, sense_amp and sa_bias schematics, one seed a "
            "sample.")
    return fig, "datasheet_sa_offset.png", "Sense amplifier offset"


def plot_energy(folder, run, values, limits):
    path = os.path.join(folder, "spec", "energy", "tt", "run.log")
    shares = [(text, printed(path, key)) for key, text in ENERGY_BLOCKS]
    total = printed(path, "e_read_pj")
    recorded = values.get("read_energy", {}).get("tt")
    if recorded is None or abs(recorded - total) > 1e-3:
        raise PlotError(f"{path}: e_read_pj {total} against values.csv {recorded}")
    if abs(sum(s for _, s in shares) - total) > 0.01:
        raise PlotError(f"{path}: the shares add to {sum(s for _, s in shares):.3f} pJ, "
                        f"not e_read_pj {total:.3f}")
    print(f"datasheet_plots: energy per read at tt {total:.2f} pJ in {len(shares)} shares")
    most = limit(limits, "read_energy", "max")

    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    fig.subplots_adjust(left=0.27, right=0.97, top=0.9, bottom=0.15)
    colors = plt.cm.tab10(np.arange(len(shares)))

    # Stack the shares into the total, then one bar a block
    start = 0.0
    for (text, e), color in zip(shares, colors):
        ax.barh(0, e, left=start, color=color, edgecolor="white", height=0.6)
        start += e
    ax.text(total + 0.05, 0, f"{total:.2f}", va="center", fontsize=7)
    for i, ((text, e), color) in enumerate(zip(shares, colors), start=1):
        ax.barh(i, e, color=color, height=0.6)
        ax.text(e + 0.05, i, f"{e:.2f}", va="center", fontsize=7)
    ax.plot([most, most], [-0.5, 0.5], color="tab:red", lw=1.5)
    ax.text(most + 0.05, -0.5, f"limit {most:g} pJ", color="tab:red", fontsize=7)
    ax.set_yticks(range(len(shares) + 1), ["total"] + [text for text, _ in shares])
    ax.invert_yaxis()
    ax.set_xlim(0, max(total, most) * 1.12)
    ax.set_xlabel("pJ per 16-bit read, every DOUT toggling")
    ax.set_title("Energy per read at tt (1.8 V, 25 C), by block")
    caption(fig, run, folder, "energy bench, jiaport_e with the extracted column periphery.")
    return fig, "datasheet_energy.png", "Energy per read by block"


def step(ax, y, points, color="k", end=100.0):
    """A one-bit signal from (time, level) pairs, with slanted edges."""
    xs, ys = [], []
    for i, (t0, level) in enumerate(points):
        last = i + 1 == len(points)
        xs += [t0 + (0.25 if i else 0.0), end if last else points[i + 1][0] - 0.25]
        ys += [y + 0.6 * level] * 2
    ax.plot(xs, ys, color=color, lw=1.0)


def bus(ax, y, cells, end=100.0):
    """A bus from (start, label) pairs; label None is don't care, '~' is changing."""
    for i, (t0, text) in enumerate(cells):
        t1 = cells[i + 1][0] if i + 1 < len(cells) else end
        e0 = 0.25 if i else 0.0
        e1 = 0.25 if i + 1 < len(cells) else 0.0
        xs = [t0, t0 + e0, t1 - e1, t1, t1 - e1, t0 + e0, t0]
        ys = [y + 0.3, y + 0.6, y + 0.6, y + 0.3, y, y, y + 0.3]
        if text is None or text == "~":
            ax.fill(xs, ys, facecolor="none", edgecolor="0.5", hatch="////" if text else "xxxx",
                    lw=0.0)
        ax.plot(xs, ys, color="k", lw=1.0)
        if text not in (None, "~"):
            ax.text((t0 + t1) / 2, y + 0.3, text, ha="center", va="center", fontsize=6.5)


def clock(ax, y, first, period, end, color="k"):
    points = [(0.0, 0)]
    t = first
    while t < end:
        points += [(t, 1), (t + 0.4 * period, 0)]
        t += period
    step(ax, y, points, color, end)
    return [first + k * period for k in range(int((end - first) // period) + 1)]


def sdc_pin_timing():
    """The inputs' setup and hold (ns) from the logic flow's SDC."""
    path = os.path.join(ROOT, "scripts", "flow", "jiaport_ctrl.sdc")
    found = {}
    with open(path) as f:
        for line in f:
            m = re.match(r"\s*set\s+(t_setup|t_hold)\s+([0-9.]+)\s*$", line)
            if m:
                found[m.group(1)] = float(m.group(2))
    if set(found) != {"t_setup", "t_hold"}:
        raise SystemExit(f"datasheet_plots: no t_setup and t_hold in {path}")
    return found["t_setup"], found["t_hold"]


def plot_timing(folder, run, values, limits, hold):
    most = limit(limits, "read_access", "max")
    access = at_corners(values, "read_access")
    worst = max(access)
    where = CORNERS[access.index(worst)]
    least_hold = min(hold)
    hold_where = CORNERS[hold.index(least_hold)]
    end = 84.0
    row = {"VDD": 15.6, "RST_N": 14.6, "CLKA": 13.2, "ENA": 12.2, "WEA": 11.2, "ADDRA": 10.2,
           "DINA": 9.2, "DOUTA": 8.2, "CLKB": 5.8, "ENB": 4.8, "WEB": 3.8, "ADDRB": 2.8,
           "DINB": 1.8, "DOUTB": 0.8}

    fig, ax = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    fig.subplots_adjust(left=0.02, right=0.99, top=0.94, bottom=0.17)
    for name, y in row.items():
        ax.text(-1.0, y + 0.3, name, ha="right", va="center", fontsize=7)

    # Draw power-up and reset, the time axis broken after the supply ramp
    ax.plot([0, 1, 4, end], [row["VDD"], row["VDD"], row["VDD"] + 0.6, row["VDD"] + 0.6], "k",
            lw=1.0)
    step(ax, row["RST_N"], [(0, 0), (13, 1)], end=end)
    for dx in (6.6, 7.2):
        ax.plot([dx - 0.2, dx + 0.2], [row["RST_N"] - 0.2, row["VDD"] + 0.8], color="0.4", lw=0.8)
    ax.annotate("", xy=(13, row["RST_N"] + 0.3), xytext=(3.7, row["RST_N"] + 0.3),
                arrowprops={"arrowstyle": "->", "lw": 0.7})
    ax.text(10.0, row["RST_N"] + 0.45, "\u2265 2 us", fontsize=6.5, ha="center")

    # Clock port A every 10 ns and port B every 13 ns, unrelated
    edges_a = clock(ax, row["CLKA"], 16.0, 10.0, end)
    edges_b = clock(ax, row["CLKB"], 18.5, 13.0, end, color="0.15")
    for k, text in enumerate(("1", "2", "3: first access")):
        ax.text(edges_a[k], row["CLKA"] + 0.7, text, fontsize=6.5)
        ax.text(edges_b[k], row["CLKB"] + 0.7, text, fontsize=6.5)

    # Drive port A: read A1, write D2 to A2, idle, read A2
    r1, w2, idle, r2 = edges_a[2], edges_a[3], edges_a[4], edges_a[5]
    half = 5.0
    step(ax, row["ENA"], [(0, 0), (r1 - half, 1), (idle - half, 0), (r2 - half, 1),
                          (r2 + half, 0)], end=end)
    step(ax, row["WEA"], [(0, 0), (w2 - half, 1), (w2 + half, 0)], end=end)
    bus(ax, row["ADDRA"], [(0, None), (r1 - half, "A1"), (w2 - half, "A2"), (idle - half, None),
                           (r2 - half, "A2"), (r2 + half, None)], end=end)
    bus(ax, row["DINA"], [(0, None), (w2 - half, "D2"), (w2 + half, None)], end=end)
    bus(ax, row["DOUTA"], [(0, "0 (cleared by reset)"), (r1 + least_hold, "~"),
                           (r1 + most, "word at A1"),
                           (r2 + least_hold, "~"), (r2 + most, "D2")], end=end)

    # Drive port B: write E1 to B1, read B1, idle
    w1, rb = edges_b[2], edges_b[3]
    half_b = 6.5
    step(ax, row["ENB"], [(0, 0), (w1 - half_b, 1), (rb + half_b, 0)], end=end)
    step(ax, row["WEB"], [(0, 0), (w1 - half_b, 1), (w1 + half_b, 0)], end=end)
    bus(ax, row["ADDRB"], [(0, None), (w1 - half_b, "B1"), (rb + half_b, None)], end=end)
    bus(ax, row["DINB"], [(0, None), (w1 - half_b, "E1"), (w1 + half_b, None)], end=end)
    bus(ax, row["DOUTB"], [(0, "0 (cleared by reset)"), (rb + least_hold, "~"),
                           (rb + most, "E1")], end=end)

    # Mark access and output hold from each read's edge
    for edge, clk, out in ((r1, "CLKA", "DOUTA"), (r2, "CLKA", "DOUTA"), (rb, "CLKB", "DOUTB")):
        y = row[out]
        ax.plot([edge, edge], [y - 0.75, row[clk] + 0.6], color="0.6", lw=0.6, ls=":")
        ax.annotate("", xy=(edge + most, y - 0.3), xytext=(edge, y - 0.3),
                    arrowprops={"arrowstyle": "->", "lw": 0.7})
        ax.text(edge + most / 2, y - 0.75, "t_ACC", ha="center", fontsize=6.5)
        ax.annotate("", xy=(edge + least_hold, y - 0.95), xytext=(edge, y - 0.95),
                    arrowprops={"arrowstyle": "->", "lw": 0.7, "color": "0.4"})
        ax.text(edge - 0.3, y - 1.05, "t_OH", ha="right", fontsize=6.5, color="0.3")

    ax.text(r1 + most + 9.5, row["DOUTA"] - 0.75, "held until the port's next read",
            ha="center", fontsize=6.5)

    t_setup, t_hold = sdc_pin_timing()
    notes = (f"t_ACC: clock edge to DOUT valid, at most {most:g} ns ({worst:.2f} ns at "
             f"{where}). t_OH: the previous word stays on DOUT at least {least_hold:.2f} ns "
             f"after the next read's edge ({hold_where}).",
             "RST_N clears WE, the toggle and DOUT at once. After it rises, the first access "
             "may start on the port's third rising clock edge.",
             f"Inputs are sampled on their port's rising clock edge: set up {t_setup:g} ns "
             f"before it and held {t_hold:g} ns after it (the logic flow's SDC). CLKA and CLKB "
             "may be unrelated.")
    for k, text in enumerate(notes):
        fig.text(0.02, 0.125 - 0.03 * k, text, fontsize=6.5)

    ax.set_xlim(-7, end + 0.5)
    ax.set_ylim(-0.5, 16.5)
    ax.axis("off")
    ax.set_title("Reads and writes on both ports (drawn, not to scale)")
    caption(fig, run, folder, "Figures from the read bench.")
    return fig, "datasheet_timing.png", "Timing diagram"


def main():
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run.")
    parser.add_argument("folder", nargs="?", default="build/signoff/jiaport",
                        help="sign-off run folder of signoff/jiaport.toml")
    parser.add_argument("--run", required=True, help="the run's name for the captions")
    parser.add_argument("--case", default=READ_CASE, help="read at ss to draw (post.log case)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder of the PNGs")
    args = parser.parse_args()
    if not args.run.strip():
        raise PlotError("the run's name is empty (--run)")
    if not os.path.isdir(args.folder):
        raise PlotError(f"{args.folder} is no folder")
    print(f"datasheet_plots: run {args.run} in {args.folder}")

    # Draw every plot before writing any, so a run that lacks a figure leaves doc/ as it was
    values = load_values(args.folder)
    limits = load_limits()
    read = plot_read(args.folder, args.run, args.case)
    access, hold = plot_access_split(args.folder, args.run, values, limits)
    figures = [read, access, plot_offset(args.folder, args.run, values, limits),
               plot_energy(args.folder, args.run, values, limits),
               plot_timing(args.folder, args.run, values, limits, hold)]
    os.makedirs(args.out, exist_ok=True)
    for fig, name, title in figures:
        save(fig, args.out, name, title, args.run, args.folder)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, m.MeasureError) as e:
        sys.exit(f"datasheet_plots: {e}")
