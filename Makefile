# hyddcc: project make targets (run from the project root).
#   make main      the main job: the ac bench at typical (gain and bandwidth, both vcm)
#   make test      the tests: pytest of the measurement code, then the whole sign-off run,
#                  its last line and the pending list (makes build/venv first if missing)
#   make bench B=cmrr [C=typical]   one bench at one corner while designing
#   make rtl-sim   self-checking Icarus bench of the test-mode controller
#   make netlist   map the controller with Yosys and remake cells/hyddcc_ctrl.sp
#   make nodesets  remake the benches' operating-point guesses after a cell changes

BUILD    := build/rtl
IVERILOG := iverilog -g2012 -Wall
RTL      := rtl/hyddcc_ctrl.sv
TB       := tb/hyddcc_ctrl_tb.sv
CONFIG   := signoff/hyddcc.toml
C        ?= typical
VENV     := build/venv
VENV_BIN := $(abspath $(VENV))/bin

.PHONY: main test pytest signoff bench rtl-sim netlist nodesets venv clean

main: venv
	PATH="$(VENV_BIN):$$PATH" signoff sim $(CONFIG) ac --corner typical

test: pytest signoff

# numpy, scipy and pytest from PyPI into a venv of the project's own; the post scripts that
# signoff starts find its python3 first on PATH
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy pytest
	touch $@

pytest: venv
	PATH="$(VENV_BIN):$$PATH" python -m pytest -q tests

# signoff's last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0
# with every unmet item in signoff/pending, printed here.
signoff: venv
	@PATH="$(VENV_BIN):$$PATH" signoff run $(CONFIG) > build/signoff_run.log 2>&1; rc=$$?; \
	  tail -n 60 build/signoff_run.log; \
	  echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	  echo "== last line"; tail -n 1 build/signoff_run.log; exit $$rc

bench: venv
	PATH="$(VENV_BIN):$$PATH" signoff sim $(CONFIG) $(B) --corner $(C)

rtl-sim: $(BUILD)/hyddcc_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/hyddcc_ctrl_tb.vvp: $(RTL) $(TB) | $(BUILD)
	$(IVERILOG) -o $@ $(RTL) $(TB)

netlist: $(BUILD)/hyddcc_ctrl.json flow/write_spice.py
	python3 flow/write_spice.py $< cells/hyddcc_ctrl.sp

$(BUILD)/hyddcc_ctrl.json: $(RTL) flow/synth.ys | $(BUILD)
	yosys -q -l $(BUILD)/synth.log -s flow/synth.ys

nodesets:
	signoff sim $(CONFIG) loop_out --corner typical
	signoff sim $(CONFIG) ac --corner typical
	python3 benches/make_nodeset.py build/signoff/hyddcc.sim.loop_out/spec/loop_out/typical benches/nodeset_amp.inc
	python3 benches/make_nodeset.py build/signoff/hyddcc.sim.ac/spec/ac/typical_vcm_1.3 benches/nodeset_top.inc

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build
