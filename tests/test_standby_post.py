"""Short tests of the standby bench's post script, on files with known answers."""
import numpy as np
import pytest

from test_posts import VDD, figure, ramp, run_post, write_table

NODESET = (".nodeset v(xdut.xarr.x_r0_c0.q)={vdd} v(xdut.xarr.x_r0_c0.qb)=0\n"
           ".nodeset v(xdut.xarr.x_r0_c15.q)=0 v(xdut.xarr.x_r0_c15.qb)={vdd}\n"
           ".nodeset v(xdut.vbna)={vdd > 1.9 ? 0.66 : 0.707}\n")
ROW0 = [1, 0] * 8
ROW1 = [0, 1] * 8
READS = (("a", 55e-9, 0, ROW0), ("b", 55e-9, 0, ROW0), ("a", 65e-9, 1, ROW1), ("b", 65e-9, 1, ROW1))
WINDOW = "# window_from_s window_to_s\nwindow 3.00000e-08 5.00000e-08\n"
EXPECT = WINDOW + "".join(f"read {p} {t:.5e} {row} " + " ".join(map(str, bits)) + "\n"
                          for p, t, row, bits in READS)
LINES = ("v(xdut.bla0)", "v(xdut.blan0)", "v(xdut.blb15)", "v(xdut.blbn15)", "v(xdut.rbla)",
         "v(xdut.rblan)", "v(xdut.dbla)", "v(xdut.dblb)")


def pulses(t, starts):
    """A clock high for 4 ns from each start, with 0.1 ns edges."""
    v = np.zeros_like(t)
    for t0 in starts:
        v += ramp(t, t0 - 50e-12, t0 + 50e-12, 0, VDD) - ramp(t, t0 + 3.95e-9, t0 + 4.05e-9, 0, VDD)
    return v


def standby_columns(i_vdd, i_vddar, rst_high_at=2e-9, stray_edge=None, q00=VDD, creep=0.0,
                    access=None, stuck=None):
    """Supply currents as functions of time; RST_N rises at rst_high_at; each clock gives its two
    release edges (5 and 15 ns), a stray edge if given, and the reads' edges; the bitlines rise by
    `creep` V over the idle stretch. access: {port: ns} from the edge to each DOUT's 50% point;
    stuck: (port, bit) of a DOUT that stays 0."""
    access = access or {"a": 1.5, "b": 1.8}
    t = np.linspace(0, 75e-9, 1501)
    starts = [5e-9, 15e-9] + ([stray_edge] if stray_edge else []) + [55e-9, 65e-9]
    clk = pulses(t, starts)
    cols = {"time": t, "i(vdd)": -i_vdd(t), "i(vddar)": -i_vddar(t),
            "v(rst_n)": np.where(t > rst_high_at, VDD, 0.0), "v(clka)": clk, "v(clkb)": clk,
            "v(xdut.vbna)": np.full_like(t, 0.707), "v(xdut.vbnb)": np.full_like(t, 0.707)}
    for name in LINES:
        cols[name] = 1.2 + creep * np.minimum(t, 50e-9) / 50e-9
    cols["v(xdut.xarr.x_r0_c0.q)"] = np.full_like(t, q00)
    cols["v(xdut.xarr.x_r0_c0.qb)"] = VDD - cols["v(xdut.xarr.x_r0_c0.q)"]
    cols["v(xdut.xarr.x_r0_c15.q)"] = np.zeros_like(t)
    cols["v(xdut.xarr.x_r0_c15.qb)"] = np.full_like(t, VDD)
    for port in "ab":
        for i in range(16):
            v = np.zeros_like(t)
            level = 0.0
            for p, edge, _, bits in READS:
                if p != port or (port, i) == stuck:
                    continue
                t50 = edge + access[port] * 1e-9
                v += ramp(t, t50 - 50e-12, t50 + 50e-12, 0, (bits[i] - level) * VDD)
                level = bits[i]
            cols[f"v(dout{port}{i})"] = v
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
    ring = np.where(np.arange(1501) % 2, 1.01, 0.99)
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
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), stray_edge=35e-9))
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
    cols = {k: v[:800] for k, v in standby_columns(flat(17e-6), flat(0.05e-6)).items()}
    r = run_standby(tmp_path, cols)
    assert r.returncode != 0
    assert "i_standby_ua" not in r.stdout


@pytest.mark.parametrize("expect", ["", "window 5e-08 3e-08\n", "window 3e-08 five\n", WINDOW])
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


@pytest.mark.parametrize("slow", ["a", "b"])
def test_idle_reads_known_answer(tmp_path, slow):
    # the slower port sets the access, in both port orders
    access = {"a": 1.2, "b": 1.2, slow: 2.4}
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), access=access))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "idle_read_bit_errors") == 0
    assert figure(r.stdout, "idle_read_access_ns") == pytest.approx(2.4, abs=0.01)
    assert figure(r.stdout, "i_standby_vdd_ua") == pytest.approx(17.0, rel=1e-3)


def test_idle_read_stuck_bit(tmp_path):
    # DOUTB0 never rises: one wrong bit at the first read; the second read wants 0 there
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), stuck=("b", 0)))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "idle_read_bit_errors") == 1
    assert "idle_read_access_ns =" not in r.stdout


def test_idle_read_late_output(tmp_path):
    # port A's outputs move 9.7 ns after each edge, past the 9.5 ns sample: the first read's 8 ones
    # and all 16 bits of the second read are wrong
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6), access={"a": 9.7, "b": 1.5}))
    assert r.returncode == 0, r.stderr
    assert figure(r.stdout, "idle_read_bit_errors") == 24
    assert "idle_read_access_ns =" not in r.stdout


def test_idle_read_missing_output_fails(tmp_path):
    cols = standby_columns(flat(17e-6), flat(0.05e-6))
    del cols["v(doutb7)"]
    r = run_standby(tmp_path, cols)
    assert r.returncode != 0
    assert "idle_read_bit_errors" not in r.stdout


@pytest.mark.parametrize("line", ["read c 5.5e-08 0 " + "1 " * 16, "read a 5.5e-08 0 1 0 1\n",
                                  "read a 4.5e-08 0 " + "1 0 " * 8])
def test_idle_read_garbled_or_early_read_fails(tmp_path, line):
    r = run_standby(tmp_path, standby_columns(flat(17e-6), flat(0.05e-6)),
                    expect=WINDOW + line.strip() + "\n")
    assert r.returncode != 0
    assert "idle_read_bit_errors" not in r.stdout
