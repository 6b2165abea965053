"""Failure paths of the logic bench's command."""
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_bench(folder, params):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py"),
                           "--params", str(params), "--out", str(folder / "run")],
                          capture_output=True, text=True, cwd=ROOT)


def test_missing_parameter_file_fails(tmp_path):
    r = run_bench(tmp_path, tmp_path / "absent.params")
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_garbled_parameter_file_fails(tmp_path):
    params = tmp_path / "garbled.params"
    params.write_text("a_ck_start_ns = 0.3\na_pre_v = high\n")
    r = run_bench(tmp_path, params)
    assert r.returncode != 0
    assert "failures =" not in r.stdout


def test_incomplete_parameter_file_fails(tmp_path):
    params = tmp_path / "short.params"
    params.write_text("a_ck_start_ns = 0.3\n")
    r = run_bench(tmp_path, params)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
