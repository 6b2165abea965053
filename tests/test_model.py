"""The model and its bench script on parameter files and DOUT logs with known answers."""
import os
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import model_bench as mb  # noqa: E402

PORT = {"ck_start_ns": 0.3, "start_wl_ns": 0.5, "pre_v": 1.3, "wl_write_ns": 1.5}
# (stem, unit): value; after a write the name takes _w between them
HIST = {("slew", "_v_per_ns"): 1.5, ("dbl_gain", ""): 2.0, ("dbl_start", "_v"): 1.7,
        ("dbl_trip", "_v"): 1.1, ("trip_sae", "_ns"): 0.1, ("sae_out", "_ns"): 0.8,
        ("sae_le", "_ns"): 1.0, ("le_dout", "_ns"): 0.2}


def params_text(**over):
    lines = ["# parameters with known answers"]
    for p in "ab":
        for k, v in PORT.items():
            lines.append(f"{p}_{k} = {over.get(f'{p}_{k}', v)}")
        for (stem, unit), v in HIST.items():
            for suffix in ("", "_w"):
                name = f"{p}_{stem}{suffix}{unit}"
                lines.append(f"{name} = {over.get(name, v)}")
    lines.append(f"split_need_mv = {over.get('split_need_mv', 120)}")
    return "\n".join(lines) + "\n"


def expected_access(port="a", **over):
    values = dict(PORT, **{stem + unit: v for (stem, unit), v in HIST.items()})

    def g(k):
        return over.get(f"{port}_{k}", values[k])
    trip = (g("dbl_start_v") - g("dbl_trip_v")) / (g("dbl_gain") * g("slew_v_per_ns"))
    return (g("ck_start_ns") + g("start_wl_ns") + trip + g("trip_sae_ns")
            + max(g("sae_out_ns"), g("sae_le_ns")) + g("le_dout_ns"))


# reset released at 15 ns, two release edges, then A reads row 15 (DOUT15 rises) and B row 14
SEQ = """timing 4.0 4.0 80.0
init 14 4000
init 15 8000
rst 0.0 0
rst 15.0 1
edge a 20.0 n 0 0000
edge a 30.0 n 0 0000
edge a 40.0 r 15 0000
edge b 21.0 n 0 0000
edge b 31.0 n 0 0000
edge b 51.0 r 14 0000
"""
EXPECT = """read a 4.0e-08 15 1 0 1 1
read b 5.1e-08 14 0 1 0 1
"""


def run(tmp_path, text):
    (tmp_path / "p.params").write_text(text)
    (tmp_path / "s.seq").write_text(SEQ)
    (tmp_path / "e.expect").write_text(EXPECT)
    log = mb.run_model(str(tmp_path / "p.params"), str(tmp_path / "s.seq"), str(tmp_path))
    return mb.parse_log(log)


def test_known_slew_gives_its_access(tmp_path):
    changes = run(tmp_path, params_text())
    a = mb.access_of(changes["a"], 40.0, 50.0, 1, 0)
    assert a == pytest.approx(expected_access(), abs=0.002)


def test_faster_cell_shortens_the_dummy_path(tmp_path):
    slow = mb.access_of(run(tmp_path, params_text())["a"], 40.0, 50.0, 1, 0)
    fast = mb.access_of(run(tmp_path, params_text(a_slew_v_per_ns=3.0))["a"], 40.0, 50.0, 1, 0)
    assert slow - fast == pytest.approx(0.6 / 2.0 / 1.5 - 0.6 / 2.0 / 3.0, abs=0.002)
    assert fast == pytest.approx(expected_access(a_slew_v_per_ns=3.0), abs=0.002)


def test_split_under_the_need_reads_x(tmp_path):
    # the dummy path trips after 0.2 ns: 1.5 V/ns gives 450 mV, under a 500 mV need
    changes = run(tmp_path, params_text(split_need_mv=500))
    assert changes["a"][-1][1] is None
    with pytest.raises(mb.BenchError):
        mb.access_of(changes["a"], 40.0, 50.0, 1, 0)


def test_missing_parameter_file_fails(tmp_path):
    (tmp_path / "s.seq").write_text(SEQ)
    with pytest.raises(mb.BenchError):
        mb.run_model(str(tmp_path / "none.params"), str(tmp_path / "s.seq"), str(tmp_path))


@pytest.mark.parametrize("text", [
    params_text().replace("a_slew_v_per_ns = 1.5", "a_slew_v_per_ns 1.5"),
    params_text().replace("b_le_dout_w_ns = 0.2\n", ""),
    params_text().replace("a_pre_v = 1.3", "a_pre_v = 1.3\na_pre_v = 1.3"),
    params_text().replace("a_pre_v = 1.3", "a_pre_vv = 1.3"),
    params_text().replace("a_sae_le_ns = 1.0", "a_sae_le_ns = nan"),
    params_text().replace("a_sae_le_ns = 1.0", "a_sae_le_ns = -1.0"),
])
def test_garbled_parameter_file_fails(tmp_path, text):
    with pytest.raises(mb.BenchError):
        run(tmp_path, text)


def test_model_access_times_both_ports(tmp_path):
    run(tmp_path, params_text(b_sae_le_ns=1.4))
    case, t = mb.model_access(str(tmp_path / "model_tb.log"), str(tmp_path / "e.expect"))
    assert case.startswith("b@51.0")
    assert t == pytest.approx(expected_access("b", b_sae_le_ns=1.4), abs=0.002)


@pytest.mark.parametrize("slow", ["a", "b"])
def test_worst_in_either_port_order(slow):
    fast = "b" if slow == "a" else "a"
    for order in ((slow, fast), (fast, slow)):
        acc = {f"{p}@40.0ns_row15": (3.1 if p == slow else 2.5) for p in order}
        case, t = mb.worst(acc)
        assert case.startswith(slow) and t == 3.1


def test_wrong_word_fails():
    changes = [(0.0, 0x0000), (42.0, 0x4000)]
    with pytest.raises(mb.BenchError):
        mb.access_of(changes, 40.0, 50.0, 1, 0)


def test_unknown_word_fails():
    changes = [(0.0, 0x0000), (42.0, None)]
    with pytest.raises(mb.BenchError):
        mb.access_of(changes, 40.0, 50.0, 1, 0)


def test_garbled_log_fails(tmp_path):
    (tmp_path / "l.log").write_text("dout a 42.0\n")
    with pytest.raises(mb.BenchError):
        mb.parse_log(str(tmp_path / "l.log"))
