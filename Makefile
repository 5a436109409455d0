CONFIG  := signoff/azofrontend.toml
CORNER  ?= tt
BUILD   := build
PYTHON  ?= python3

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
startup: rtl
	signoff sim $(CONFIG) startup --corner $(CORNER)

# ONE BENCH AT ONE CORNER: make sim BENCH=gain CORNER=ss_hot
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
