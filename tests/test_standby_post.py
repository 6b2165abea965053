"""Short tests of the standby bench's post script, on files with known answers."""
import numpy as np
import pytest

from test_posts import VDD, figure, run_post, write_table

NODESET = (".nodeset v(xdut.xarr.x_r0_c0.q)={vdd} v(xdut.xarr.x_r0_c0.qb)=0\n"
           ".nodeset v(xdut.xarr.x_r0_c15.q)=0 v(xdut.xarr.x_r0_c15.qb)={vdd}\n"
           ".nodeset v(xdut.vbna)={vdd > 1.9 ? 0.66 : 0.707}\n")
EXPECT = "# window_from_s window_to_s\nwindow 3.00000e-08 5.00000e-08\n"
LINES = ("v(xdut.bla0)", "v(xdut.blan0)", "v(xdut.blb15)", "v(xdut.blbn15)", "v(xdut.rbla)",
         "v(xdut.rblan)", "v(xdut.dbla)", "v(xdut.dblb)")


def standby_columns(i_vdd, i_vddar, rst_high_at=2e-9, clock_stop=19e-9, q00=VDD, creep=0.0):
    """Supply currents as functions of time; RST_N rises at rst_high_at; the clocks pulse until
    clock_stop; the bitlines rise by `creep` V over the run."""
    t = np.linspace(0, 50e-9, 501)
    clk = np.where((t > 5e-9) & (t < clock_stop), VDD, 0.0)
    cols = {"time": t, "i(vdd)": -i_vdd(t), "i(vddar)": -i_vddar(t),
            "v(rst_n)": np.where(t > rst_high_at, VDD, 0.0), "v(clka)": clk, "v(clkb)": clk,
            "v(xdut.vbna)": np.full_like(t, 0.707), "v(xdut.vbnb)": np.full_like(t, 0.707)}
    for name in LINES:
        cols[name] = 1.2 + creep * t / 50e-9
    cols["v(xdut.xarr.x_r0_c0.q)"] = np.full_like(t, q00)
    cols["v(xdut.xarr.x_r0_c0.qb)"] = VDD - cols["v(xdut.xarr.x_r0_c0.q)"]
    cols["v(xdut.xarr.x_r0_c15.q)"] = np.zeros_like(t)
    cols["v(xdut.xarr.x_r0_c15.qb)"] = np.full_like(t, VDD)
    return cols


def run_standby(tmp_path, cols, expect=EXPECT):
    write_table(tmp_path / "standby.txt", cols)
    (tmp_path / "standby.expect").write_text(expect)
    (tmp_path / "standby.nodeset.spice").write_text(NODESET)
    return run_post("standby_post.py", tmp_path, str(tmp_path / "standby.expect"),
                    str(tmp_path / "standby.nodeset.spice"))


def flat(value):
    return lambda t: np.full_like(t, value)


def test_standby_known_answer(tmp_path):
    # VDD 17 uA with a 1% ringing on alternate points, VDDAR 0.05 uA; a 30 uA spike before the
    # window must not count
    ring = np.where(np.arange(501) % 2, 1.01, 0.99)
    spike = lambda t: np.where(t < 25e-9, 30e-6, 17e-6) * ring
    r = run_standby(tmp_path, standby_columns(spike, flat(0.05e-6)))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "i_standby_vdd_ua") == pytest.approx(17.0, rel=2e-3)
    assert figure(r.stdout, "i_standby_vddar_ua") == pytest.approx(0.05, rel=2e-3)
    assert figure(r.stdout, "i_standby_ua") == pytest.approx(17.05, rel=2e-3)


def test_standby_supplies_not_swapped(tmp_path):
    r = run_standby(tmp_path, standby_columns(flat(3e-6), flat(1e-6)))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "i_standby_vdd_ua") == pytest.approx(3.0, rel=1e-3)
    assert figure(r.stdout, "i_standby_vddar_ua") == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("supply", ["vdd", "vddar"])
def test_standby_drifting_current_fails(tmp_path, supply):
    drift = lambda t: 1e-6 * (1 + t / 50e-9)
    cols = (standby_columns(drift, flat(1e-6)) if supply == "vdd"
            else standby_columns(flat(1e-6), drift))
    r = run_standby(tmp_path, cols)
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_creeping_bitline_fails(tmp_path):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), creep=5e-3))
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_lost_cell_fails(tmp_path):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), q00=0.8))
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_running_clock_fails(tmp_path):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), clock_stop=40e-9))
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_reset_low_fails(tmp_path):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), rst_high_at=35e-9))
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_missing_waveform_fails(tmp_path):
    cols = standby_columns(flat(17e-6), flat(0.05e-6))
    del cols["i(vddar)"]
    r = run_standby(tmp_path, cols)
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_short_run_fails(tmp_path):
    cols = {k: v[:400] for k, v in standby_columns(flat(17e-6), flat(0.05e-6)).items()}
    r = run_standby(tmp_path, cols)
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


@pytest.mark.parametrize("expect", ["", "window 5e-08 3e-08\n", "window 3e-08 five\n"])
def test_standby_garbled_window_fails(tmp_path, expect):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6)), expect=expect)
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


def test_standby_garbled_waveform_fails(tmp_path):
    (tmp_path / "standby.txt").write_text(" time i(vdd)\n 0 1e-6\n 1e-9 oops\n")
    (tmp_path / "standby.expect").write_text(EXPECT)
    (tmp_path / "standby.nodeset.spice").write_text(NODESET)
    r = run_post("standby_post.py", tmp_path, str(tmp_path / "standby.expect"),
                 str(tmp_path / "standby.nodeset.spice"))
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout
