CONFIG  := signoff/azofrontend.toml
CORNER  ?= tt
BUILD   := build
PYTHON  ?= python3
PYTHON_EXE ?= python3

RTL     := rtl/cal_logic.sv
COSIM   := bench/cal_logic_cosim.sv

.PHONY: all rtl startup sim test signoff clean

all: rtl

# LOGIC FOR THE TRANSISTOR RUNS
rtl: $(BUILD)/rtl/cal_logic.vvp $(BUILD)/rtl/cal_logic_reset.vvp

$(BUILD)/rtl/cal_logic.vvp: $(RTL) $(COSIM)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL) $(COSIM)

# logic held in reset, for the benches that run the LO
$(BUILD)/rtl/cal_logic_reset.vvp: $(RTL) $(COSIM)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -DHOLD_RESET -o $@ $(RTL) $(COSIM)

# MAIN JOB: the whole receiver from enable at the typical corner
startup: rtl layout
	signoff sim $(CONFIG) startup --corner $(CORNER)

# ONE BENCH AT ONE CORNER: make sim BENCH=gain CORNER=ss_hot
sim: rtl layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run $(CONFIG)

# MISMATCH RECORDS
# Each record holds 30 seeds of one bench at two or four corners, from a configuration that CI leaves out
MISMATCH      := bench/mismatch.toml
MISMATCH_WORK := $(BUILD)/mismatch_work
SEEDS         := 30
MISMATCH_JOBS ?= 2
RECORD        := $(PYTHON) bench/sweep_stats.py --seeds $(SEEDS)

.PHONY: mismatch mismatch_comparator mismatch_dac mismatch_offset_running mismatch_offset_parked mismatch_calibration

sweep_command = signoff sim $(MISMATCH) $(1) --corner $(2) --samples $(SEEDS) -j $(MISMATCH_JOBS) --out $(MISMATCH_WORK)/$(1)/$(2)

# A row that misses still leaves every seed's value in values.csv, so the sweep goes on to its record.
# sweep_stats.py fails if any seed has no value.
define sweep
	rm -rf $(MISMATCH_WORK)/$(1)/$(2) $(MISMATCH_WORK)/$(1)/$(2).command $(MISMATCH_WORK)/$(1)/$(2).cpu
	mkdir -p $(MISMATCH_WORK)/$(1)
	/usr/bin/time -f '%U %S' -o $(MISMATCH_WORK)/$(1)/$(2).cpu $(call sweep_command,$(1),$(2)) \
		|| test -s $(MISMATCH_WORK)/$(1)/$(2)/spec/values.csv
	echo '$(call sweep_command,$(1),$(2))' > $(MISMATCH_WORK)/$(1)/$(2).command
endef

mismatch: mismatch_comparator mismatch_dac mismatch_offset_parked mismatch_offset_running

mismatch_comparator:
	$(call sweep,comparator_offset,tt)
	$(call sweep,comparator_offset,ss_cold)
	$(RECORD) --target "make $@" --out runs/comparator_offset.md --title "Comparator input offset" \
		--about "The offset is bb_ip - bb_in at which the decision turns, found by bisection to 2 uV with the pins driven from 50 ohm at 0.85 V." \
		--row comparator_offset $(MISMATCH_WORK)/comparator_offset/tt $(MISMATCH_WORK)/comparator_offset/ss_cold

mismatch_dac:
	$(call sweep,dac,ss_cold)
	$(call sweep,dac,ss_hot)
	$(RECORD) --target "make $@" --out runs/dac_step_range.md --title "Offset DAC step and range" \
		--about "The step is the largest output step between adjacent codes, and the range the smaller of the two full-scale steps from mid-scale." \
		--row dac_step_mismatch --row dac_range_mismatch $(MISMATCH_WORK)/dac/ss_cold $(MISMATCH_WORK)/dac/ss_hot

mismatch_offset_running: rtl layout
	$(call sweep,offset_running,tt)
	$(call sweep,offset_running,ss_hot)
	$(call sweep,offset_running,ss_cold)
	$(call sweep,offset_running,ff_cold)
	$(RECORD) --target "make $@" --out runs/offset_lo_running.md --title "Baseband offset before trim, LO running" \
		--about "Whole receiver with the logic held in reset (mid-scale codes), RF quiet. The offset is bb_ip - bb_in from the load-node currents over 16 periods of the divided LO, each side times its own resistance." \
		--row offset_running_i --row offset_running_q --pool --range-mv 60 \
		$(MISMATCH_WORK)/offset_running/tt $(MISMATCH_WORK)/offset_running/ss_hot \
		$(MISMATCH_WORK)/offset_running/ss_cold $(MISMATCH_WORK)/offset_running/ff_cold

# The calibration bench runs 12 seeds at each corner, about 100 CPU-seconds a run.
CAL_SEEDS := 12

mismatch_calibration: SEEDS := $(CAL_SEEDS)
mismatch_calibration: rtl layout
	$(call sweep,calibration,tt)
	$(call sweep,calibration,ss_hot)
	$(call sweep,calibration,ss_cold)
	$(call sweep,calibration,ff_cold)
	$(PYTHON) bench/sweep_stats.py --seeds $(CAL_SEEDS) --target "make $@" --out runs/calibration.md \
		--title "Model calibration over seeds" \
		--about "Each seed's parameters come from a parameter run of the whole receiver; the model then calibrates with the unchanged logic. The residual is the worse of I and Q after trim." \
		--row offset_residual --row dac_range --row calibration_time \
		$(MISMATCH_WORK)/calibration/tt $(MISMATCH_WORK)/calibration/ss_hot \
		$(MISMATCH_WORK)/calibration/ss_cold $(MISMATCH_WORK)/calibration/ff_cold

mismatch_offset_parked: layout
	$(call sweep,offset_parked,tt)
	$(call sweep,offset_parked,ss_hot)
	$(RECORD) --target "make $@" --out runs/offset_lo_parked.md --title "Baseband offset before trim, LO parked" \
		--about "Whole receiver at its operating point with the logic's reset outputs (mid-scale codes), RF quiet. The offset is bb_ip - bb_in." \
		--row offset_parked_i --row offset_parked_q --pool --range-mv 60 \
		$(MISMATCH_WORK)/offset_parked/tt $(MISMATCH_WORK)/offset_parked/ss_hot

# LINEARITY RECORD
# The linearity bench at the four corners, then the model's gain against input power
LINEARITY_WORK := $(BUILD)/linearity_record

.PHONY: linearity_sweep

linearity_sweep: rtl layout
	rm -rf $(LINEARITY_WORK)
	signoff sim $(CONFIG) linearity --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out $(LINEARITY_WORK) || true
	$(PYTHON) bench/linearity_sweep.py --runs $(LINEARITY_WORK) --out runs/linearity.md \
		--command "make linearity_sweep"

# CORNER CROSSINGS
# Each block's shortest bench once at every crossing, from a configuration that CI leaves out
CROSSINGS      := bench/crossings.toml
CROSSING_WORK  := $(BUILD)/crossings
CROSSING_JOBS  ?= 4
CROSSING_NAMES := slow_cold fast_hot_low ss_bcs_hot ss_bcs_cold ff_wcs_hot_low ff_wcs_cold_high tt_hot_high
CROSSING_BENCH := lna_noise lna_match gain psrr bias_start loops dac comparator lo_path

.PHONY: crossings

# psrr runs two mismatch seeds here (the least that signoff sim takes), and its record takes the worse.
crossings: rtl layout
	rm -rf $(CROSSING_WORK)
	for bench in $(CROSSING_BENCH); do for corner in $(CROSSING_NAMES); do \
		samples=$$(test $$bench = psrr && echo "--samples 2"); \
		echo "signoff sim $(CROSSINGS) $$bench --corner $$corner $$samples -j 1 --out $(CROSSING_WORK)/$$bench/$$corner > $(CROSSING_WORK)/$$bench/$$corner.log 2>&1"; \
	done; done > $(BUILD)/crossing_jobs.txt
	for bench in $(CROSSING_BENCH); do mkdir -p $(CROSSING_WORK)/$$bench; done
	xargs -P $(CROSSING_JOBS) -I{} sh -c '{} || true' < $(BUILD)/crossing_jobs.txt
	mkdir -p runs
	$(PYTHON) bench/crossings.py --config $(CROSSINGS) --work $(CROSSING_WORK) --out runs/crossings.md --command "make crossings"

clean:
	rm -rf $(BUILD)

# LNA LAYOUT
# The kit's PCells report bad parameters by printing and still draw, so any output fails the build.
.PHONY: layout layout-plot

layout: $(BUILD)/layout/lna.gds

$(BUILD)/layout/lna.gds: layout/lna.py
	@mkdir -p $(dir $@) $(BUILD)/layout/tmp
	@rm -f $@
	TMPDIR=$(abspath $(BUILD)/layout/tmp) $(PYTHON_EXE) layout/lna.py $@ > $(BUILD)/layout/lna.log 2>&1 \
		|| { cat $(BUILD)/layout/lna.log; rm -f $@; exit 1; }
	@if [ -s $(BUILD)/layout/lna.log ]; then cat $(BUILD)/layout/lna.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "layout/lna.py wrote no $@"; exit 1; }

# Every part of N+Activ within 20 um of a substrate tie (LU.b), which the kit's deck checks
# only for each transistor's active as a whole (layout/tie_reach.py says how).
.PHONY: tie-reach
tie-reach: $(BUILD)/layout/lna.gds
	$(PYTHON_EXE) layout/tie_reach.py $< --cell lna

layout-plot: $(BUILD)/layout/lna.gds
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/lna_layout.png -rd width=900

# DATASHEET PLOTS
# The curve benches of bench/curves.toml at the four corners, then doc/plots.py into doc/*.png.
# A whole run takes about 57 CPU-minutes, 30 minutes with two simulations at once. Most of it is the
# eight gain runs (about 5 CPU-minutes each): the LO pairs 3.61 and 3.76 GHz, and 3.66 and 3.71 GHz.
# A call whose inputs have not changed since it last finished is not run again.
CURVES        := bench/curves.toml
CURVE_WORK    := $(BUILD)/curves
CURVE_CORNERS := tt,ss_hot,ss_cold,ff_cold
CURVE_JOBS    := 2
PLOTS_VENV    := $(BUILD)/venv_plots
CURVE_INPUTS  := $(CURVES) $(CONFIG) signoff/azofrontend.limits.toml $(wildcard circuit/*.sp) $(BUILD)/layout/lna.gds

.PHONY: datasheet plots_venv

datasheet: plots_venv $(CURVE_WORK)/lna.done $(CURVE_WORK)/gain_edges.done $(CURVE_WORK)/gain_middle.done $(CURVE_WORK)/startup.done
	$(PLOTS_VENV)/bin/python doc/plots.py --lna $(CURVE_WORK)/lna --gain $(CURVE_WORK)/gain_edges $(CURVE_WORK)/gain_middle \
		--startup $(CURVE_WORK)/startup --out doc

plots_venv:
	$(PLOTS_VENV)/bin/python -c "import matplotlib" 2>/dev/null \
		|| { $(PYTHON) -m venv $(PLOTS_VENV) && $(PLOTS_VENV)/bin/pip install matplotlib; }

# signoff sim empties its --out folder and refuses one that holds other files, so the mark that a
# call finished sits beside its folder.
define curve_run
	rm -f $(CURVE_WORK)/$(1).done
	mkdir -p $(CURVE_WORK)
	signoff sim $(CURVES) $(2) -j $(CURVE_JOBS) --out $(CURVE_WORK)/$(1)
	touch $(CURVE_WORK)/$(1).done
endef

$(CURVE_WORK)/lna.done: bench/lna_curves.sp $(CURVE_INPUTS)
	$(call curve_run,lna,lna_curves --corner $(CURVE_CORNERS))

$(CURVE_WORK)/gain_edges.done: bench/gain.sp bench/harness.sp bench/logic_reset.sp bench/figures.py $(CURVE_INPUTS)
	$(call curve_run,gain_edges,gain_curve --corner $(CURVE_CORNERS))

# Each --at takes one parameter, and commas in it would sweep that parameter.
$(CURVE_WORK)/gain_middle.done: bench/gain.sp bench/harness.sp bench/logic_reset.sp bench/figures.py $(CURVE_INPUTS)
	$(call curve_run,gain_middle,gain_curve --corner $(CURVE_CORNERS) --at lo_low=3.66g --at lo_high=3.71g)

$(CURVE_WORK)/startup.done: bench/startup.sp bench/harness.sp bench/figures.py $(BUILD)/rtl/cal_logic.vvp $(CURVE_INPUTS)
	$(call curve_run,startup,startup_curve --corner tt --samples 2)
