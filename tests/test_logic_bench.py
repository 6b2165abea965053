"""Failure paths of the logic bench's command."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def run_bench(folder, params):
    return subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "logic_bench.py"),
                           "--params", str(params), "--out", str(folder / "run")],
                          capture_output=True, text=True, cwd=ROOT)


@pytest.mark.parametrize("name, text", [
    ("absent.params", None),                                      # missing
    ("garbled.params", "a_ck_start_ns = 0.3\na_pre_v = high\n"),  # unreadable value
    ("short.params", "a_ck_start_ns = 0.3\n"),                    # incomplete
])
def test_bad_parameter_file_fails(tmp_path, name, text):
    params = tmp_path / name
    if text is not None:
        params.write_text(text)
    r = run_bench(tmp_path, params)
    assert r.returncode != 0
    assert "failures =" not in r.stdout
