#!/usr/bin/env python3
"""jiaport logic bench and reset test."""
import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd")
CELL_VERILOG = [os.path.join(KIT, "verilog", "primitives.v"),
                os.path.join(KIT, "verilog", "sky130_fd_sc_hd.v")]
IVERILOG = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY="]


def src(path):
    return os.path.join(ROOT, path)


def run(what, cmd, log, cwd=None, env=None):
    """Run cmd with its output echoed and kept in log, and return its exit code and output."""
    print("logic: " + what, flush=True)
    lines = []
    with open(log, "w") as f:
        proc = subprocess.Popen(cmd, cwd=cwd, env=env, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True)
        for line in proc.stdout:
            f.write(line)
            print(line, end="", flush=True)
            lines.append(line)
        proc.wait()
    return proc.returncode, "".join(lines)


def figure(name, text):
    values = re.findall(r"^%s = (\d+)\s*$" % re.escape(name), text, re.M)
    if len(values) != 1:
        sys.exit("logic: %s printed %d times" % (name, len(values)))
    return int(values[0])


def synthesise(out):
    """Synthesise rtl/jiaport_ctrl.sv with `make ctrl`'s script, written out as Verilog."""
    netlist = os.path.join(out, "jiaport_ctrl.v")
    cmd = ["make", "-C", ROOT, "ctrl-verilog", "CTRL_V=" + netlist]
    rc, _ = run("synthesising rtl/jiaport_ctrl.sv", cmd, os.path.join(out, "yosys.log"))
    if rc != 0 or not os.path.isfile(netlist):
        sys.exit("logic: synthesis of rtl/jiaport_ctrl.sv failed (rc %d)" % rc)
    return netlist


def simulate(out, top, sources, params, plusargs):
    vvp = os.path.join(out, top + ".vvp")
    cmd = IVERILOG + ['-DMODEL_PARAMS="%s"' % params, "-s", top, "-o", vvp] + sources + CELL_VERILOG
    rc, _ = run("compiling " + top, cmd, os.path.join(out, top + ".compile.log"), cwd=out)
    if rc != 0:
        sys.exit("logic: %s did not compile (rc %d)" % (top, rc))
    cmd = ["vvp", "-n", vvp] + plusargs
    rc, text = run("running " + top, cmd, os.path.join(out, top + ".log"), cwd=out)
    if rc != 0:
        sys.exit("logic: %s ended with rc %d" % (top, rc))
    return text


def main():
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--params", help="model parameter file (default: made by scripts/model_params.py)")
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or src("build/logic"),
                    help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    ap.add_argument("--seed", type=int, default=1)
    args = ap.parse_args()

    out = os.path.abspath(args.out)
    os.makedirs(out, exist_ok=True)

    # Take the model's parameters from the block runs
    if args.params:
        params = os.path.abspath(args.params)
    else:
        cmd = [sys.executable, src("scripts/model_params.py"), out]
        rc, _ = run("making the model parameters", cmd, os.path.join(out, "model_params.log"), cwd=ROOT)
        if rc != 0:
            sys.exit("logic: scripts/model_params.py failed (rc %d)" % rc)
        params = os.path.join(out, "jiaport_model.params")
    if not os.path.isfile(params):
        sys.exit("logic: no parameter file %s" % params)
    if '"' in params or "\\" in params:
        sys.exit("logic: the parameter file's path must hold no quote or backslash")
    print("logic: model parameters from %s" % params, flush=True)

    # Run the logic bench on the model and the RTL ctrl
    text = simulate(out, "logic_tb",
                    [src("benches/logic_tb.sv"), src("rtl/jiaport_model.sv"), src("rtl/jiaport_ctrl.sv")],
                    params, ["+seed=%d" % args.seed])
    figure("failures", text)

    # Run the reset test on the synthesised ctrl
    netlist = synthesise(out)
    text = simulate(out, "logic_reset_tb",
                    [src("benches/logic_reset_tb.sv"), src("rtl/jiaport_model.sv"), netlist],
                    params, [])
    figure("unknown_outputs", text)


if __name__ == "__main__":
    main()
