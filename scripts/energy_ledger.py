#!/usr/bin/env python3
"""Energy ledger of a read on port A."""
import argparse
import fnmatch
import json
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK, "sky130A", "libs.tech", "combined")
MAGIC_TECH = os.path.join(PDK, "sky130A", "libs.tech", "magic", "sky130A.tech")

VDD = 1.8
PERIOD_NS = 10.0

# Netlists of the energy bench, top first; the drawn col_periph is its extraction.
NETLISTS = ["benches/gen/dut_e.spice", "cells/gen/jiaport_e.spice", "cells/gen/array.spice",
            "build/extracted/col_periph.spice", "build/ctrl/jiaport_ctrl.spice",
            "cells/bitcell.spice", "cells/bitcell_half.spice", "cells/sa_bias.spice",
            "cells/row_decoder.spice", "cells/timing.spice", "cells/dout_latch.spice"]
MAKES = {"build/extracted/col_periph.spice": "signoff extract signoff/col_periph.toml col_periph",
         "build/ctrl/jiaport_ctrl.spice": "make ctrl"}

# Each supply pin of jiaport_e is one share of the energy bench; port A's input sources are ctrl's.
SHARES = {"vdd_col": "sense", "vdd_tim": "timing", "vddar": "bitlines", "vdd_lat": "latches",
          "vdd_ctrl": "ctrl", "vdd_bias": "bias", "vdd_dec": "decoder", "source": "ctrl"}
BLOCKS = ["sense", "timing", "bitlines", "latches", "ctrl", "bias", "decoder"]
RAILS = {"0": 0.0, **{k: VDD for k in SHARES if k != "source"}}


def log(msg):
    print(msg, flush=True)


def short(net):
    return net[5:] if net.startswith("xdut.") else net


def match(table, net):
    """Value of the first pattern of a table that matches a net (named without xdut.)."""
    for pattern, value in table:
        if fnmatch.fnmatchcase(short(net), pattern):
            return value
    return None


# ---- what moves on a read ----

# Rising edges a read and the levels each rises between (V): port A reads row 0 (every bit 1) and
# row 1 (every bit 0) in turn, so a data net moves on every other read. A bare number is a
# full-rail logic net. Partial levels are read off run ledger_probe (doc/energy_ledger.md): a
# bitline's low level at PRE's rise, once the amplifier's kick has come back; s, d and t at SAE's
# fall; stack nodes over the reads.
TRANSITIONS = [
    # timing: START's copy, the latch T, the chains to PRE, WLEN, RWL, SAE, REL, kl and LE
    ("xtima.startn", 0.5), ("xtima.x", 0.5), ("xtima.tn", 0.5), ("xtima.t", 0.5),
    ("xtima.tns", [(0.5, 0.0, 0.165)]), ("xtima.fp", [(0.5, 0.78, VDD)]),
    ("xtima.fn", [(0.5, 0.0, 1.20)]), ("xtima.xn1", [(0.5, 0.0, 1.20)]),
    ("xtima.xn3", [(0.5, 0.0, 1.20)]), ("xtima.xp", [(0.5, 0.644, VDD), (0.5, 1.46, VDD)]),
    ("xtima.acp", [(1, 1.53, VDD)]), ("xtima.kp1", [(1, 0.565, VDD)]),
    ("xtima.rwp", [(1, 0.651, VDD)]), ("xtima.wlp", [(1, 0.673, VDD)]),
    ("xtima.le1", [(1, 0.0, 1.22)]), ("xtima.ss1", [(1, 0.0, 1.29)]),
    ("xtima.ss2", [(1, 0.0, 1.11)]), ("xtima.rl1", [(1, 0.0, 1.15)]), ("xtima.rl2", [(1, 0.0, 1.04)]),
    ("xtima.wds", [(1, 0.876, 1.222)]), ("xtima.wes", [(1, 0.866, 1.212)]), ("xtima.dns", [(1, 0.0, 0.075)]),
    ("xtima.rks", [(1, 0.0, 0.085)]), ("xtima.kn1", [(1, 0.0, 0.11)]),
    *[(f"xtima.{n}", 1) for n in ("actrn", "act", "actb", "actd", "ad1", "d1a", "det", "done", "doneb",
                                  "donern", "lb1", "lb2", "len", "rdok", "rdokn", "reln", "rw1", "rw2",
                                  "saed", "saen")],
    *[(n, 1) for n in ("prea", "prena", "saea", "rela", "lea", "wlena", "rwla", "kla", "dbla", "routa")],
    # the replica column's amplifier resolves a 1 on every read
    ("xcolr.xsa_s", [(1, 0.353, 0.730)]), ("xcolr.xsa_x", [(1, 0.398, VDD)]),
    ("xcolr.xsa_d", [(1, 1.555, 1.614)]), ("xcolr.xsa_t", [(1, 0.0, 0.249)]),
    # decoder: rows 0 and 1 in turn, their predecode lines and NAND3 stacks
    ("xdeca.a0n", 0.5), ("xdeca.p[01]n", 0.5), ("xdeca.p[01]s[12]", [(0.5, 0.0, 1.05)]),
    ("xdeca.p[23]s1", [(1, 0.80, 1.15)]), ("xdeca.x[01]", [(0.5, 0.0, 1.73)]),
    ("xdeca.y[01]", 0.5), ("xdeca.r[01]m", [(0.5, 1.44, VDD)]),
    ("xdeca.r[45]m", [(0.5, 0.69, 0.90)]), ("xdeca.r[89]m", [(0.5, 0.60, 0.77)]),
    ("xdeca.r1[23]m", [(0.5, 0.60, 0.77)]), ("xdeca.kx", [(1, 0.0, 0.47)]), ("wla[01]", 0.5),
    # sense amplifiers: a 1 steers x low, a 0 steers d low
    ("xcol*.xsa_s", [(0.5, 0.346, 0.730), (0.5, 0.416, 0.730)]),
    ("xcol*.xsa_x", [(0.5, 0.373, VDD), (0.5, 1.769, VDD)]),
    ("xcol*.xsa_d", [(0.5, 1.568, 1.610), (0.5, 1.256, 1.616)]),
    ("xcol*.xsa_t", [(0.5, 0.0, 0.241), (0.5, 0.0, 0.293)]),
    ("souta*", 0.5), ("xlata*.x", 0.5),
    # output latches, DOUT and its load
    ("xlata*.leb", 1), ("xlata*.qn", 0.5), ("xlata*.qs", [(0.5, 0.0, 0.12)]),
    ("xlata*.fp", [(0.5, 0.78, VDD)]), ("xlata*.fn", [(0.5, 0.0, 1.18)]), ("douta*", 0.5),
    # bitlines: the high line sags, the low line falls, both return with PRE
    ("bla[0-9]*", [(0.5, 1.098, 1.206), (0.5, 0.965, 1.206)]),
    ("blan[0-9]*", [(0.5, 0.914, 1.208), (0.5, 1.134, 1.208)]),
    ("rbla", [(1, 1.108, 1.206)]), ("rblan", [(1, 0.940, 1.208)]),
    # ctrl's pins: the clock, address bit 0 and START; its cells follow them
    ("clka", 1), ("addra0", 0.5), ("starta", 0.5),
]

# Nets that are neither rails nor logic, at their level between reads (V).
ANALOG = [("bl[ab][0-9]*", 1.21), ("bl[ab]n[0-9]*", 1.21), ("rbl[ab]", 1.21), ("rbl[ab]n", 1.21),
          ("vbn[ab]", 0.71), ("xcol*.xs[ab]_s", 0.73), ("xcol*.xs[ab]_d", 1.61), ("xcol*.xs[ab]_t", 0.0),
          ("xcol*.xw[ab]_h", 1.45)]
# Moving logic nets beside an analog net while it moves: SAE high, PRE low, the wordline killed.
DURING_READ = [("prea", 0.0), ("prena", VDD), ("saea", VDD), ("rela", VDD), ("wla[01]", 0.0),
               ("xcol*.xsa_x", VDD), ("souta*", 0.0), ("routa", 0.0)]

# The bench's static inputs during the reads (benches/gen/energy.stim.spice after 120 ns) and the
# registers that hold them: rows 0 and 1, resets released, port B idle.
STATIC_INPUTS = {"rst_n": 1, "ena": 1, "wea": 0, "addra1": 0, "addra2": 0, "addra3": 0, "clkb": 0,
                 "enb": 0, "web": 1, "xdut.wea_q": 0, "xdut.addra_q1": 0, "xdut.addra_q2": 0,
                 "xdut.addra_q3": 0, "xdut.rsta_n": 1, "xdut.rstb_n": 1}

# The supply that charges a net whose channel paths reach more than one: the output latch's x
# rises through its transmission gate from the sense output, the timing block's latch T through
# its own from START (ctrl's flop), the bitlines from the precharge.
PAID_BY = [("xlata*.x", "vdd_col"), ("xtima.x", "vdd_ctrl"), ("xlata*.fn", "vdd_lat"),
           ("xtima.fn", "vdd_tim"), ("bl[ab]*", "vddar"), ("rbl[ab]*", "vddar"),
           ("clka", "source"), ("addra0", "source")]

# The bench's sources drive port A's pins through 1 kOhm with 100 ps ramps, slow against the pins'
# RC, so a source takes back on the fall nearly all it gave on the rise. It pays the resistor's
# loss, 2 (R C / ramp) C V^2 a cycle.
SOURCE_R = 1e3
SOURCE_RAMP = 100e-12

# s, x and d discharge through the tail while SAE is high and are charged back from VDD after it,
# so their charge is part of the tail's, which the ledger counts as a current.
IN_TAIL = [("xcol*.xs[ab]_s", 1), ("xcol*.xs[ab]_x", 1), ("xcol*.xs[ab]_d", 1)]

# SAE's mean high time over the four reads, VBN's mean rise while SAE is high (the tails' drains
# lift it through their gate-drain capacitance), and the bitlines at SAE's rise, where the tail's
# operating point is taken (run ledger_probe).
SAE_HIGH_NS = 0.973
VBN_LIFT = 0.0049
READ_INPUTS = (1.144, 0.960)
IDLE_LINE = 1.21

# Stages whose input moves slowly, with that input's 10-90% rise and fall (ps) in run
# ledger_probe (x over its own swing, the rest over 0 to VDD): (output nets, input net, rise, fall).
CROWBAR = [
    ("souta*", "xsa_x", 492, 737),            # x slews at ISS / C_x
    ("routa", "xsa_x", 489, 726),
    ("xtima.det", "dbla", 606, 222),          # the dummy bitline rises through a 1 um PMOS
    ("kla", "dbla", 606, 222),
    ("xtima.d1a", "routa", 351, 197),
    ("xtima.lb1", "xtima.saed", 193, 168),    # the slow L 0.5 inverters of the LE pulse
    ("xtima.lb2", "xtima.lb1", 226, 135),
    ("xtima.donern", "xtima.lb2", 157, 126),
    ("lea", "xtima.len", 198, 131),
    ("prea", "xtima.act", 184, 137),
    ("saea", "xtima.saen", 164, 88),
    ("xlata*.leb", "lea", 165, 130),
    ("xlata*.qn", "xlata*.x", 192, 136),
    ("douta*", "xlata*.qn", 162, 128),
    ("xdeca.y[01]", "xdeca.x[01]", 153, 373),  # the kill pulls x down slowly
]


# ---- netlists ----

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
DIRECTIVES = (".subckt", ".ends", ".end", ".param", ".option", ".options", ".global")


def number(text):
    """A SPICE number with its scale suffix (10f, 650000u, 1.2e-14)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not m:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1.0)


def read_netlist(text, where="netlist"):
    """Subcircuits {name: (ports, elements)} and the top-level elements of one SPICE file.
    Elements are ('x', name, nodes, cell, params) and ('c', name, (a, b), farads)."""
    lines = []
    for raw in text.splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if not lines:
                raise ValueError(f"{where}: a continuation line with nothing before it")
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    subckts, top, cur = {}, [], None
    for line in lines:
        tokens = line.split()
        key = tokens[0].lower()
        if key == ".subckt":
            if cur is not None or len(tokens) < 2:
                raise ValueError(f"{where}: a .subckt inside another or with no name")
            cur = (tokens[1].lower(), [t.lower() for t in tokens[2:] if "=" not in t], [])
        elif key == ".ends":
            if cur is None:
                raise ValueError(f"{where}: .ends with no .subckt")
            subckts[cur[0]] = (cur[1], cur[2])
            cur = None
        elif key.startswith("."):
            if key not in DIRECTIVES:
                raise ValueError(f"{where}: {tokens[0]} is not read by the ledger")
        elif key[0] == "c":
            if len(tokens) < 4:
                raise ValueError(f"{where}: capacitor {tokens[0]} has no value")
            nodes = (tokens[1].lower(), tokens[2].lower())
            (cur[2] if cur else top).append(("c", key, nodes, number(tokens[3])))
        elif key[0] == "x":
            words = [t.lower() for t in tokens[1:] if "=" not in t]
            if len(words) < 2:
                raise ValueError(f"{where}: instance {tokens[0]} has no cell")
            params = {k.lower(): number(v) for k, v in (t.split("=", 1) for t in tokens[1:] if "=" in t)}
            (cur[2] if cur else top).append(("x", key, words[:-1], words[-1], params))
        else:
            raise ValueError(f"{where}: element {tokens[0]} is not read by the ledger")
    if cur is not None:
        raise ValueError(f"{where}: .subckt {cur[0]} has no .ends")
    return subckts, top


def read_files(paths):
    subckts, top = {}, None
    for path in paths:
        full = os.path.join(ROOT, path)
        if not os.path.exists(full):
            hint = f" ({MAKES[path]})" if path in MAKES else ""
            raise FileNotFoundError(f"missing netlist {path}{hint}")
        with open(full) as f:
            sub, elements = read_netlist(f.read(), path)
        for name, body in sub.items():
            subckts.setdefault(name, body)
        top = elements if top is None else top
    return subckts, top


class Flat:
    """A netlist flattened down to the kit's devices and capacitors (kit cells too)."""

    def __init__(self, subckts, top):
        self.devices = []    # (path, model, {d g s b: net}, params)
        self.caps = []       # (path, a, b, farads)
        self.cells = []      # (path, kit cell, {pin: net})
        self.blocks = {}     # (subcircuit, the net on its vdd pin): instances
        self.subckts = subckts
        self.walk(top, "", {})

    def walk(self, elements, prefix, ports):
        net = lambda n: "0" if n == "0" else ports.get(n, prefix + n)  # noqa: E731
        for e in elements:
            if e[0] == "c":
                self.caps.append((prefix + e[1], net(e[2][0]), net(e[2][1]), e[3]))
                continue
            _, name, nodes, cell, params = e
            path = prefix + name
            if cell.startswith("sky130_fd_pr__res"):
                continue
            if cell.startswith("sky130_fd_pr__"):
                if len(nodes) != 4:
                    raise ValueError(f"{path}: {cell} with {len(nodes)} terminals")
                self.devices.append((path, cell, dict(zip("dgsb", map(net, nodes))), params))
                continue
            if cell not in self.subckts:
                raise ValueError(f"{path}: no subcircuit {cell}")
            pins, body = self.subckts[cell]
            if len(pins) != len(nodes):
                raise ValueError(f"{path}: {cell} has {len(pins)} ports, the instance {len(nodes)}")
            inner = dict(zip(pins, map(net, nodes)))
            if cell.startswith("sky130_fd_sc_"):
                self.cells.append((path, cell, inner))
            key = (cell, inner.get("vdd"))
            self.blocks[key] = self.blocks.get(key, 0) + 1
            self.walk(body, path + ".", inner)

    def nets(self):
        found = {c[1] for c in self.caps} | {c[2] for c in self.caps}
        for _, _, nets, _ in self.devices:
            found.update(nets.values())
        return found


def polarity(model):
    for key, pol in (("nfet", "n"), ("pfet", "p")):
        if key in model:
            return pol
    raise ValueError(f"no polarity for {model}")


def channels(devices):
    """{net: [(net across the channel, gate, polarity)]}."""
    chan = {}
    for _, model, nets, _ in devices:
        for a, b in (("d", "s"), ("s", "d")):
            chan.setdefault(nets[a], []).append((nets[b], nets["g"], polarity(model)))
    return chan


# ---- levels ----

class Levels:
    """Fixed levels: rails, analog nets between reads, the cells' stored nodes (q at VDD and qb at 0
    in every real cell, which has one node at each rail whatever it holds; the dummy and replica
    halves from their rail-tied inputs)."""

    def __init__(self, flat):
        self.storage = {}
        for path, model, nets, _ in flat.devices:
            if ".xarr." not in path:
                continue
            for n in nets.values():
                if n.startswith("xdut.xarr.x_r"):
                    self.storage[n] = {"q": VDD, "qb": 0.0}[n.rsplit(".", 1)[1]]
        for path, model, nets, _ in flat.devices:
            if (".xarr." in path and polarity(model) == "n" and nets["g"] in RAILS
                    and nets["s"] == "0" and nets["d"].startswith("xdut.xarr.")):
                self.storage[nets["d"]] = VDD - RAILS[nets["g"]]

    def fixed(self, net):
        if net in RAILS:
            return RAILS[net]
        return self.storage[net] if net in self.storage else match(ANALOG, net)

    def analog(self, net):
        return net not in RAILS and net not in self.storage and match(ANALOG, net) is not None


def static_levels(flat, moving, storage):
    """0 or 1 for the logic nets that stay put on a read, by switch-level evaluation: a net is 1
    when on devices join it to a supply and none that may be on joins it to ground, and the other
    way round. Moving nets count as unknown; nodes in a loop (a flop's) stay unknown (None)."""
    level = {n: int(v > VDD / 2) for n, v in RAILS.items()}
    level.update({n: int(v > VDD / 2) for n, v in storage.items()})
    level.update(STATIC_INPUTS)
    chan = channels(flat.devices)

    def reach(start, rail, strict):
        seen, stack = {start}, [start]
        while stack:
            for m, g, pol in chan.get(stack.pop(), ()):
                v = None if g in moving else level.get(g)
                on = None if v is None else v == (pol == "n")
                if on is False or (strict and on is None):
                    continue
                if m in RAILS:
                    if level[m] == rail:
                        return True
                elif m not in seen and m not in moving:
                    seen.add(m)
                    stack.append(m)
        return False
    for _ in range(12):
        changed = False
        for n in chan:
            if n in RAILS or n in moving or n in storage or n in STATIC_INPUTS:
                continue
            up, down = reach(n, 1, True), reach(n, 0, True)
            v = 1 if up and not reach(n, 0, False) else 0 if down and not reach(n, 1, False) else None
            if v is not None and level.get(n) != v:
                level[n] = v
                changed = True
        if not changed:
            break
    return level


# ---- the kit ----

GEOMETRY = ("w", "l", "ad", "as", "pd", "ps")
CHARGES = ("qg", "qd", "qs", "cgdo", "cgso", "cgbo", "capbd", "capbs")
POINTS = 5


def states(device, net, lo, hi, levels, static, moving):
    """Terminal voltages (d, g, s, b) of a device just before and just after a net rises from lo
    to hi, which is when the net's supply gives its charge.

    A terminal on a rail, an analog net or a logic net that stays put keeps its level (VDD / 2 for
    a node in a flop's loop, the mean of its two). An analog net moves alone, and a moving logic
    net beside it takes its level during a read. Where the net drives a gate, the device's logic
    drain switches with it (the net's driver holds the gate through that Miller charge). Where the
    net is a drain, its stage's input has already switched: a moving gate sits low, nfet off and
    pfet on, and a logic node beyond an on device rises with the net."""
    _, model, nets, _ = device
    pol = polarity(model)
    pull = 0.0 if pol == "n" else VDD

    def fixed(n):
        v = levels.fixed(n)
        if v is None and n not in moving:
            v = VDD / 2 if static.get(n) is None else static[n] * VDD
        return v
    gate = fixed(nets["g"]) if nets["g"] != net else None
    on = (gate > VDD / 2) == (pol == "n") if gate is not None else pol == "p"
    a, b = {}, {}
    for t in "dgsb":
        n = nets[t]
        v = fixed(n)
        if n == net:
            a[t], b[t] = lo, hi
        elif v is not None:
            a[t] = b[t] = v
        elif levels.analog(net):
            v = match(DURING_READ, n)
            if v is None:
                raise ValueError(f"{device[0]}: no level for {n} while {net} moves")
            a[t] = b[t] = v
        elif nets["g"] == net:
            other = nets["s" if t == "d" else "d"]
            flips = fixed(other) is not None or t == "d"
            high = VDD - pull if flips else pull
            a[t], b[t] = (high, pull) if pol == "n" else (pull, high)
        elif t == "g":
            a[t] = b[t] = 0.0
        elif on:
            a[t], b[t] = lo, hi
        else:
            a[t] = b[t] = pull
    return tuple(a[t] for t in "dgsb"), tuple(b[t] for t in "dgsb")


def config_key(device, va, vb):
    _, model, _, params = device
    geometry = [round(params.get(k, 0.0), 4) for k in GEOMETRY]
    return json.dumps([model, geometry, [round(v, 3) for v in va], [round(v, 3) for v in vb]])


def node_name(v):
    return "0" if abs(v) < 5e-5 else ("m" if v < 0 else "p") + str(abs(round(v * 1e4)))


def level_sources(names):
    """A source for each node that node_name gave a level."""
    return [f"V{n} {n} 0 {(-1 if n[0] == 'm' else 1) * int(n[1:]) * 1e-4:.4f}"
            for n in sorted(set(names) - {"0"})]


def ngspice(body, what, timeout=900):
    """Run one deck on the kit at tt, 1.8 V, 25 C (one thread); returns its output. Any ngspice
    error, or a deck that does not reach its last line, stops the ledger."""
    c = os.path.join(KIT, "continuous")
    includes = [f"{c}/{n}.spice" for n in ("parameters_fet_tt", "parameters_res_nom", "parameters_cap_nom",
                                           "models_global", "models_fet", "models_resistors",
                                           "models_capacitors")]
    includes += [f"{KIT}/{n}.spice" for n in ("corners/tt", "corners/tt/specialized_cells",
                                              "rescap/res_typical__cap_typical",
                                              "rescap/res_typical__cap_typical__lin")]
    head = [f"* energy ledger: {what}",
            ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    head += [f".include {p}" for p in includes] + [".temp 25", f".param vdd={VDD}"]
    with tempfile.TemporaryDirectory(dir="/tmp") as tmp:
        with open(os.path.join(tmp, "deck.sp"), "w") as f:
            f.write("\n".join(head) + f"\n{body}\n.end\n")
        with open(os.path.join(tmp, ".spiceinit"), "w") as f:
            f.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        try:
            r = subprocess.run(["ngspice", "-b", "deck.sp"], capture_output=True, text=True,
                               timeout=timeout, cwd=tmp)
        except FileNotFoundError:
            sys.exit("energy_ledger: ngspice is not on the PATH")
    errors = [x for x in (r.stdout + r.stderr).splitlines() if re.search(r"\berror\b", x, re.I)]
    if r.returncode != 0 or errors or f"{what} done" not in r.stdout:
        sys.exit(f"energy_ledger: ngspice failed on {what}:\n" + "\n".join(errors[:10]) + r.stdout[-1500:])
    return {m.group(1).lower(): float(m.group(2))
            for m in re.finditer(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", r.stdout, re.M)}


def simpson(values, span):
    """Integral over a span of values at equal steps (an odd count)."""
    h = span / (len(values) - 1)
    return h / 3 * (values[0] + values[-1] + 4 * sum(values[1:-1:2]) + 2 * sum(values[2:-1:2]))


def terminal_charges(key, vals):
    """Charge (C) into d, g and s over a configuration's move: the kit's intrinsic terminal charges
    at its two ends, and its overlap and junction capacitances integrated over the move. `vals`
    holds the operating-point values at POINTS equal steps."""
    model, _, va, vb = json.loads(key)
    sign = 1.0 if polarity(model) == "n" else -1.0        # ngspice gives a pfet's charges negated
    q = {}
    for end, v in ((0, va), (POINTS - 1, vb)):
        qd, qs = vals[end]["qd"], vals[end]["qs"]
        if (v[0] < v[2]) if sign > 0 else (v[0] > v[2]):  # reported for the source and drain as used
            qd, qs = qs, qd
        q[end] = {"g": sign * vals[end]["qg"], "d": sign * qd, "s": sign * qs}
    dv = [y - x for x, y in zip(va, vb)]
    col = lambda name: [vals[p][name] for p in range(POINTS)]  # noqa: E731
    gd, gs, gb = dv[1] - dv[0], dv[1] - dv[2], dv[1] - dv[3]
    out = {t: q[POINTS - 1][t] - q[0][t] for t in "gds"}
    out["g"] += simpson(col("cgdo"), gd) + simpson(col("cgso"), gs) + simpson(col("cgbo"), gb)
    out["d"] += simpson(col("cgdo"), -gd) + simpson(col("capbd"), dv[0] - dv[3])
    out["s"] += simpson(col("cgso"), -gs) + simpson(col("capbs"), dv[2] - dv[3])
    return out


def charge_deck(keys):
    """One operating point of every configuration at POINTS steps from its first state to its last."""
    lines, nodes = [], []
    for i, key in enumerate(keys):
        model, geometry, va, vb = json.loads(key)
        par = " ".join(f"{k}={v:g}" for k, v in zip(GEOMETRY, geometry) if v)
        for p in range(POINTS):
            v = [node_name(x + (y - x) * p / (POINTS - 1)) for x, y in zip(va, vb)]
            nodes += v
            lines.append(f"X{i}p{p} " + " ".join(v) + f" {model} {par}")
    probes = [f"@m.x{i}p{p}.m{json.loads(key)[0]}[{q}]"
              for i, key in enumerate(keys) for p in range(POINTS) for q in CHARGES]
    lines += level_sources(nodes) + [".control", "op"]
    lines += ["print " + " ".join(probes[j:j + 8]) for j in range(0, len(probes), 8)]
    return "\n".join(lines + ['echo "charges done"', ".endc"])


def device_charges(keys, cache_path, chunk=1500):
    """{key: {d, g, s: C}} for every configuration, from the cache or from ngspice."""
    cache = {}
    if os.path.exists(cache_path):
        with open(cache_path) as f:
            cache = json.load(f)
    todo = [k for k in keys if k not in cache]
    for j in range(0, len(todo), chunk):
        part = todo[j:j + chunk]
        log(f"  device charges: {len(part) * POINTS} operating points in ngspice")
        values = ngspice(charge_deck(part), "charges")
        for i, key in enumerate(part):
            model = json.loads(key)[0]
            names = [{q: f"@m.x{i}p{p}.m{model}[{q}]" for q in CHARGES} for p in range(POINTS)]
            if any(n not in values for point in names for n in point.values()):
                sys.exit(f"energy_ledger: ngspice printed no charges of configuration {key}")
            cache[key] = terminal_charges(key, [{q: values[n] for q, n in point.items()} for point in names])
        os.makedirs(os.path.dirname(cache_path), exist_ok=True)
        with open(cache_path, "w") as f:
            json.dump(cache, f)
    return {k: cache[k] for k in keys}


# ---- ctrl's kit cells ----

OUTPUT_PINS = {"q", "q_n", "x", "y", "gclk"}
POWER_PINS = {"vgnd", "vnb", "vpb", "vpwr"}


def clock_nodes(devices, clock):
    """Nets driven by an inverter from the clock, or from such a net."""
    found = {clock}
    for _ in range(3):
        for nets in devices:
            for out in (nets["d"], nets["s"]):
                pair = [m for m in devices if out in (m["d"], m["s"])]
                if len(pair) == 2 and {m["g"] for m in pair} <= found and len({m["g"] for m in pair}) == 1:
                    found.add(out)
    return found - {clock}


def cell_activity(flat):
    """Rising edges a read of the nets in and between the kit cells (ctrl, the DOUT loads). A
    clocked cell's clock buffer moves with its clock; its other nodes and its output move with
    its data input, and a gate's with its busiest input."""
    rate = {n: sum(r for r, *_ in events(n)) for c in flat.cells for n in c[2].values() if events(n)}
    seeds = set(rate)
    inside = {path: [] for path, *_ in flat.cells}
    for path, _, nets, _ in flat.devices:
        if path.rsplit(".", 1)[0] in inside:
            inside[path.rsplit(".", 1)[0]].append(nets)
    inner = {}
    for _ in range(6):
        for path, _, pins in flat.cells:
            clock = pins.get("clk")
            data = max((rate.get(n, 0.0) for p, n in pins.items()
                        if p not in OUTPUT_PINS | POWER_PINS | {"clk"}), default=0.0)
            clocked = clock_nodes(inside[path], clock) if clock else set()
            for nets in inside[path]:
                for n in nets.values():
                    if n.startswith(path + "."):
                        inner[n] = rate.get(clock, 0.0) if n in clocked else data
            for p, n in pins.items():
                if p in OUTPUT_PINS and n not in seeds:
                    rate[n] = max(rate.get(n, 0.0), data)
    rate.update(inner)
    return {n: r for n, r in rate.items() if r > 0}


# ---- who pays ----

def payers(flat):
    """The supply that charges a net: the nearest supply rail over channel paths (six devices at
    most), unless PAID_BY names it. Two at one distance stop the ledger."""
    chan = channels(d for d in flat.devices if d[2]["d"] != d[2]["s"])

    def payer(net):
        named = match(PAID_BY, net)
        if named:
            return named
        seen, frontier = {net}, {net}
        for _ in range(6):
            nxt, found = set(), set()
            for m in (m for n in frontier for m, _, _ in chan.get(n, ())):
                if m in RAILS:
                    if RAILS[m] > 0:
                        found.add(m)
                elif m not in seen:
                    seen.add(m)
                    nxt.add(m)
            if len(found) > 1:
                raise ValueError(f"{net} is charged from {sorted(found)}: name its supply in PAID_BY")
            if found:
                return found.pop()
            frontier = nxt
        raise ValueError(f"no supply charges {net}")
    return payer


# ---- the ledger ----

def events(net):
    """[(rises a read, lo, hi)] of a net, or [] for one that does not move on a read."""
    ev = match(TRANSITIONS, net)
    if ev is None:
        return []
    return [(ev, 0.0, VDD)] if isinstance(ev, (int, float)) else list(ev)


def paired(a, b):
    """The two lines of one bitline pair (or the replica pair), restored together through the
    equalizer and the precharge: the capacitance between them moves no charge from VDDAR."""
    a, b = short(a), short(b)
    for x, y in ((a, b), (b, a)):
        m = re.fullmatch(r"(r?bl[ab])(\d*)", x)
        if m and y == f"{m.group(1)}n{m.group(2)}":
            return True
    return False


def net_capacitors(caps, moving):
    """Capacitance on each moving net from the capacitors (to a rail, or coupling to another net,
    counted whole) and, apart, that between the two lines of a pair (F)."""
    on_net, pair = {}, {}
    for _, a, b, farads in caps:
        for x, y in ((a, b), (b, a)):
            if x in moving and x != y:
                book = pair if paired(x, y) else on_net
                book[x] = book.get(x, 0.0) + farads
    return on_net, pair


def group_name(net):
    """Display name: the column, bit or cell instance replaced by a star."""
    n = re.sub(r"^(xcol|xlata|xld[ab])\d+\.", r"\1*.", short(net))
    n = re.sub(r"^(r?bl[ab]n?|douta|lda|souta)\d+$", r"\1*", n)
    return re.sub(r"^xctrl\.[^.]*\.", "xctrl.*.", n)


def event_energy(rises, charge):
    """Energy (J) a read of a net that rises `rises` times, taking `charge` (C) from VDD each time."""
    return rises * charge * VDD


def source_energy(rises, charge, swing):
    """Energy (J) a read that a bench source pays for a pin: its resistor's loss on both edges."""
    return rises * 2 * SOURCE_R * (charge / swing) / SOURCE_RAMP * charge * swing


class Ledger:
    """Every net that moves on a read, with its charge a rise, its supply and its energy, on the
    netlist's devices and capacitors or on a plan's."""

    def __init__(self, flat, charges_cache, plan=None):
        devices = plan.devices if plan else flat.devices
        self.levels = Levels(flat)
        rates = cell_activity(flat)
        moving = {}
        for n in flat.nets() - set(RAILS):
            ev = events(n) or ([(rates[n], 0.0, VDD)] if n in rates else [])
            if ev:
                moving[n] = ev
        unmatched = [p for p, _ in TRANSITIONS if not any(fnmatch.fnmatchcase(short(n), p) for n in moving)]
        if unmatched:
            raise ValueError(f"no net in the netlist for {', '.join(unmatched)}")
        self.static = static_levels(flat, moving, self.levels.storage)
        self.caps, self.pair_caps = net_capacitors(plan.caps if plan else flat.caps, moving)
        keys, uses = set(), {}
        for dev in devices:
            for n in {dev[2][t] for t in "dgs"} & set(moving):
                for k, (_, lo, hi) in enumerate(moving[n]):
                    key = config_key(dev, *states(dev, n, lo, hi, self.levels, self.static, moving))
                    keys.add(key)
                    uses.setdefault((n, k), []).append((key, [t for t in "dgs" if dev[2][t] == n], dev[0]))
        log(f"  {len(moving)} nets move on a read; {len(keys)} device states")
        q = device_charges(sorted(keys), charges_cache)
        payer = payers(flat)
        self.nets, self.parts = {}, {}
        for n, evs in moving.items():
            detail = [(rises, lo, hi, sum(q[key][t] for key, ts, _ in uses.get((n, k), []) for t in ts)
                       + self.caps.get(n, 0.0) * (hi - lo)) for k, (rises, lo, hi) in enumerate(evs)]
            swing = evs[0][2] - evs[0][1]
            self.parts[n] = [(path, "".join(ts), sum(q[key][t] for t in ts) / swing)
                             for key, ts, path in uses.get((n, 0), [])]
            self.parts[n] += [(path, "c", farads) for path, a, b, farads in (plan.caps if plan else flat.caps)
                              if n in (a, b) and a != b and not paired(a, b)]
            supply = payer(n)
            energy = sum(source_energy(r, qn, hi - lo) if supply == "source" else event_energy(r, qn)
                         for r, lo, hi, qn in detail)
            self.nets[n] = dict(supply=supply, block=SHARES[supply], events=detail, energy=energy,
                                in_tail=match(IN_TAIL, n) is not None)

    def farads(self, net):
        """A moving net's capacitance: its charge a volt, with the pair's coupling."""
        r, lo, hi, qn = self.nets[net]["events"][0]
        return qn / (hi - lo) + self.pair_caps.get(net, 0.0)

    def rows(self):
        """(name, block, count, C fF, swing V, rises a read, energy pJ, added) for each group."""
        groups = {}
        for n, d in self.nets.items():
            groups.setdefault((group_name(n), d["block"]), []).append(d)
        rows = []
        for (name, block), ds in groups.items():
            rises = sum(r for r, *_ in ds[0]["events"])
            swing = sum(r * (hi - lo) for r, lo, hi, _ in ds[0]["events"]) / rises
            charge = sum(r * qn for d in ds for r, _, _, qn in d["events"]) / len(ds)
            rows.append((name, block, len(ds), charge / (rises * swing) * 1e15, swing, rises,
                         sum(d["energy"] for d in ds) * 1e12, not ds[0]["in_tail"]))
        pairs = [n for n in self.pair_caps if n in self.nets]
        if pairs:
            c = sum(self.pair_caps[n] for n in pairs) / len(pairs) * 1e15
            rows.append(("pair coupling, restored together", "bitlines", len(pairs), c, None, None, 0.0,
                         True))
        return rows


# ---- currents that flow whatever the nets do ----

def subckt_text(path, name):
    with open(os.path.join(ROOT, path)) as f:
        m = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", f.read(), re.S | re.M | re.I)
    if not m:
        raise ValueError(f"no subcircuit {name} in {path}")
    return m.group(0)


def static_currents(subckts):
    """Operating points on the kit at tt (A): the bias's own current; a tail's current and gm with
    SAE high and the inputs at the read's levels; each block's supply current between reads."""
    tails = [e for e in subckts["col_periph"][1] if e[0] == "x" and e[3].startswith("sky130_fd_pr__")
             and e[2][1] == "vbna" and "xsa_t" in e[2][::2]]
    if not tails:
        raise ValueError("col_periph: no tail with its gate on vbna")
    tail = f"@m.xc1.{tails[0][1]}.m{tails[0][3]}"
    hi, lo = READ_INPUTS
    zeros = " ".join(["0"] * 20)
    ctrl_pins = (f"h 0 h 0 {zeros} sa wa " + " ".join(f"aq{i}" for i in range(20))
                 + f" ra 0 0 0 {zeros} sb wb " + " ".join(f"bq{i}" for i in range(20)) + " rb")
    body = [subckt_text("cells/sa_bias.spice", "sa_bias_open"), subckt_text("cells/sa_bias.spice", "sa_bias"),
            subckt_text("build/extracted/col_periph.spice", "col_periph"),
            subckt_text("cells/timing.spice", "timing"),
            subckt_text("cells/row_decoder.spice", "row_decoder"),
            subckt_text("cells/dout_latch.spice", "dout_latch"),
            open(os.path.join(ROOT, "build/ctrl/jiaport_ctrl.spice")).read(),
            "VBIAS vb 0 {vdd}", "XB vbn vb 0 sa_bias", "VAR vddar 0 {vdd}", "VH h 0 {vdd}",
            f"VHI rhi 0 {hi}", f"VLO rlo 0 {lo}", f"VID idle 0 {IDLE_LINE}",
            # a column sensing (SAE high, PRE low, the lines apart) and one between reads
            "VC1 vc1 0 {vdd}",
            "XC1 rhi rlo idle idle 0 h h 0 h 0 h 0 vbn vbn 0 0 0 0 oa1 ob1 vc1 vddar 0 col_periph",
            "VC2 vc2 0 {vdd}",
            "XC2 idle idle idle idle h 0 h 0 0 0 0 0 vbn vbn 0 0 0 0 oa2 ob2 vc2 vddar 0 col_periph",
            "VT vt 0 {vdd}", "XT 0 h 0 0 pre pren wlen rwl kl h sae rel le wden vt 0 timing",
            "VD vd 0 {vdd}", "XD 0 0 0 0 0 0 " + " ".join(f"w{i}" for i in range(16)) + " vd 0 row_decoder",
            "VL vl 0 {vdd}", "XL 0 0 h q vl 0 dout_latch",
            "VK vk 0 {vdd}", f"XK {ctrl_pins} vk 0 jiaport_ctrl"]
    lets = {"itail": f"{tail}[id]", "gm": f"{tail}[gm]", "ibias": "-i(VBIAS)", "icol": "-i(VC2)",
            "itim": "-i(VT)", "idec": "-i(VD)", "ilat": "-i(VL)", "ictrl": "-i(VK)"}
    body += [".control", "op"] + [f"let {k} = {v}" for k, v in lets.items()]
    out = ngspice("\n".join(body + [f'echo "{k} = $&{k}"' for k in lets] + ['echo "statics done"', ".endc"]),
                  "statics")
    missing = [k for k in lets if k not in out]
    if missing:
        sys.exit(f"energy_ledger: the operating point printed no {', '.join(missing)}")
    return out


# ---- crowbar ----

def crowbar_stages(flat, ledger):
    """[(output net, input net, devices, load F, rise s, fall s)] for every stage in CROWBAR: the
    devices whose channel reaches the output through stack nodes (nets that drive no gate)."""
    by_chan, gates = {}, {dev[2]["g"] for dev in flat.devices}
    for dev in flat.devices:
        for t in "ds":
            by_chan.setdefault(dev[2][t], []).append(dev)
    stages = []
    for out_pattern, in_pattern, rise, fall in CROWBAR:
        outs = [n for n in ledger.nets if fnmatch.fnmatchcase(short(n), out_pattern)]
        if not outs:
            raise ValueError(f"crowbar: no moving net {out_pattern}")
        for out in outs:
            devices, frontier, seen = [], [out], {out}
            while frontier:
                n = frontier.pop()
                for dev in by_chan.get(n, []):
                    far = dev[2]["s"] if dev[2]["d"] == n else dev[2]["d"]
                    if dev in devices or (far in gates and far not in RAILS and far != out):
                        continue
                    devices.append(dev)
                    if far not in RAILS and far not in seen and ledger.levels.fixed(far) is None:
                        seen.add(far)
                        frontier.append(far)
            inputs = {g for g in (d[2]["g"] for d in devices)
                      if fnmatch.fnmatchcase(short(g), in_pattern) or short(g).endswith("." + in_pattern)}
            if len(inputs) != 1:
                raise ValueError(f"crowbar: no single input {in_pattern} in the stage of {out}")
            _, lo, hi, charge = ledger.nets[out]["events"][0]
            stages.append((out, inputs.pop(), devices, charge / (hi - lo), rise * 1e-12, fall * 1e-12))
    return stages


def crowbar_charges(stages, ledger):
    """Crowbar charge (C) of each stage over one rise and one fall of its input, alone on the kit
    and loaded with its output's capacitance: the integral of the lesser of the channel currents
    from the supply and into ground, which is what passes straight through."""
    lines, probes, sources = [], {}, []
    t_rise, t_fall, t_end = 1e-9, 8e-9, 16e-9
    for k, (out, inp, devices, load, rise, fall) in enumerate(stages):
        def node(n):
            if n == inp:
                return f"in{k}"
            if n in RAILS:
                return "0" if RAILS[n] == 0.0 else "sup"
            v = ledger.levels.fixed(n)
            if v is None and ledger.static.get(n) is not None:
                v = ledger.static[n] * VDD
            if v is not None and n != out:
                sources.append(node_name(v))
                return node_name(v)
            return f"k{k}_{re.sub(r'[^a-z0-9_]', '_', n)}"
        up, down = [], []
        for j, (_, model, nets, params) in enumerate(devices):
            par = " ".join(f"{p}={params[p]:g}" for p in GEOMETRY if params.get(p))
            d, g, s = node(nets["d"]), node(nets["g"]), node(nets["s"])
            lines.append(f"XC{k}d{j} {d} {g} {s} {'0' if polarity(model) == 'n' else 'sup'} {model} {par}")
            current = f"abs(@m.xc{k}d{j}.m{model}[id])"
            up += [current] if "sup" in (d, s) else []
            down += [current] if "0" in (d, s) else []
        if not up or not down:
            raise ValueError(f"crowbar: the stage of {out} does not reach both rails")
        probes[k] = (up, down)
        r, f = rise / 0.8, fall / 0.8
        lines += [f"VI{k} in{k} 0 PWL(0 0 {t_rise:.4g} 0 {t_rise + r:.4g} {VDD} {t_fall:.4g} {VDD} "
                  f"{t_fall + f:.4g} 0)", f"CL{k} {node(out)} 0 {load:.4g}"]
    lines += [f"VSUP sup 0 {VDD}"] + level_sources(sources)
    saved = [p[4:-1] for up, down in probes.values() for p in up + down]
    lines += [f".tran 2p {t_end:.4g}", ".control", "save " + " ".join(saved), "run"]
    for k, (up, down) in probes.items():
        lines += [f"let up{k} = " + " + ".join(up), f"let dn{k} = " + " + ".join(down),
                  f"let th{k} = (up{k} + dn{k} - abs(up{k} - dn{k})) / 2",
                  f"meas tran q{k} integ th{k} from=0 to={t_end:.4g}", f'echo "cb{k} = $&q{k}"']
    found = ngspice("\n".join(lines + ['echo "crowbar done"', ".endc"]), "crowbar")
    if any(f"cb{k}" not in found for k in range(len(stages))):
        sys.exit("energy_ledger: the crowbar run measured too few stages")
    return [found[f"cb{k}"] for k in range(len(stages))]


# ---- rows and shares ----

def item_rows(flat, statics, stages, crowbar, ledger, tail_charge=None):
    """Rows of the currents and the crowbar: (name, block, count, None, None, rises, pJ, True). With
    tail_charge (C), each amplifier's tail takes that charge on a read."""
    period = PERIOD_NS * 1e-9
    count = lambda cell, supply: flat.blocks.get((cell, supply), 0)  # noqa: E731
    pj = lambda amps, seconds: amps * seconds * VDD * 1e12  # noqa: E731
    i_high = statics["itail"] + statics["gm"] * VBN_LIFT
    charge = i_high * SAE_HIGH_NS * 1e-9 if tail_charge is None else tail_charge
    rows = []
    for supply in ("vdd_col", "vdd_tim"):
        n, block = count("col_periph", supply), SHARES[supply]
        rows += [(f"tails, {charge * 1e15:.1f} fC a read", block, n, None, None, 1, n * charge * VDD * 1e12,
                  True),
                 ("col_periph keepers and leakage", block, n, None, None, None, n * pj(statics["icol"], period),
                  True)]
    rows.append((f"sa_bias {statics['ibias'] * 1e6:.2f} uA, 10 ns", "bias", count("sa_bias", "vdd_bias"),
                 None, None, None, count("sa_bias", "vdd_bias") * pj(statics["ibias"], period), True))
    for cell, supply, key in (("timing", "vdd_tim", "itim"), ("row_decoder", "vdd_dec", "idec"),
                              ("dout_latch", "vdd_lat", "ilat"), ("jiaport_ctrl", "vdd_ctrl", "ictrl")):
        n = count(cell, supply)
        rows.append((f"{cell} leakage", SHARES[supply], n, None, None, None, n * pj(statics[key], period),
                     True))
    groups = {}
    for (out, *_), q in zip(stages, crowbar):
        key = (f"crowbar into {group_name(out)}", ledger.nets[out]["block"])
        e, n = groups.get(key, (0.0, 0))
        groups[key] = (e + event_energy(ledger.nets[out]["events"][0][0], q) * 1e12, n + 1)
    return rows + [(name, block, n, None, None, None, e, True) for (name, block), (e, n) in groups.items()]


def read_measured(run_dir=None, text=None):
    """The energy bench's shares (pJ) from a run folder's log, or from "sense=2.010,timing=...". """
    names = {f"e_{k}_pj": k for k in BLOCKS} | {"e_read_pj": "total"}
    if text is None:
        logs = [os.path.join(d, "run.log") for d, _, files in os.walk(run_dir or "") if "run.log" in files]
        logs = [p for p in logs if "e_read_pj" in open(p, errors="replace").read()]
        if len(logs) != 1:
            raise ValueError(f"{run_dir}: {len(logs)} energy bench logs (run.log with e_read_pj), not one")
        body = open(logs[0], errors="replace").read()
        got = {}
        for name, k in names.items():
            found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", body, re.M)
            if len(found) != 1:
                raise ValueError(f"{logs[0]}: {name} printed {len(found)} times")
            got[k] = number(found[0])
    else:
        if any("=" not in part for part in text.split(",")):
            raise ValueError(f"measured shares {text!r} are not NAME=pJ")
        got = {k.strip(): number(v) for k, v in (part.split("=", 1) for part in text.split(","))}
    missing = [k for k in BLOCKS if k not in got]
    unknown = [k for k in got if k not in BLOCKS + ["total"]]
    if missing or unknown:
        raise ValueError(f"measured shares: missing {missing}, unknown {unknown}")
    bad = [k for k, v in got.items() if not v > 0]
    if bad:
        raise ValueError(f"measured shares not above zero: {', '.join(bad)}")
    got.setdefault("total", sum(got[k] for k in BLOCKS))
    return got


def block_sums(rows):
    sums = {b: 0.0 for b in BLOCKS}
    for r in rows:
        if r[7]:
            sums[r[1]] += r[6]
    return sums


# ---- the coming floorplan and its levers ----

# Each port's periphery at its own end of the array: at most 10 fF of drawn wiring on a bitline and
# the replica pair; PRE, PREN, SAE, REL and WDEN one metal2 line across the 16 columns and the
# replica at the 3.6 um pitch; no net of the other port beside a port's nets. The dummy bitline
# keeps its load per reading cell in step with the lighter lines.
FLOOR_LINE_FF = 10.0
FLOOR_ROW_UM = 17 * 3.6
FLOOR_BITLINES = ["bla[0-9]*", "blan[0-9]*", "rbla", "rblan"]
FLOOR_ROWS = ["prea", "prena", "saea", "rela", "wdena"]
# Levers the redraw allows: the precharge devices and the equalizer scaled with the lines' load,
# so the lines restore and equalize at today's rate; the control lines at three times metal2's
# minimum spacing.
LEVER_SPACE_UM = 0.42

# The timing block's stages that drive the lighter loads, each listed after the stages it drives:
# the levers scale a stage's devices with its net's load beyond its own drains, so each edge stays
# today's.
FANOUT_STAGES = [("prea", ["xmprn", "xmprp"]), ("prena", ["xmpqn", "xmpqp"]), ("saea", ["xmsan", "xmsap"]),
                 ("rela", ["xmrldn", "xmrldp"]), ("dbla", ["xmdbl"]), ("xtima.actb", ["xmqbn", "xmqbp"]),
                 ("xtima.saen", ["xmsn1", "xmsn2", "xmsn3", "xmsp1", "xmsp2", "xmsp3"]),
                 ("xtima.reln", ["xmrln1", "xmrln2", "xmrln3", "xmrlp1", "xmrlp2", "xmrlp3"]),
                 ("xtima.act", ["xmacp1", "xmacp2", "xmacn1", "xmacn2"])]
MIN_W = 0.42  # um, the kit's least

# One amplifier's tail charge while SAE is high at the limit of row sense_tail_charge (C).
TAIL_CHARGE = 21e-15


def wire_ff_per_um(layer="m2", width=0.14, space=0.14):
    """A line between two neighbours (fF/um), from the kit's Magic technology file, extract
    section: area and fringe to substrate, sidewall to each neighbour."""
    with open(MAGIC_TECH) as f:
        text = f.read()

    def value(key):
        m = re.search(rf"^\s*{key}\s+all{layer}\s+metal\d\s+([-0-9.]+)(?:\s+([-0-9.]+))?", text, re.M)
        if not m:
            raise ValueError(f"no {key} for {layer} in {MAGIC_TECH}")
        return float(m.group(1)), float(m.group(2) or 0.0)
    area, fringe = value("defaultareacap")[0], value("defaultperimeter")[0]
    side, offset = value("defaultsidewall")
    return (area * width + 2 * fringe + 2 * side / (space + offset)) * 1e-3


def port_of(net):
    """'a' or 'b' for a net of one port in the column periphery, else None."""
    n = short(net)
    leaf = n.rsplit(".", 1)[-1]
    if re.match(r"x[sw][ab]_", leaf):
        return leaf[2]
    m = re.fullmatch(r"(?:r?bl|pren?|sae|rel|vbn|wden|din|sout|rout)([ab])(?:n|_q)?\d*", n)
    return m.group(1) if m else None


class Plan:
    """The devices and capacitors of a netlist with other loads, and what was changed."""

    def __init__(self, flat):
        self.devices, self.caps, self.notes = list(flat.devices), list(flat.caps), []


def floorplan(flat, today, levers=False):
    """The coming floorplan's loads on today's netlist (and with levers, the redraw's sizes), with
    the ratio of a bitline's load to today's."""
    plan = Plan(flat)
    on_line = lambda n: any(fnmatch.fnmatchcase(short(n), p) for p in FLOOR_BITLINES)  # noqa: E731
    mixed = lambda a, b: None not in (port_of(a), port_of(b)) and port_of(a) != port_of(b)  # noqa: E731
    plan.caps = [c for c in plan.caps if ".xcol" not in c[0] or not (
        any(on_line(n) or short(n) in FLOOR_ROWS for n in c[1:3]) or mixed(c[1], c[2]))]
    per_um = wire_ff_per_um(space=LEVER_SPACE_UM if levers else 0.14)
    lines = sorted({n for c in flat.caps for n in c[1:3] if on_line(n)})
    plan.caps += [("floor.line." + n, n, "0", FLOOR_LINE_FF * 1e-15) for n in lines]
    plan.caps += [("floor.row." + n, "xdut." + n, "0", FLOOR_ROW_UM * per_um * 1e-15) for n in FLOOR_ROWS]

    # each line's load against today's, the pair's coupling included
    wired = lambda caps, n: sum(c[3] for c in caps if n in c[1:3] and c[1] != c[2])  # noqa: E731
    port_a = [n for n in lines if re.fullmatch(r"xdut\.blan?\d+", n)]
    if not port_a:
        raise ValueError("floorplan: no bitline of port A")
    before = sum(today.farads(n) for n in port_a)
    after = before - sum(wired(flat.caps, n) - wired(plan.caps, n) for n in port_a)
    ratio = after / before

    # the dummy bitline's capacitor keeps its load per reading cell in step; where its own load is
    # too heavy for that, the levers add reading cells
    dummy = [c for c in plan.caps if c[0].endswith(".cdbla_eq")]
    if len(dummy) != 1:
        raise ValueError("floorplan: no single capacitor cdbla_eq on the dummy bitline")
    path, a, b, farads = dummy[0]
    own = today.farads("xdut.dbla") - farads
    target = ratio * today.farads("xdut.dbla")
    readers = [d for d in flat.devices if ".x_dum" in d[0] and d[2]["g"] == "xdut.rwla"
               and "xdut.dbla" in (d[2]["d"], d[2]["s"])]
    if not readers:
        raise ValueError("floorplan: no reading cell on the dummy bitline")
    k, added = len(readers), 0
    if levers:
        drain = sum(f for p, ts, f in today.parts["xdut.dbla"] if p == readers[0][0])
        while own + added * drain > (k + added) / k * target:
            added += 1
        plan.devices += [(f"{readers[0][0]}.copy{j}", *readers[0][1:]) for j in range(added)]
        target, own = target * (k + added) / k, own + added * drain
    cap = max(0.0, target - own)
    plan.caps[plan.caps.index(dummy[0])] = (path, a, b, cap)
    plan.notes = [f"{FLOOR_LINE_FF:g} fF of drawn wiring on each of port A's bitlines and the replica pair: "
                  f"a line's load {ratio:.3f} of today's",
                  f"the dummy bitline with {k + added} reading cells on {max(target, own) * 1e15:.1f} fF: "
                  f"{own * 1e15:.1f} fF of its own and a capacitor of {cap * 1e15:.1f} fF (in step with the "
                  f"lines, {k + added} cells take {target * 1e15:.1f} fF)",
                  f"PRE, PREN, SAE, REL and WDEN each one metal2 line of {FLOOR_ROW_UM:.1f} um, "
                  f"{per_um * 1e3:.0f} aF/um (sky130A.tech, a neighbour each side at "
                  f"{LEVER_SPACE_UM if levers else 0.14:g} um)",
                  "no capacitor between a net of port A and one of port B in the column periphery"]
    if levers:
        scaled = 0
        for i, (dpath, model, nets, params) in enumerate(plan.devices):
            if ".xcol" in dpath and "_lvt" in model and nets["g"] in ("xdut.prea", "xdut.prena"):
                plan.devices[i] = resized(plan.devices[i], params["w"] * ratio)
                scaled += 1
        if not scaled:
            raise ValueError("floorplan: no precharge or equalizer device on PRE or PREN")
        plan.notes.append(f"the precharge devices and equalizers of port A ({scaled}) at {ratio:.3f} of "
                          "today's width")
    return plan, ratio


def resized(device, w):
    """A device at another width, its junctions as a single finger's."""
    path, model, nets, params = device
    return path, model, nets, {**params, "w": w, "ad": 0.29 * w, "as": 0.29 * w, "pd": 2 * (w + 0.29),
                               "ps": 2 * (w + 0.29)}


def size_to_fanout(plan, today, draft):
    """Scale each of FANOUT_STAGES with its net's load beyond its own drains, from the draft
    ledger on the plan's loads against today's; a stage's gates on the stage before it shrink with
    it. Returns {net: ratio}."""
    index = {d[0]: i for i, d in enumerate(plan.devices)}
    ratios, driven = {}, {}
    for net, names in FANOUT_STAGES:
        full = net if net.startswith("xdut.") else "xdut." + net
        paths = ["xdut.xtima." + n for n in names]
        missing = [p for p in paths if p not in index]
        if missing or full not in draft.parts:
            raise ValueError(f"levers: no stage {', '.join(missing) or full} in the netlist")
        own = lambda ledger: sum(f for p, ts, f in ledger.parts[full] if p in paths)  # noqa: E731
        shrunk = sum((1 - ratios[m]) * f for m, members in driven.items()
                     for p, ts, f in draft.parts[full] if p in members)
        ratio = (draft.farads(full) - own(draft) - shrunk) / (today.farads(full) - own(today))
        ratios[net] = ratio
        driven[net] = paths
        for p in paths:
            device = plan.devices[index[p]]
            plan.devices[index[p]] = resized(device, max(MIN_W, device[3]["w"] * ratio))
    plan.notes.append("the timing block's stages on the lighter loads at " + ", ".join(
        f"{short(n)} {r:.2f}" for n, r in ratios.items()) + " of today's width (at least 0.42 um)")
    return ratios


# ---- report ----

def report(rows, columns, measured=None):
    """The ledger's nets, then each block's sum in every column {title: sums}."""
    log(f"{'net or current':44s} {'block':9s} {'n':>3s} {'C fF':>7s} {'swing V':>7s} {'rises':>5s} "
        f"{'pJ':>9s}")
    for block in BLOCKS:
        mine = sorted((r for r in rows if r[1] == block), key=lambda r: (-r[6], r[0]))
        for name, _, n, c, v, rises, e, added in mine:
            cells = f"{'' if c is None else f'{c:.1f}':>7s} {'' if v is None else f'{v:.3f}':>7s} "
            cells += f"{'' if rises is None else f'{rises:.2f}':>5s}"
            log(f"{name[:44]:44s} {block:9s} {n:3d} {cells} {f'{e:.4f}' if added else f'({e:.4f})':>9s}")
    log("(in parentheses: charge that passes through the tail, not added again)")
    heads = (["measured"] if measured else []) + list(columns)
    log(f"{'block':10s}" + "".join(f" {h:>12s}" for h in heads) + (f" {'ratio':>6s}" if measured else ""))
    for b in BLOCKS + ["total"]:
        values = [sum(s.values()) if b == "total" else s[b] for s in columns.values()]
        values = ([measured[b]] if measured else []) + values
        log(f"{b:10s}" + "".join(f" {v:12.3f}" for v in values)
            + (f" {values[1] / values[0]:6.3f}" if measured else ""))


def report_moves(rows_by):
    """Each row whose energy the floorplan or its levers move, by how much the levers take off."""
    names = list(rows_by)
    found = {}
    for name, rows in rows_by.items():
        for r in rows:
            if r[7]:
                found.setdefault((r[0], r[1]), {})[name] = r[6]
    for k in [k for k in found if k[0].startswith("tails, ")]:
        found[("tails while SAE is high", k[1])] = {**found.get(("tails while SAE is high", k[1]), {}),
                                                     **found.pop(k)}
    moved = [(k, v) for k, v in found.items() if abs(v.get(names[-1], 0.0) - v.get(names[0], 0.0)) >= 0.001]
    moved.sort(key=lambda kv: kv[1].get(names[-1], 0.0) - kv[1].get(names[0], 0.0))
    log(f"{'moved by the floorplan and its levers':44s} {'block':9s}" + "".join(f" {n:>9s}" for n in names))
    for (row, block), v in moved:
        log(f"{row[:44]:44s} {block:9s}" + "".join(f" {v.get(n, 0.0):9.4f}" for n in names))


def report_parts(ledger, pattern, title):
    """Every device terminal and capacitor on the moving nets that match a pattern."""
    nets = sorted(n for n in ledger.nets if fnmatch.fnmatchcase(short(n), pattern))
    if not nets:
        raise ValueError(f"no moving net matches {pattern}")
    for n in nets:
        pair = ledger.pair_caps.get(n, 0.0)
        log(f"{short(n)}, {title}: {ledger.farads(n) * 1e15:.2f} fF a volt on its first edge"
            + (f", {pair * 1e15:.2f} fF of them to its partner line" if pair else ""))
        groups = {}
        for path, terminals, farads in ledger.parts[n]:
            name = re.sub(r"\.x_r\d+_c\d+\.", ".x_r*_c*.", group_name(short(path)))
            if terminals == "c":
                name = (name.rsplit(".", 1)[0] + " wiring") if "." in name else "wiring"
            count, total = groups.get((name, terminals), (0, 0.0))
            groups[(name, terminals)] = (count + 1, total + farads)
        for (name, terminals), (count, total) in sorted(groups.items(), key=lambda g: -g[1][1]):
            log(f"  {name:36s} {terminals:4s} {count:4d} {total * 1e15:8.2f} fF")


def main(argv=None):
    ap = argparse.ArgumentParser(description="Energy ledger of a read on port A at tt, net by net.")
    given = ap.add_mutually_exclusive_group()
    given.add_argument("--run", help="an energy bench run folder (signoff sim ... energy --out FOLDER)")
    given.add_argument("--measured", help="the bench's shares in pJ: sense=2.010,timing=2.465,...")
    ap.add_argument("--floorplan", action="store_true",
                    help="also with each port's periphery at its own end of the array, and with its levers")
    ap.add_argument("--net", action="append", default=[],
                    help="print each device and capacitor on the moving nets that match (xtima.*, saea)")
    ap.add_argument("--cache", default=os.path.join(ROOT, "build", "ledger", "charges.json"),
                    help="the devices' charges from earlier runs")
    a = ap.parse_args(argv)
    try:
        measured = read_measured(a.run, a.measured) if (a.run or a.measured) else None
        log("energy_ledger: reading the netlists")
        subckts, top = read_files(NETLISTS)
        flat = Flat(subckts, top)
        log("energy_ledger: currents at the operating point")
        statics = static_currents(subckts)
        i_high = statics["itail"] + statics["gm"] * VBN_LIFT
        log(f"  a tail {i_high * 1e6:.2f} uA while SAE is high for {SAE_HIGH_NS} ns: "
            f"{i_high * SAE_HIGH_NS * 1e6:.1f} fC a read" + (f" ({TAIL_CHARGE * 1e15:.0f} fC with the levers)"
                                                          if a.floorplan else ""))
        ledgers, columns, rows_by = {}, {}, {}
        for name in ["today"] + (["floorplan", "levers"] if a.floorplan else []):
            log(f"energy_ledger: the moving nets' charges, {name}")
            plan = None
            if name != "today":
                plan, _ = floorplan(flat, ledgers["today"], levers=name == "levers")
            if name == "levers":
                size_to_fanout(plan, ledgers["today"], Ledger(flat, a.cache, plan))
            if plan:
                log("  " + "\n  ".join(plan.notes))
            ledger = Ledger(flat, a.cache, plan)
            log(f"energy_ledger: crowbar of the slow stages, {name}")
            stages = crowbar_stages(flat, ledger)
            rows = ledger.rows() + item_rows(flat, statics, stages, crowbar_charges(stages, ledger), ledger,
                                             TAIL_CHARGE if name == "levers" else None)
            ledgers[name], columns[name], rows_by[name] = ledger, block_sums(rows), rows
        for pattern in a.net:
            for name, ledger in ledgers.items():
                report_parts(ledger, pattern, name)
    except (OSError, ValueError) as e:
        log(f"energy_ledger: {e}")
        return 2
    log("one read of port A at tt, 1.8 V, 25 C, today's netlist")
    report(rows_by["today"], columns, measured)
    if a.floorplan:
        report_moves(rows_by)
    if measured:
        total = sum(columns["today"].values())
        off = [b for b in BLOCKS if abs(columns["today"][b] / measured[b] - 1) > 0.15]
        if off:
            log("energy_ledger: blocks more than 15% off their measured share: " + ", ".join(off))
        if abs(total / measured["total"] - 1) > 0.15:
            log(f"energy_ledger: FAIL, {total:.3f} pJ in all against {measured['total']:.3f} pJ measured")
            return 1
        log(f"energy_ledger: the sum is within 15% of the measured total ({total / measured['total']:.3f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
