"""Short tests of the energy ledger: netlist reading, charge and energy arithmetic, inputs that must fail."""
import json
import os
import shutil
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))
import energy_ledger as L  # noqa: E402

SHARES = {"sense": 2.010, "timing": 2.465, "bitlines": 0.688, "latches": 0.808, "ctrl": 0.275,
          "bias": 0.104, "decoder": 0.418}


def flat_of(text):
    return L.Flat(*L.read_netlist(text, "test"))


# ---- netlist reading

CELL = """* two instances of a cell with a capacitor to ground and one between nets
.subckt cell a b vss
C1 a vss 10f
C2 a
+ b 5f
.ends cell
X1 n1 n2 0 cell
X2 n1 n3 0 cell
"""


def test_net_capacitance_summed_with_coupling():
    flat = flat_of(CELL)
    on_net, pair = L.net_capacitors(flat.caps, {"n1", "n2"})
    assert on_net["n1"] == pytest.approx(30e-15, rel=1e-9)
    assert on_net["n2"] == pytest.approx(5e-15, rel=1e-9)
    assert "n3" not in on_net and not pair


def test_pair_coupling_kept_apart():
    caps = [("c1", "xdut.bla3", "xdut.blan3", 14e-15), ("c2", "xdut.bla3", "0", 12e-15),
            ("c3", "xdut.bla3", "xdut.blan4", 1e-15), ("c4", "xdut.rblan", "xdut.rbla", 3e-15)]
    on_net, pair = L.net_capacitors(caps, {"xdut.bla3", "xdut.blan3", "xdut.rbla"})
    assert on_net["xdut.bla3"] == pytest.approx(13e-15, rel=1e-9)
    assert pair["xdut.bla3"] == pytest.approx(14e-15) and pair["xdut.blan3"] == pytest.approx(14e-15)
    assert pair["xdut.rbla"] == pytest.approx(3e-15) and "xdut.rbla" not in on_net


def test_numbers_and_scale():
    assert L.number("650000u") == pytest.approx(0.65)
    assert L.number("1.42014e-14") == pytest.approx(14.2014e-15)
    assert L.number("10.0f") == pytest.approx(1e-14)


@pytest.mark.parametrize("text", [
    "+ C1 a 0 1f\n",                          # continuation with nothing before it
    ".subckt a x\nC1 x 0 1f\n",               # no .ends
    "C1 a 0\n",                               # no value
    "C1 a 0 tenf\n",                          # not a number
    "R1 a b 1k\n",                            # an element the ledger does not read
    ".include other.spice\n",                 # a file it would not see
    ".ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        L.read_netlist(text, "garbled")


def test_missing_netlist_fails():
    with pytest.raises(FileNotFoundError):
        L.read_files(["cells/no_such_block.spice"])


def test_instance_of_unknown_cell_fails():
    with pytest.raises(ValueError):
        flat_of("X1 a b nowhere\n")


# ---- energy arithmetic

def test_energy_of_a_known_net():
    # 10 fF rising rail to rail once a read: C V VDD = 10 fF x 1.8 V x 1.8 V
    assert L.event_energy(1, 10e-15 * 1.8) == pytest.approx(32.4e-15, rel=1e-9)
    # 40 fF rising 0.25 V on every other read
    assert L.event_energy(0.5, 40e-15 * 0.25) == pytest.approx(9e-15, rel=1e-9)


def test_source_pays_its_resistor_only():
    # 14 fF through 1 kOhm, 100 ps ramps: 2 (RC / ramp) C V^2 = 2 x 0.14 x 45.36 fJ
    assert L.source_energy(1, 14e-15 * 1.8, 1.8) == pytest.approx(12.70e-15, rel=1e-3)


def test_terminal_charges_known_answer():
    # gate 0 -> 1.8 V with drain, source and body at 0: the intrinsic charge plus both overlaps
    key = json.dumps(["sky130_fd_pr__nfet_01v8", [1, 0.15, 0, 0, 0, 0], [0, 0, 0, 0], [0, 1.8, 0, 0]])
    vals = [dict(qg=1e-15 + 0.5e-15 * p, qd=-0.1e-15 * p, qs=-0.2e-15 * p, cgdo=0.2e-15, cgso=0.3e-15,
                 cgbo=0.0, capbd=0.5e-15, capbs=0.5e-15) for p in range(L.POINTS)]
    q = L.terminal_charges(key, vals)
    assert q["g"] == pytest.approx(2e-15 + 0.5e-15 * 1.8, rel=1e-9)
    assert q["d"] == pytest.approx(-0.4e-15 - 0.2e-15 * 1.8, rel=1e-9)
    assert q["s"] == pytest.approx(-0.8e-15 - 0.3e-15 * 1.8, rel=1e-9)


def test_terminal_charges_follow_the_device_both_ways():
    # ngspice reports qd and qs for the drain and source as the device uses them: a device whose
    # listed drain sits below its source gets them swapped back; a pfet's come negated
    vals = [dict(qg=0.0, qd=-1e-15, qs=-3e-15, cgdo=0.0, cgso=0.0, cgbo=0.0, capbd=0.0, capbs=0.0)
            for _ in range(L.POINTS - 1)]
    end = dict(qg=0.0, qd=-2e-15, qs=-5e-15, cgdo=0.0, cgso=0.0, cgbo=0.0, capbd=0.0, capbs=0.0)
    forward = json.dumps(["sky130_fd_pr__nfet_01v8", [1, 0.15, 0, 0, 0, 0], [1, 1, 0, 0], [1, 1.8, 0, 0]])
    backward = json.dumps(["sky130_fd_pr__nfet_01v8", [1, 0.15, 0, 0, 0, 0], [0, 1, 1, 0], [0, 1.8, 1, 0]])
    q_f = L.terminal_charges(forward, vals + [end])
    q_b = L.terminal_charges(backward, vals + [end])
    assert q_f["d"] == pytest.approx(-1e-15) and q_f["s"] == pytest.approx(-2e-15)
    assert q_b["d"] == pytest.approx(-2e-15) and q_b["s"] == pytest.approx(-1e-15)
    pfet = json.dumps(["sky130_fd_pr__pfet_01v8", [1, 0.15, 0, 0, 0, 0], [1.8, 1, 1.8, 1.8],
                       [1.8, 0, 1.8, 1.8]])
    assert L.terminal_charges(pfet, vals + [end])["d"] == pytest.approx(1e-15)


def test_gate_charge_from_the_kit(tmp_path):
    if shutil.which("ngspice") is None or not os.path.isdir(L.KIT):
        pytest.fail("ngspice or the kit is missing: the ledger cannot run")
    geo = [1, 0.15, 0.29, 0.29, 2.58, 2.58]
    gate = json.dumps(["sky130_fd_pr__nfet_01v8", geo, [0, 0, 0, 0], [0, 1.8, 0, 0]])
    drain = json.dumps(["sky130_fd_pr__nfet_01v8", geo, [0, 0, 0, 0], [1.8, 0, 0, 0]])
    q = L.device_charges([gate, drain], str(tmp_path / "charges.json"))
    # about 1.26 fF of gate (channel and both overlaps), 0.74 fF of drain (junction and overlap)
    assert 1.0e-15 < q[gate]["g"] / 1.8 < 1.6e-15
    assert 0.5e-15 < q[drain]["d"] / 1.8 < 1.0e-15


def test_wire_capacitance_from_the_magic_file():
    if not os.path.exists(L.MAGIC_TECH):
        pytest.fail("the kit's Magic technology file is missing")
    # metal2: 17.5 aF/um^2 x 0.14 um + 2 x 37.76 aF/um + 2 x 50 / (0.14 + 0.3) aF/um
    assert L.wire_ff_per_um() == pytest.approx(0.3052, rel=2e-3)


# ---- who pays, and the states of a device

PAYERS = """* a net charged from two supplies at different distances
Xp1 n mid vdd_col vdd_col sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xp2 n g2 s2 vdd_tim sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xp3 s2 g3 vdd_tim vdd_tim sky130_fd_pr__pfet_01v8 w=1 l=0.15
Xn1 n g4 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def test_nearest_supply_pays_both_orders():
    assert L.payers(flat_of(PAYERS))("n") == "vdd_col"
    swapped = PAYERS.replace("vdd_col", "tmp").replace("vdd_tim", "vdd_col").replace("tmp", "vdd_tim")
    assert L.payers(flat_of(swapped))("n") == "vdd_tim"


def test_two_supplies_at_one_distance_fail():
    text = PAYERS.replace("Xp2 n g2 s2 vdd_tim", "Xp2 n g2 vdd_tim vdd_tim")
    with pytest.raises(ValueError):
        L.payers(flat_of(text))("n")


def test_inverter_input_sees_its_output_switch():
    flat = flat_of("Xn y a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
                   "Xp y a vdd_lat vdd_lat sky130_fd_pr__pfet_01v8 w=2 l=0.15\n")
    levels = L.Levels(flat)
    moving = {"a": [(1, 0.0, 1.8)], "y": [(1, 0.0, 1.8)]}
    n, p = flat.devices
    assert L.states(n, "a", 0.0, 1.8, levels, {}, moving) == ((1.8, 0.0, 0.0, 0.0), (0.0, 1.8, 0.0, 0.0))
    assert L.states(p, "a", 0.0, 1.8, levels, {}, moving) == ((1.8, 0.0, 1.8, 1.8), (0.0, 1.8, 1.8, 1.8))
    # the output rises with the input already low: nfet off, pfet on
    assert L.states(n, "y", 0.0, 1.8, levels, {}, moving) == ((0.0, 0.0, 0.0, 0.0), (1.8, 0.0, 0.0, 0.0))


# ---- the energy bench's shares

LOG = "".join(f"e_{k}_pj = {v}\n" for k, v in SHARES.items()) + "e_read_pj = 6.768\ne_shares_pj = 6.768\n"


def write_run(tmp_path, text):
    folder = tmp_path / "spec" / "energy" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Doing analysis at TEMP = 25\n" + text)
    return str(tmp_path)


def test_shares_read_from_a_run(tmp_path):
    got = L.read_measured(write_run(tmp_path, LOG))
    assert got["timing"] == pytest.approx(2.465) and got["total"] == pytest.approx(6.768)
    text = ",".join(f"{k}={v}" for k, v in SHARES.items())
    assert L.read_measured(text=text)["total"] == pytest.approx(sum(SHARES.values()))


@pytest.mark.parametrize("text", [
    LOG.replace("e_sense_pj = 2.01\n", ""),                   # a share missing
    LOG.replace("e_ctrl_pj = 0.275", "e_ctrl_pj = nan"),      # garbled
    LOG + "e_bias_pj = 0.104\n",                              # printed twice
    LOG.replace("e_decoder_pj = 0.418", "e_decoder_pj = 0"),  # a share of nothing
])
def test_garbled_run_fails(tmp_path, text):
    with pytest.raises(ValueError):
        L.read_measured(write_run(tmp_path, text))


def test_run_folder_without_a_log_fails(tmp_path):
    with pytest.raises(ValueError):
        L.read_measured(str(tmp_path))


@pytest.mark.parametrize("text", [
    "sense=abc,timing=1",                                              # garbled value
    "sense 2.0",                                                       # no name=value
    "sense=1,timing=1,bitlines=1,latches=1,ctrl=1,bias=1",             # a share missing
    ",".join(f"{k}={v}" for k, v in SHARES.items()) + ",column=1",     # an unknown share
])
def test_garbled_shares_fail(text):
    with pytest.raises(ValueError):
        L.read_measured(text=text)


# ---- the coming floorplan

FLOOR = """* a column periphery with drawn wiring, the array's metal and a dummy bitline
.subckt col_periph bla blan prea prena vddar vss
Cw1 bla vss 20f
Cw2 blan vss 20f
Cp bla blan 4f
Cpre prea vss 30f
XP1 vddar prea bla vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15
XE bla prena blan vddar sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.35
.ends
.subckt half q wl dbl vss
XMAA q wl dbl vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ends
.subckt arr bla blan dbla rwla vss
Ca bla vss 10f
Cb blan vss 10f
Cdbla_eq dbla vss 30f
X_DUM0A dq0 rwla dbla vss half
X_DUM1A dq1 rwla dbla vss half
.ends
.subckt top vddar vss
XCOL0 bla0 blan0 prea prena vddar vss col_periph
XARR bla0 blan0 dbla rwla vss arr
.ends
Xdut vddar 0 top
"""


class Today:
    """Today's loads: 50 fF on each line (34 fF of them capacitors), 60 fF on the dummy bitline, of
    which each of its two reading cells' drains is 0.5 fF."""

    def __init__(self, dummy=60e-15):
        self.dummy = dummy
        self.parts = {"xdut.dbla": [(f"xdut.xarr.x_dum{i}a.xmaa", "s", 0.5e-15) for i in range(2)]}

    def farads(self, net):
        return {"xdut.bla0": 50e-15, "xdut.blan0": 50e-15, "xdut.dbla": self.dummy}[net]


def test_floorplan_lightens_the_lines_and_the_dummy():
    if not os.path.exists(L.MAGIC_TECH):
        pytest.fail("the kit's Magic technology file is missing")
    flat = flat_of(FLOOR)
    plan, ratio = L.floorplan(flat, Today())
    # each line loses 20 fF of wiring and 4 fF of drawn coupling and gains 10 fF: 36 / 50
    assert ratio == pytest.approx(0.72, rel=1e-6)
    caps = {c[0]: c[3] for c in plan.caps}
    assert "xdut.xcol0.cw1" not in caps and "xdut.xcol0.cp" not in caps and "xdut.xarr.ca" in caps
    # the dummy keeps 30 fF of its own and takes 0.72 x 60 fF in all
    assert caps["xdut.xarr.cdbla_eq"] == pytest.approx(13.2e-15, rel=1e-6)
    assert caps["floor.row.prea"] == pytest.approx(61.2 * L.wire_ff_per_um() * 1e-15, rel=1e-6)
    widths = {d[0]: d[3]["w"] for d in plan.devices}
    assert widths["xdut.xcol0.xp1"] == pytest.approx(1.5) and widths["xdut.xcol0.xe"] == pytest.approx(1.5)


def test_levers_scale_the_precharge_with_the_lines():
    if not os.path.exists(L.MAGIC_TECH):
        pytest.fail("the kit's Magic technology file is missing")
    plan, ratio = L.floorplan(flat_of(FLOOR), Today(), levers=True)
    widths = {d[0]: d[3] for d in plan.devices}
    assert widths["xdut.xcol0.xp1"]["w"] == pytest.approx(1.08)
    assert widths["xdut.xcol0.xe"]["w"] == pytest.approx(1.08)
    assert widths["xdut.xcol0.xe"]["ad"] == pytest.approx(0.29 * 1.08)
    caps = {c[0]: c[3] for c in plan.caps}
    assert caps["floor.row.prea"] < 61.2 * L.wire_ff_per_um() * 1e-15


def test_floorplan_without_a_dummy_capacitor_fails():
    with pytest.raises(ValueError):
        L.floorplan(flat_of(FLOOR.replace("Cdbla_eq dbla vss 30f\n", "")), Today())


def test_levers_add_reading_cells_to_a_heavy_dummy_line():
    if not os.path.exists(L.MAGIC_TECH):
        pytest.fail("the kit's Magic technology file is missing")
    # 110 fF today, 30 fF of them the capacitor: its own 80 fF is over 0.72 x 110 = 79.2 fF for two
    # cells; a third (0.5 fF of drain) puts it in step at 3/2 x 79.2 = 118.8 fF with 38.3 fF more
    plan, _ = L.floorplan(flat_of(FLOOR), Today(110e-15), levers=True)
    copies = [d for d in plan.devices if ".copy" in d[0]]
    assert len(copies) == 1 and copies[0][2]["g"] == "xdut.rwla" and copies[0][2]["s"] == "xdut.dbla"
    assert {c[0]: c[3] for c in plan.caps}["xdut.xarr.cdbla_eq"] == pytest.approx(38.3e-15, rel=1e-6)
    # without the levers it keeps two cells and loses the capacitor
    plan, _ = L.floorplan(flat_of(FLOOR), Today(110e-15))
    assert not [d for d in plan.devices if ".copy" in d[0]]
    assert {c[0]: c[3] for c in plan.caps}["xdut.xarr.cdbla_eq"] == 0.0


def test_dummy_line_without_reading_cells_fails():
    with pytest.raises(ValueError):
        L.floorplan(flat_of(FLOOR.replace("rwla dbla vss half", "0 dbla vss half")), Today())


class Stage:
    """A ledger of a driver's net and its input: {net: [(device, terminals, F)]}."""

    def __init__(self, parts):
        self.parts = parts

    def farads(self, net):
        return sum(f for _, _, f in self.parts[net])


def test_stages_scale_with_their_load(monkeypatch):
    flat = flat_of("Xtima xdut.pre xdut.act xdut.actin vdd 0 drivers\n"
                   ".subckt drivers pre act actin vdd vss\n"
                   "XMPRN pre act vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                   "XMPRP pre act vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15\n"
                   "XMACN act actin vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\n"
                   "XMACP act actin vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n.ends\n")
    plan = L.Plan(flat)
    plan.devices = [(d[0].replace("xtima", "xdut.xtima"), *d[1:]) for d in plan.devices]
    monkeypatch.setattr(L, "FANOUT_STAGES", [("pre", ["xmprn", "xmprp"]), ("xtima.act", ["xmacn", "xmacp"])])
    drivers = [("xdut.xtima.xmprn", "d", 2e-15), ("xdut.xtima.xmprp", "d", 4e-15)]
    gates = [("xdut.xtima.xmprn", "g", 3e-15), ("xdut.xtima.xmprp", "g", 3e-15), ("other", "g", 2e-15)]
    act_own = [("xdut.xtima.xmacn", "d", 0.5e-15), ("xdut.xtima.xmacp", "d", 0.5e-15)]
    today = Stage({"xdut.pre": drivers + [("lines", "c", 54e-15)], "xdut.xtima.act": gates + act_own})
    draft = Stage({"xdut.pre": drivers + [("lines", "c", 27e-15)], "xdut.xtima.act": gates + act_own})
    ratios = L.size_to_fanout(plan, today, draft)
    # PRE's load beyond its driver halves; act loses half of the driver's 6 fF: 5 fF of 8 fF
    assert ratios["pre"] == pytest.approx(0.5) and ratios["xtima.act"] == pytest.approx(5 / 8)
    widths = {d[0].rsplit(".", 1)[1]: d[3]["w"] for d in plan.devices}
    assert widths == pytest.approx({"xmprn": 1.0, "xmprp": 1.5, "xmacn": 0.42, "xmacp": 0.625})


def test_stage_missing_from_the_netlist_fails(monkeypatch):
    monkeypatch.setattr(L, "FANOUT_STAGES", [("pre", ["xmprn"])])
    with pytest.raises(ValueError):
        L.size_to_fanout(L.Plan(flat_of(FLOOR)), Stage({}), Stage({}))


class Blocks:
    """A flattened netlist's block counts: 16 columns of port A and its replica."""
    blocks = {("col_periph", "vdd_col"): 16, ("col_periph", "vdd_tim"): 1, ("sa_bias", "vdd_bias"): 2}


def test_tail_at_the_rows_charge():
    statics = dict(itail=25e-6, gm=0.0, icol=0.0, ibias=0.0, itim=0.0, idec=0.0, ilat=0.0, ictrl=0.0)
    rows = {(r[0][:5], r[1]): r[6] for r in L.item_rows(Blocks(), statics, [], [], None, tail_charge=21e-15)}
    # 16 tails x 21 fC x 1.8 V, and the replica's one
    assert rows[("tails", "sense")] == pytest.approx(0.6048, rel=1e-9)
    assert rows[("tails", "timing")] == pytest.approx(0.0378, rel=1e-9)
    rows = {(r[0][:5], r[1]): r[6] for r in L.item_rows(Blocks(), statics, [], [], None)}
    assert rows[("tails", "sense")] == pytest.approx(16 * 25e-6 * L.SAE_HIGH_NS * 1e-9 * 1.8e12, rel=1e-9)
