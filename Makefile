# kud-fgtrim build and test
SHELL := bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layout layout-plots program test unit smoke signoff width-table crossings program-code31 program-ss-cold mission-supply vpp-sweep vpp-edges supply-monitor boot-1n dac-start cmp-offset verify-noise model-ladder program-1u temp-drift plots flow clean

all: build/hci.osdi build/fgtrim_seq.vvp layout

build/hci.osdi: models/hci.va
	@mkdir -p build
	openvaf $< -o $@

build/fgtrim_seq.vvp: rtl/fgtrim_seq.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# LAYOUT
# drawn blocks, written as build/layout/CELL.gds
DRAWN := fg_cell read_mirror fg_switches

layout:
	@mkdir -p build/layout
	CELLS="$(DRAWN)" magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc \
	  layout/draw.tcl > build/layout/draw.log 2>&1 || (tail -20 build/layout/draw.log; exit 1)
	@for cell in $(DRAWN); do test -s build/layout/$$cell.gds || { echo "no GDS for $$cell"; exit 1; }; done

# the committed pictures in doc/layout come from here
layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON) layout/plot.py build/layout/$$cell.gds doc/layout/$$cell.png; done

# MAIN JOB
# programs the cell at the typical corner and prints pulses, DONE and IOUT
program: all
	signoff sim signoff/fgtrim.toml program --corner tt --samples 0

# TESTS
test: unit smoke signoff

unit: all
	$(PYTHON) -m pytest -q tests

smoke: all
	@mkdir -p build/smoke
	cd build/smoke && ROOT=$(CURDIR) ngspice -b $(CURDIR)/tests/cases/cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^(done|pulses|stage) = ' build/smoke/cosim_smoke.log
	@grep -q '^done = 1$$' build/smoke/cosim_smoke.log && grep -q '^pulses = 11$$' build/smoke/cosim_smoke.log \
	  && grep -q '^stage = 2$$' build/smoke/cosim_smoke.log
	cd build/smoke && ROOT=$(CURDIR) ngspice -b $(CURDIR)/tests/cases/level_shifter_ss_cold.sp > level_shifter.log 2>&1
	@grep -E '^(out_at_powerup|rise_s|fall_s) *=' build/smoke/level_shifter.log
	@awk '$$3 !~ /^[-+0-9.eE]+$$/ { next } \
	  /^out_at_powerup *=/ { low += $$3 < 0.1; powerup++ } \
	  /^(rise_s|fall_s) *=/ { fast += $$3 > 0 && $$3 <= 200e-9; edges++ } \
	  END { exit !(powerup == 2 && low == 2 && edges == 4 && fast == 4) }' build/smoke/level_shifter.log

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# SEQUENCER LAYOUT
# stock OpenROAD flow on sky130hd, then routing violations and slack at each corner
flow:
	bash flow/seq_flow.sh

# RECORDED SWEEPS
width-table: all
	$(PYTHON) benches/width_table.py

# the sign-off corners crossed, every bench nominal; a missed row fails the target too
CROSSING_BENCHES := bias_loop prog_current boot verify_10n dac_match dac_start vddl_brownout vdda_loss boot_10n mission_idle
comma := ,

# The level-shifter deck sets its own process, temperature, VDDL and VH, and
# make smoke runs it in CI, so it is not crossed here.
crossings: all
	@mkdir -p build/crossings
	@set -o pipefail; status=0; \
	signoff sim sweeps/crossings.toml $(CROSSING_BENCHES) --samples 0 -j 6 --out build/signoff/crossings \
	  --corner ss_cold_high_supply$(comma)ff_hot_low_supply$(comma)ss_cold_rc_low$(comma)ff_hot_rc_high \
	  | tee build/crossings/benches.log || status=1; \
	signoff sim sweeps/crossings.toml program --corner ff_hot_low_supply$(comma)ss_cold_high_supply --samples 0 -j 2 \
	  --out build/signoff/crossings_program | tee build/crossings/program.log || status=1; \
	exit $$status

# code 31 at the fast corner, where the CG comes nearest VPP
program-code31: all
	signoff sim sweeps/fgtrim_sweeps.toml program_code31 --corner ff_hot --samples 0 --out build/signoff/program_code31

# program transients at ss_cold, nominal and five samples, for the CPU time of the longest run
program-ss-cold: all
	signoff sim signoff/fgtrim.toml program --corner ss_cold --samples 5 --out build/signoff/program_ss_cold

# IOUT at VDDA 3.0, 3.3 and 3.6 V after programming at 3.3 V, for the datasheet
mission-supply: all
	signoff sim signoff/fgtrim.toml mission_supply --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/mission_supply

# VHI, pin currents and IOUT over VPP from 0 to 5.5 V in mission mode
vpp-sweep: all
	signoff sim sweeps/fgtrim_sweeps.toml vpp_sweep --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/vpp_sweep

# VHI and the pin currents on VPP ramps through VDDA in mission mode, 1 mV/us to 4 V/us
vpp-edges: all
	signoff sim sweeps/fgtrim_sweeps.toml vpp_edges --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/vpp_edges

# trip points, delays and mission current of the supply monitor, twenty mismatch samples a corner
supply-monitor: all
	@mkdir -p build
	set -o pipefail; { signoff sim sweeps/fgtrim_sweeps.toml supply_monitor --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	  --out build/signoff/supply_monitor_nominal && \
	  signoff sim sweeps/fgtrim_sweeps.toml supply_monitor --corner tt,ss_cold,ff_hot --samples 20 -j 6 \
	  --out build/signoff/supply_monitor; } \
	  | tee build/supply_monitor.log

# wait from the later of the supplies and test_en to a correct decision at the 1 nA decade
boot-1n: all
	@mkdir -p build
	set -o pipefail; signoff sim sweeps/fgtrim_sweeps.toml boot_1n_wait --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/boot_1n \
	  | tee build/boot_1n.log

# the stage ladder in the model from a fresh cell, codes 8 to 31, nominal and five samples a corner
model-ladder: all
	set -o pipefail; { signoff sim sweeps/fgtrim_sweeps.toml model_ladder --corner tt,ss_cold,ff_hot --samples 0 -j 8 \
	  --out build/signoff/model_ladder_nominal && \
	  signoff sim sweeps/fgtrim_sweeps.toml model_ladder --corner tt,ss_cold,ff_hot --samples 5 -j 8 \
	  --out build/signoff/model_ladder; } \
	  | tee build/model_ladder.log

# the 1 uA decade from 90% on transistors, at the corner where gm/I is lowest
program-1u: all
	set -o pipefail; signoff sim sweeps/fgtrim_sweeps.toml program_1u --corner ss_cold --samples 0 --out build/signoff/program_1u | tee build/program_1u.log

# IOUT at -40, 25 and 85 C after programming at 25 C, and the mission-mode VDDA current
temp-drift: all
	set -o pipefail; signoff sim sweeps/fgtrim_sweeps.toml temp_drift --corner tt --samples 0 --out build/signoff/temp_drift | tee build/temp_drift.log

# the datasheet's curves in doc/datasheet, from the runs of model-ladder
plots:
	test -x build/plot-env/bin/python || { python3 -m venv build/plot-env && build/plot-env/bin/pip install -q matplotlib; }
	build/plot-env/bin/python doc/plots.py

dac-start: all
	signoff sim sweeps/fgtrim_sweeps.toml dac_start dac_match --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/dac_start

# untrimmed comparator offset at the 100 nA and 10 nA verify timing, twenty mismatch samples a corner
cmp-offset: all
	set -o pipefail; { signoff sim sweeps/fgtrim_sweeps.toml cmp_offset --corner tt,ss_cold,ff_hot --samples 20 -j 6 --out build/signoff/cmp_offset && \
	  signoff sim sweeps/fgtrim_sweeps.toml cmp_offset --corner tt --samples 100 -j 6 --out build/signoff/cmp_offset_100; } \
	  | tee build/cmp_offset.log

# noise of one 10 nA verify decision, estimated from .noise
verify-noise: all
	signoff sim sweeps/fgtrim_sweeps.toml verify_noise --corner tt,ss_cold,ff_hot --samples 0 --out build/signoff/verify_noise

clean:
	rm -rf build
