"""Short tests of the cell_write, leakage and sense_margin post scripts, on files with known answers."""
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


def ramp(t, t0, t1, v0, v1):
    return np.interp(t, [t0, t1], [v0, v1])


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
