# jiaport build and checks. `make` builds what the benches include and the drawn column
# periphery; `make test` runs the measurement tests; `make signoff` runs the whole sign-off.
PDK_ROOT ?= /opt/pdk
PYTHON   ?= python3
PYTHON_EXE ?= python3
KITLIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LIB_TT   := $(KITLIB)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
export TMPDIR := /tmp
# Concurrent simulations: as many whole-macro ngspice runs (4.43 GB each at most) as the free
# memory holds with 1.2 GB left for the column runs beside them (two of 0.42 GB), and no more than
# the cores less one (5 on an 8-core, 24 GB machine).
J ?= $(shell awk -v n=$$(nproc) '/^MemAvailable/ {j = int(($$2 - 1200000) / 4431000); if (j > n - 1) j = n - 1; if (j < 1) j = 1; print j}' /proc/meminfo)

CTRL_SP  := build/ctrl/jiaport_ctrl.spice
GEN      := cells/gen/array.spice cells/gen/array_crit.spice cells/gen/jiaport.spice cells/gen/jiaport_crit.spice
STIM     := benches/gen/func_tt.stim.spice benches/gen/func_corners.stim.spice

.PHONY: all setup ctrl ctrl-verilog netlists stim layout layout-png test signoff clean ci func crossings idle-crossings datasheet-plots flow ledger
all: ctrl netlists stim layout

# Python packages that the scripts, the layout and the tests import, installed where missing
PIP_PACKAGES := numpy pytest gdstk
setup:
	@$(PYTHON) -c "import numpy, pytest, gdstk" 2>/dev/null || \
	  $(PYTHON) -m pip install -q --disable-pip-version-check $(PIP_PACKAGES)

ctrl: $(CTRL_SP)

# Synthesis of the ports' registers onto sky130_fd_sc_hd at typical. The kit's Liberty is read as
# blackboxes first, so the clock gates instantiated by name stay kit cells.
SYNTH := read_liberty -lib $(LIB_TT); read_slang rtl/jiaport_ctrl.sv; \
  hierarchy -top jiaport_ctrl -purge_lib; synth -top jiaport_ctrl -flatten; \
  dfflibmap -liberty $(LIB_TT); abc -liberty $(LIB_TT); opt_clean; stat -liberty $(LIB_TT)

build/ctrl/jiaport_ctrl.json: rtl/jiaport_ctrl.sv
	mkdir -p build/ctrl
	yosys -q -l build/ctrl/synth.log -p '$(SYNTH); write_json $@'

# The same synthesis as gate-level Verilog for the reset test, into a run folder:
# make ctrl-verilog CTRL_V=FOLDER/jiaport_ctrl.v
CTRL_V ?= build/ctrl/jiaport_ctrl.v
ctrl-verilog:
	mkdir -p $(dir $(CTRL_V))
	yosys -q -l $(dir $(CTRL_V))synth.log -p '$(SYNTH); write_verilog -noattr $(CTRL_V)'

$(CTRL_SP): build/ctrl/jiaport_ctrl.json scripts/ctrl_spice.py
	$(PYTHON) scripts/ctrl_spice.py $< $(KITLIB)/spice/sky130_fd_sc_hd.spice $@ sky130_fd_sc_hd__inv_1

# Generated netlists and stimuli are committed with their generators; these rules remake them.
netlists: scripts/gen_array.py
	$(PYTHON) scripts/gen_array.py cells/gen

# The drawn column periphery, its sizes read from the cells' SPICE (never committed). It always
# runs, since it takes about a second and a planted fault patches the script in place.
layout: setup
	$(PYTHON) scripts/col_periph_layout.py build/gds/col_periph.gds

# The README's picture of it (committed); needs the klayout module.
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/gds/col_periph.gds doc/col_periph_layout.png

# The datasheet's plots (committed), by hand from the last `make signoff` or `make ci`, whose run
# is named for the captions: make datasheet-plots RUN=CI-e686cf9
datasheet-plots:
	$(PYTHON) scripts/datasheet_plots.py --run "$(RUN)" build/signoff/jiaport

stim: scripts/gen_stim.py
	mkdir -p benches/gen
	rm -f benches/gen/*
	$(PYTHON) scripts/gen_stim.py benches/gen

test: setup
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run -j $(J) signoff/jiaport.toml; rc=$$?; \
	signoff run -j $(J) signoff/col_periph.toml || rc=1; \
	signoff run -j $(J) signoff/column_mismatch.toml || rc=1; exit $$rc

clean:
	rm -rf build

# The test command of CI (README): measurement tests, the whole sign-off of the three
# configurations, the open items. It fails if any configuration fails.
# The macro's configuration takes J simulations; beside it, at -j 1, which signoff runs two at a
# time, the column periphery's and then the column's mismatch samples (one column, 0.42 GB a run),
# whose output follows.
ci: all
	$(PYTHON) -m pytest -q tests
	mkdir -p build
	echo "J=$(J) macro simulations at once, and one of the column configurations beside them"; \
	( signoff run -j 1 signoff/col_periph.toml > build/ci_col_periph.log 2>&1; c=$$?; \
	  signoff run -j 1 signoff/column_mismatch.toml > build/ci_column_mismatch.log 2>&1 || c=1; \
	  exit $$c ) & side=$$!; \
	signoff run -j $(J) signoff/jiaport.toml; rc=$$?; \
	wait $$side || rc=1; \
	echo "---- signoff run signoff/col_periph.toml ----"; cat build/ci_col_periph.log; \
	echo "---- signoff run signoff/column_mismatch.toml ----"; cat build/ci_column_mismatch.log; \
	echo "---- signoff/pending (open items, printed by CI) ----"; cat signoff/pending; exit $$rc

# The main job: the whole macro at typical, full pattern.
func: all
	signoff sim signoff/jiaport.toml func_tt --corner tt

# The stock OpenROAD flow on ctrl, slow and fast corners, into build/flow (about 1.2 minutes).
# The macro benches keep Yosys's netlist from `make ctrl`.
flow:
	$(PYTHON) scripts/flow.py build/flow

# The energy ledger of a read on port A (doc/energy_ledger.md), beside an energy bench run's shares:
# make ledger RUN=FOLDER, FOLDER from `signoff sim signoff/jiaport.toml energy --corner tt --out FOLDER`;
# FLOORPLAN=1 takes the loads of each port's periphery at its own end of the array.
ledger: all
	signoff extract signoff/col_periph.toml col_periph
	$(PYTHON) scripts/energy_ledger.py $(if $(RUN),--run $(RUN)) $(if $(FLOORPLAN),--floorplan)

# Each block's shortest bench at the crossings of the specification's ranges, once, outside CI
# (doc/crossings.md). It runs one simulation at a time, about 46 CPU-minutes; each run lands in
# build/crossings/CROSSING/BENCH. The passive crossings need corners of their own, so their
# configurations are typed out under build/, where CI never runs them.
XBENCH := snm sa_icmr sa_startup sa_loop leakage read
XING   := ss_hot ff_low ff_cold sf_cold fs_hot
XRC    := ff_rc_high ss_rc_low
AT_ss_hot  := --corner ss --at temp=85
AT_ff_low  := --corner ff --at vdd=1.62
AT_ff_cold := --corner ff --at temp=-40
AT_sf_cold := --corner sf --at temp=-40
AT_fs_hot  := --corner fs --at temp=85 --at vdd=1.98
xsim = signoff sim -j 1 --samples 0 $(1) $(2) $(3) --out build/crossings/$(4)/$(2) || rc=1;

# The first read from the bitlines' idle level (standby bench) at 1.98 V and 85 C on typical, slow
# and skewed devices, outside CI (ff is that corner already): four runs of about 10 CPU-minutes.
IDLE_AT := --at vdd=1.98 --at temp=85
idle-crossings: all
	rc=0; \
	$(foreach c,tt ss sf fs,signoff sim -j 1 --samples 0 signoff/jiaport.toml standby --corner $(c) \
	  $(IDLE_AT) --out build/crossings/$(c)_hot_high/standby || rc=1;) \
	exit $$rc

crossings: all
	$(PYTHON) scripts/crossings_config.py signoff/jiaport.toml build/crossings/jiaport_rc.toml
	$(PYTHON) scripts/crossings_config.py signoff/col_periph.toml build/crossings/col_periph_rc.toml
	$(PYTHON) scripts/crossings_config.py signoff/column_mismatch.toml build/crossings/column_mismatch_rc.toml
	rc=0; \
	$(foreach x,$(XING),$(foreach b,$(XBENCH),$(call xsim,signoff/jiaport.toml,$(b),$(AT_$(x)),$(x))) \
	  $(call xsim,signoff/column_mismatch.toml,cell_write,$(AT_$(x)),$(x)) \
	  $(call xsim,signoff/col_periph.toml,sense,$(AT_$(x)),$(x))) \
	$(foreach x,$(XRC),$(foreach b,$(XBENCH),$(call xsim,build/crossings/jiaport_rc.toml,$(b),--corner $(x),$(x))) \
	  $(call xsim,build/crossings/column_mismatch_rc.toml,cell_write,--corner $(x),$(x)) \
	  $(call xsim,build/crossings/col_periph_rc.toml,sense,--corner $(x),$(x))) \
	exit $$rc
