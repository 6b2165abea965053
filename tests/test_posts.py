"""Short tests of the write, cell_write, cell_write_phase, leakage, sense_margin and sa_icmr post
scripts, on files with known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
VDD = 1.62


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + " ".join(names) + "\n")
        for row in data:
            f.write(" " + " ".join(f"{x:.10e}" for x in row) + "\n")


def run_post(script, folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), *args],
                          env=env, capture_output=True, text=True, cwd=ROOT)


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(f"{name} = "):
            return float(line.split("=")[1])
    raise AssertionError(f"{name} not printed")


def load_table(path):
    with open(path) as f:
        names = f.readline().split()
        data = np.loadtxt(f)
    return {n: data[:, i] for i, n in enumerate(names)}


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


# ---- write

CELLS = [f"v(xdut.xarr.x_r15_c{c}.{n})" for c in (15, 14) for n in ("q", "qb")]


def write_case(t, cols, writer, reader, t_wl, wl_len, t_rd, long15, bit15):
    """One case: the writer's wordline 50% from t_wl for wl_len, the reader's for 0.5 ns from
    t_rd. Column 15 flips to bit15 in a ramp of long15 (90% at 0.9 of it), column 14 to the
    other bit in 0.5 ns. A reader after the write lifts each low node to 0.4 V while it is high."""
    up = ramp(t, t_wl - 50e-12, t_wl + 50e-12, 0, VDD) - ramp(
        t, t_wl + wl_len - 50e-12, t_wl + wl_len + 50e-12, 0, VDD)
    cols[f"v(xdut.wl{writer}15)"] += up
    cols[f"v(xdut.wl{reader}15)"] += ramp(t, t_rd - 50e-12, t_rd + 50e-12, 0, VDD) - ramp(
        t, t_rd + 0.45e-9, t_rd + 0.55e-9, 0, VDD)
    bump = ramp(t, t_rd, t_rd + 0.1e-9, 0, 0.4) - ramp(t, t_rd + 0.5e-9, t_rd + 0.6e-9, 0, 0.4)
    after = t_rd > t_wl + long15
    for col, bit, length in ((15, bit15, long15), (14, 1 - bit15, 0.5e-9)):
        q, qb = f"v(xdut.xarr.x_r15_c{col}.q)", f"v(xdut.xarr.x_r15_c{col}.qb)"
        span = (t >= t_wl) & (t < t_wl + 9e-9)
        rise = ramp(t, t_wl, t_wl + length, 0, VDD)
        cols[q] = np.where(span, rise if bit else VDD - rise, cols[q])
        cols[qb] = np.where(span, VDD - cols[q], cols[qb])
        if after:
            cols[qb if bit else q] += bump


def write_files(tmp_path, long_a=1.0e-9, long_b=1.6e-9, reach_b=-0.5e-9, reach_a=3.0e-9):
    """Two cases: A writes at 1 ns (its wordline at 2 ns, 1.5 ns long) and B reads from 1 ns +
    reach_a, its wordline 1 ns after its edge, after the write; then B writes at 11 ns (its
    wordline at 12 ns, 1.6 ns long) and A reads from 11 ns + reach_b, its wordline at 11.8 ns,
    during the write. Column 15 writes 0, then 1."""
    t = np.linspace(0, 20e-9, 20001)
    cols = {"time": t, "v(xdut.wla15)": np.zeros_like(t), "v(xdut.wlb15)": np.zeros_like(t)}
    for c in (15, 14):
        cols[f"v(xdut.xarr.x_r15_c{c}.q)"] = np.full_like(t, VDD if c == 15 else 0.0)
        cols[f"v(xdut.xarr.x_r15_c{c}.qb)"] = VDD - cols[f"v(xdut.xarr.x_r15_c{c}.q)"]
    write_case(t, cols, "a", "b", 2e-9, 1.5e-9, 2e-9 + reach_a, long_a, 0)
    write_case(t, cols, "b", "a", 12e-9, 1.6e-9, 11.8e-9, long_b, 1)
    write_table(tmp_path / "write.txt", cols)
    expect = tmp_path / "write.expect"
    expect.write_text("# write expected events\n"
                      f"write a 1.00000e-09 15 0 1 b {1e-9 + reach_a:.5e}\n"
                      f"write b 1.10000e-08 15 1 0 a {11e-9 + reach_b:.5e}\n")
    return expect


@pytest.mark.parametrize("long_a, long_b, worst", [(1.0e-9, 1.6e-9, "b writes"),
                                                   (1.6e-9, 1.0e-9, "a writes")])
def test_write_known_answer_either_order(tmp_path, long_a, long_b, worst):
    # the longer column-15 write (0.9 of its ramp: 1.44 ns) is the figure in either order,
    # and B's read 1 ns after A's write has completed is not counted
    expect = write_files(tmp_path, long_a, long_b)
    r = run_post("write_post.py", tmp_path, str(expect))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "t_write_ns") == pytest.approx(1.44, abs=0.005)
    assert f"longest write: {worst}" in r.stdout
    assert "b reads at +3.00 ns" in r.stdout and "a reads at -0.50 ns" in r.stdout


def test_write_sweep_short_of_the_wordline_fails(tmp_path):
    # B's wordline stays up 2.6 ns after its edge, past every reader's offset
    expect = write_files(tmp_path, reach_a=2.0e-9)
    r = run_post("write_post.py", tmp_path, str(expect))
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


def test_write_garbled_expect_fails(tmp_path):
    expect = write_files(tmp_path)
    expect.write_text("write a 1.00000e-09 15 0 1\n")
    r = run_post("write_post.py", tmp_path, str(expect))
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


def test_write_missing_reader_wordline_fails(tmp_path):
    expect = write_files(tmp_path)
    cols = load_table(tmp_path / "write.txt")
    del cols["v(xdut.wlb15)"]
    write_table(tmp_path / "write.txt", cols)
    r = run_post("write_post.py", tmp_path, str(expect))
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


# ---- cell_write

def cell_write_columns(flip0=True):
    t = np.linspace(0, 7e-9, 7001)
    wl = ramp(t, 1.45e-9, 1.55e-9, 0, VDD)
    up1 = ramp(t, 1.6e-9, 2.6e-9, 0, VDD)      # w1: q passes 90% at 2.5 ns
    up0 = ramp(t, 1.6e-9, 2.2e-9, 0, VDD)      # w0: qb passes 90% at 2.14 ns
    q0 = VDD - up0 if flip0 else np.full_like(t, VDD)
    return {"time": t, "v(wla)": wl, "v(xw1.x15.q)": up1, "v(xw1.x15.qb)": VDD - up1,
            "v(xw0.x15.q)": q0, "v(xw0.x15.qb)": VDD - q0}


def test_cell_write_known_answer(tmp_path):
    write_table(tmp_path / "cell_write.txt", cell_write_columns())
    r = run_post("cell_write_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "t_write_ns") == pytest.approx(1.0, abs=0.01)


def test_cell_write_no_flip_fails(tmp_path):
    write_table(tmp_path / "cell_write.txt", cell_write_columns(flip0=False))
    r = run_post("cell_write_post.py", tmp_path)
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


# ---- cell_write_phase

def phase_files(tmp_path, long_first=1.0e-9, long_second=1.6e-9):
    """Two cases. From 0 to 8 ns: WLA at 2 ns for 2.6 ns, WLB at 1.5 ns (during the write);
    column w1 writes 1 in a ramp of long_first (90% at 0.9 of it), column w0 writes 0 in 0.5 ns.
    From 8 to 16 ns: WLA at 10 ns, WLB at 12 ns (after the write), lifting each low node to
    0.4 V while it is high; column w1 writes 0 in long_second, column w0 writes 1 in 0.5 ns."""
    t = np.linspace(0, 16e-9, 16001)
    cols = {"time": t, "v(wla)": np.zeros_like(t), "v(wlb)": np.zeros_like(t)}
    for tw, length in ((2e-9, 2.6e-9), (10e-9, 2.6e-9)):
        cols["v(wla)"] += ramp(t, tw - 50e-12, tw + 50e-12, 0, VDD) - ramp(
            t, tw + length - 50e-12, tw + length + 50e-12, 0, VDD)
    for tr in (1.5e-9, 12e-9):
        cols["v(wlb)"] += ramp(t, tr - 50e-12, tr + 50e-12, 0, VDD) - ramp(
            t, tr + 0.3e-9, tr + 0.4e-9, 0, VDD)
    first = t < 8e-9
    w1 = np.where(first, ramp(t, 2e-9, 2e-9 + long_first, 0, VDD),
                  VDD - ramp(t, 10e-9, 10e-9 + long_second, 0, VDD))
    w0 = np.where(first, VDD - ramp(t, 2e-9, 2.5e-9, 0, VDD), ramp(t, 10e-9, 10.5e-9, 0, VDD))
    bump = ramp(t, 12e-9, 12.1e-9, 0, 0.4) - ramp(t, 12.4e-9, 12.5e-9, 0, 0.4)
    cols["v(xw1.x15.q)"] = w1 + np.where(first, 0, bump)
    cols["v(xw1.x15.qb)"] = VDD - w1
    cols["v(xw0.x15.q)"] = w0
    cols["v(xw0.x15.qb)"] = VDD - w0 + np.where(first, 0, bump)
    write_table(tmp_path / "cell_write_phase.txt", cols)
    expect = tmp_path / "cell_write_phase.expect"
    expect.write_text("# cell_write_phase expected events\n"
                      "write 0 8.00000e-09 2.00000e-09 1.50000e-09 1\n"
                      "write 8.00000e-09 1.60000e-08 1.00000e-08 1.20000e-08 0\n")
    return expect


@pytest.mark.parametrize("long_first, long_second, worst", [
    (1.0e-9, 1.6e-9, "B reads at +2.00 ns, column w1 writes 0"),
    (1.6e-9, 1.0e-9, "B reads at -0.50 ns, column w1 writes 1")])
def test_cell_write_phase_known_answer_either_order(tmp_path, long_first, long_second, worst):
    # the longer write (1.44 ns) in either case; the read 2 ns after the second write's wordline
    # lifts the low nodes after the write, which is not counted
    expect = phase_files(tmp_path, long_first, long_second)
    r = run_post("cell_write_phase_post.py", tmp_path, str(expect))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "t_write_ns") == pytest.approx(1.44, abs=0.005)
    assert f"longest: {worst}" in r.stdout


def test_cell_write_phase_garbled_expect_fails(tmp_path):
    expect = phase_files(tmp_path)
    expect.write_text("write 0 8.00000e-09 2.00000e-09 1.50000e-09 2\n")
    r = run_post("cell_write_phase_post.py", tmp_path, str(expect))
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


def test_cell_write_phase_missing_cell_fails(tmp_path):
    expect = phase_files(tmp_path)
    cols = load_table(tmp_path / "cell_write_phase.txt")
    del cols["v(xw0.x15.qb)"]
    write_table(tmp_path / "cell_write_phase.txt", cols)
    r = run_post("cell_write_phase_post.py", tmp_path, str(expect))
    assert r.returncode != 0
    assert "t_write_ns" not in r.stdout


# ---- leakage

IC = (".ic v(xarr.x_r0_c0.q)={vdd} v(xarr.x_r0_c0.qb)=0\n"
      ".ic v(xarr.x_r0_c1.q)=0 v(xarr.x_r0_c1.qb)={vdd}\n")


def leakage_columns(current, q00=VDD):
    t = np.linspace(0, 20e-9, 41)
    cols = {"time": t, "i(vddar)": -current(t), "i(vdd)": np.full_like(t, -2e-8)}
    for name in ("v(bla0)", "v(blan0)", "v(blb15)", "v(blbn15)", "v(dbla)", "v(dblb)"):
        cols[name] = np.full_like(t, 1.5)
    cols["v(xarr.x_r0_c0.q)"] = np.full_like(t, q00)
    cols["v(xarr.x_r0_c0.qb)"] = VDD - cols["v(xarr.x_r0_c0.q)"]
    cols["v(xarr.x_r0_c1.q)"] = np.zeros_like(t)
    cols["v(xarr.x_r0_c1.qb)"] = np.full_like(t, VDD)
    return cols


def run_leakage(tmp_path, cols):
    write_table(tmp_path / "leakage.txt", cols)
    (tmp_path / "leakage.ic.spice").write_text(IC)
    return run_post("leakage_post.py", tmp_path, str(tmp_path / "leakage.ic.spice"))


def test_leakage_known_answer(tmp_path):
    # 0.2 uA with a ringing of 1% on alternate points: the average is 0.2 uA
    ring = np.where(np.arange(41) % 2, 1.01, 0.99)
    r = run_leakage(tmp_path, leakage_columns(lambda t: 0.2e-6 * ring))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "i_array_ua") == pytest.approx(0.2, rel=2e-3)


def test_leakage_drifting_current_fails(tmp_path):
    r = run_leakage(tmp_path, leakage_columns(lambda t: 0.2e-6 * (1 + t / 20e-9)))
    assert r.returncode != 0
    assert "i_array_ua" not in r.stdout


def test_leakage_lost_cell_fails(tmp_path):
    r = run_leakage(tmp_path, leakage_columns(lambda t: np.full_like(t, 0.2e-6), q00=0.8))
    assert r.returncode != 0
    assert "i_array_ua" not in r.stdout


# ---- sense_margin

def sense_columns(bit, split_mv=120.0, out_ok=True, out_at=1.6e-9):
    """Wordline 50% at 0.55 ns, SAE high 0.70 to 1.20 ns, REL (the capture) 0.70 to 2.50 ns; the
    low line falls from 0.9 V from 0.55 ns so that the split at SAE is split_mv; a 1 output
    passes 90% of VDD 0.18 ns after out_at (1.78 ns), after SAE has fallen."""
    t = np.linspace(0, 3.5e-9, 3501)
    slope = split_mv * 1e-3 / 0.15e-9
    low = np.where(t > 0.55e-9, 0.9 - slope * (t - 0.55e-9), 0.9)
    high = np.full_like(t, 0.9)
    bl, bln = (high, low) if bit == 1 else (low, high)
    out = ramp(t, out_at, out_at + 0.2e-9, 0, VDD) if bit == 1 and out_ok else np.zeros_like(t)
    if bit == 0 and not out_ok:
        out = ramp(t, out_at, out_at + 0.2e-9, 0, VDD)
    return {"time": t, "v(wl)": ramp(t, 0.5e-9, 0.6e-9, 0, VDD) - ramp(t, 0.75e-9, 0.8e-9, 0, VDD),
            "v(sae)": ramp(t, 0.65e-9, 0.75e-9, 0, VDD) - ramp(t, 1.15e-9, 1.25e-9, 0, VDD),
            "v(rel)": ramp(t, 0.65e-9, 0.75e-9, 0, VDD) - ramp(t, 2.45e-9, 2.55e-9, 0, VDD),
            "v(bla)": bl, "v(blan)": bln, "v(out)": out}


def run_sense(tmp_path, one, zero):
    for bit, cols in ((1, one), (0, zero)):
        if cols is not None:
            write_table(tmp_path / f"sense{bit}.txt", cols)
    return run_post("sense_margin_post.py", tmp_path)


def test_sense_margin_known_answer(tmp_path):
    r = run_sense(tmp_path, sense_columns(1), sense_columns(0))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "errors") == 0
    assert figure(r.stdout, "split_1_mv") == pytest.approx(120.0, abs=0.5)
    assert figure(r.stdout, "split_0_mv") == pytest.approx(120.0, abs=0.5)
    assert figure(r.stdout, "wl_to_sae_1_ns") == pytest.approx(0.15, abs=0.002)
    assert figure(r.stdout, "sae_to_settle_1_ns") == pytest.approx(1.08, abs=0.002)


def test_sense_margin_wrong_reads_count(tmp_path):
    r = run_sense(tmp_path, sense_columns(1, out_ok=False), sense_columns(0, out_ok=False))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "errors") == 2
    r = run_sense(tmp_path, sense_columns(1), sense_columns(0, out_ok=False))
    assert figure(r.stdout, "errors") == 1


def test_sense_margin_read_after_the_capture_is_wrong(tmp_path):
    # the 1 output rises only after REL (the capture) has fallen at 2.5 ns
    r = run_sense(tmp_path, sense_columns(1, out_at=2.6e-9), sense_columns(0))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "errors") == 1


def test_sense_margin_split_off_the_floor_fails(tmp_path):
    r = run_sense(tmp_path, sense_columns(1, split_mv=150.0), sense_columns(0))
    assert r.returncode != 0
    assert "errors" not in r.stdout


def test_sense_margin_missing_read_fails(tmp_path):
    r = run_sense(tmp_path, sense_columns(1), None)
    assert r.returncode != 0
    assert "errors" not in r.stdout


# ---- sa_icmr

ICMR_READS = ((10e-9, 1), (30e-9, 0), (50e-9, 1), (60e-9, 1))


def icmr_waves(stuck_low_at=None):
    """SAE high from 6 to 7.5 ns into each read's cycle, REL until 8 ns; the higher line at 1.2 V
    and the lower at 1.0 V; the floor probes' tails at 0.05 and 0.25 V, a floor of 0.994 V. The
    output follows each read's bit, or stays low in the read that starts at stuck_low_at."""
    t = np.linspace(0, 70e-9, 7001)
    sae, rel, out = (np.zeros_like(t) for _ in range(3))
    bla, blan = np.full_like(t, 1.2), np.full_like(t, 1.2)
    for start, bit in ICMR_READS:
        on, off, cap = start + 6e-9, start + 7.5e-9, start + 8e-9
        sae += ramp(t, on, on + 0.1e-9, 0, VDD) - ramp(t, off, off + 0.1e-9, 0, VDD)
        rel += ramp(t, on, on + 0.1e-9, 0, VDD) - ramp(t, cap, cap + 0.1e-9, 0, VDD)
        low = blan if bit else bla
        low -= ramp(t, start + 5e-9, start + 5.5e-9, 0, 0.2) - ramp(t, start + 8.5e-9, start + 9e-9, 0, 0.2)
        if bit and start != stuck_low_at:
            out += ramp(t, on + 0.3e-9, on + 0.4e-9, 0, VDD) - ramp(t, cap + 0.2e-9, cap + 0.3e-9, 0, VDD)
    return {"time": t, "v(sae)": sae, "v(rel)": rel, "v(out)": out, "v(bla)": bla, "v(blan)": blan,
            "v(xf1.t)": np.full_like(t, 0.05), "v(xf2.t)": np.full_like(t, 0.25)}


def test_sa_icmr_window_known_answer(tmp_path):
    write_table(tmp_path / "window.txt", icmr_waves())
    r = run_post("sa_icmr_post.py", tmp_path)
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "floor_steered_v") == pytest.approx(0.994, abs=1e-3)
    assert figure(r.stdout, "window_margin_mv") == pytest.approx(206, abs=1)


def test_sa_icmr_unresolved_read_fails(tmp_path):
    # the first read, from the lines' idle level, leaves the output low
    write_table(tmp_path / "window.txt", icmr_waves(stuck_low_at=10e-9))
    r = run_post("sa_icmr_post.py", tmp_path)
    assert r.returncode != 0
    assert "does not stand at 1" in r.stderr
    assert "window_margin_mv" not in r.stdout
