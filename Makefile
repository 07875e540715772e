# hyddcc: project make targets (run from the project root).
#   make main      the main job: the ac bench at typical (gain and bandwidth, both vcm)
#   make test      the tests: pytest of the measurement code, then the whole sign-off run,
#                  its last line and the pending list
#   make bench B=cmrr [C=typical]   one bench at one corner while designing
#   make rtl-sim   self-checking Icarus bench of the test-mode controller
#   make netlist   map the controller with Yosys and remake cells/hyddcc_ctrl.sp
#   make crossings each block's shortest bench at the crossings of the ranges, outside CI

BUILD    := build/rtl
IVERILOG := iverilog -g2012 -Wall
RTL      := rtl/hyddcc_ctrl.sv
TB       := tb/hyddcc_ctrl_tb.sv
CONFIG   := signoff/hyddcc.toml
C        ?= typical

.PHONY: main test pytest signoff bench rtl-sim netlist crossings clean

main:
	signoff sim $(CONFIG) ac --corner typical

test: pytest signoff

pytest:
	python3 -m pytest -q tests

# signoff's last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0
# with every unmet item in signoff/pending, printed here.
signoff:
	@signoff run $(CONFIG) > build/signoff_run.log 2>&1; rc=$$?; \
	  tail -n 60 build/signoff_run.log; \
	  echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	  echo "== last line"; tail -n 1 build/signoff_run.log; exit $$rc

bench:
	signoff sim $(CONFIG) $(B) --corner $(C)

rtl-sim: $(BUILD)/hyddcc_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/hyddcc_ctrl_tb.vvp: $(RTL) $(TB) | $(BUILD)
	$(IVERILOG) -o $@ $(RTL) $(TB)

netlist: $(BUILD)/hyddcc_ctrl.json flow/write_spice.py
	python3 flow/write_spice.py $< cells/hyddcc_ctrl.sp

$(BUILD)/hyddcc_ctrl.json: $(RTL) flow/synth.ys | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -s flow/synth.ys

# fast process at 3.0 V and 125 C, slow at 3.6 V and -40 C, passives against transistors
CROSSINGS := fast_hot_low slow_cold_high slow_passives_fast fast_passives_slow
CROSS_BENCHES := op ac loop_rofb loop_out ddcc_block ddcc_divider ddcc_core amp_rofb amp_out \
                 amp_bias tm_lvlshift tm_tgate tm_por tm_pwr_novddl

crossings:
	@mkdir -p build
	@for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  signoff sim -j 2 benches/crossings.toml $$b --corner $$c; done; done 2>&1 | tee build/crossings.log

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build
