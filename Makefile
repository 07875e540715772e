# hyddcc make targets, run from the project root
#   make main      the main job: the ac bench at typical (gain and bandwidth, both vcm)
#   make test      the tests: pytest of the measurement code, the layout from its script, then
#                  the sign-off of the drawn core and of the amplifier, with the pending list
#   make bench B=cmrr [C=typical]   one bench at one corner while designing
#   make rtl-sim   self-checking Icarus bench of the test-mode controller
#   make netlist   the controller through ORFS, then cells/hyddcc_ctrl.sp from its final netlist
#   make flow      the controller through ORFS for ihp-sg13g2 (build/flow), then its slack
#                  and violations
#   make layout    draw the core and every drawn leaf in KLayout (build/layout/hyddcc_*.gds)
#   make layout-png  remake doc/NAME_layout.png of every drawn block from its GDS
#   make crossings   each block's shortest bench at the corner crossings (not part of CI)
#   make datasheet RUN=build/signoff/hyddcc NAME=<commit of the run>   doc/datasheet.md and plots
#   make model-records   records too long for CI, from the model (doc/model_records.md)

BUILD    := build/rtl
IVERILOG := iverilog -g2012 -Wall
RTL      := rtl/hyddcc_ctrl.sv
TB       := tb/hyddcc_ctrl_tb.sv
CONFIG   := signoff/hyddcc.toml
CORE     := signoff/hyddcc_core.toml
# every drawn block: one script in layout/ and one configuration of kind analog each
LAYOUT_SCRIPTS := $(filter-out layout/rules.py layout/png.py layout/series_metal.py,$(wildcard layout/*.py))
LEAF_CONFIGS   := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/hyddcc_*.toml))
C        ?= typical
VENV     := build/venv
VENV_BIN := $(abspath $(VENV))/bin
PDK_ROOT ?= /opt/pdk
# the kit's PCell library writes a fixed file name into TMPDIR, so two checkouts drawing at
# once removed each other's copy: each checkout draws with a TMPDIR of its own
KLAYOUT_TMP := $(abspath build/tmp)
KLAYOUT  := mkdir -p $(KLAYOUT_TMP) && TMPDIR=$(KLAYOUT_TMP) KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: main test pytest signoff bench rtl-sim netlist flow layout layout-png venv crossings datasheet model-records clean

main: venv layout
	PATH="$(VENV_BIN):$$PATH" signoff sim $(CONFIG) ac --corner typical

test: pytest signoff

# numpy, scipy, matplotlib and pytest from PyPI into a venv of the project's own. The
# machine's site packages stay visible because the rules script and its tests import KLayout's
# pya.
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --no-cache-dir --disable-pip-version-check numpy scipy matplotlib pytest
	touch $@

pytest: venv
	PATH="$(VENV_BIN):$$PATH" python -m pytest -q tests

# one job a core: with more jobs than cores every run shares a core, and its wall time, which the
# time-outs judge, grows with no gain in the whole run's time
JOBS     := $(shell nproc)

# signoff's last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN exits 0
# with every unmet item in signoff/pending, printed here
# the drawn blocks' own sign-offs run side by side, each on one core, ahead of the amplifier's
signoff: venv layout
	@for c in $(LEAF_CONFIGS); do \
	  PATH="$(VENV_BIN):$$PATH" signoff run $$c > build/signoff_$$(basename $$c .toml).log 2>&1 & \
	  done; wait
	@for c in $(LEAF_CONFIGS); do log=build/signoff_$$(basename $$c .toml).log; \
	  echo "== $$c"; tail -n 20 $$log; tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	  $(VENV_BIN)/python benches/runtime.py --check build/signoff/$$(basename $$c .toml) $$c || exit 1; done
	@PATH="$(VENV_BIN):$$PATH" signoff run -j $(JOBS) $(CONFIG) > build/signoff_run.log 2>&1; rc=$$?; \
	  tail -n 60 build/signoff_run.log; \
	  echo "== signoff/pending"; grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'; \
	  echo "== each bench's slowest run against its time-out"; \
	  $(VENV_BIN)/python benches/runtime.py --check build/signoff/hyddcc $(CONFIG) || rc=1; \
	  echo "== last line"; tail -n 1 build/signoff_run.log; exit $$rc

bench: venv layout
	PATH="$(VENV_BIN):$$PATH" signoff sim $(CONFIG) $(B) --corner $(C)

rtl-sim: $(BUILD)/hyddcc_ctrl_tb.vvp
	vvp -n $<

$(BUILD)/hyddcc_ctrl_tb.vvp: $(RTL) $(TB) | $(BUILD)
	$(IVERILOG) -o $@ $(RTL) $(TB)

netlist:
	flow/run_flow.sh build/flow
	python3 flow/write_spice.py build/flow cells/hyddcc_ctrl.sp

# the flow's own lvs target is not run: as installed it compares nothing on ihp-sg13g2
flow:
	flow/run_flow.sh build/flow
	python3 flow/flow_figures.py build/flow

layout:
	@for script in $(LAYOUT_SCRIPTS); do echo "$(KLAYOUT) -r $$script"; \
	  $(KLAYOUT) -r $$script || exit 1; done

layout-png: layout
	$(KLAYOUT) -r layout/png.py

# fast process at 3.0 V and 125 C, slow at 3.6 V and -40 C, passives against transistors
CROSSINGS := fast_hot_low slow_cold_high slow_passives_fast fast_passives_slow
CROSS_BENCHES := op ac loop_rofb loop_out ddcc_block ddcc_divider ddcc_core amp_rofb amp_out \
                 amp_bias tm_lvlshift tm_tgate tm_por tm_pwr_novddl

crossings: venv layout
	@mkdir -p build
	@for b in $(CROSS_BENCHES); do for c in $(CROSSINGS); do \
	  PATH="$(VENV_BIN):$$PATH" signoff sim -j 2 benches/crossings.toml $$b --corner $$c; done; done 2>&1 | tee build/crossings.log

# the core's run is taken from beside the amplifier's when it is there
RUN      ?= build/signoff/hyddcc
CORE_RUN ?= $(dir $(RUN))hyddcc_core

# a venv made before matplotlib joined the list gets it here
datasheet: venv
	@test -n "$(NAME)" || { echo "make datasheet: give NAME, the commit that the run was made on"; exit 2; }
	@$(VENV_BIN)/python -c 'import matplotlib' 2>/dev/null || \
	  $(VENV_BIN)/python -m pip install -q --no-cache-dir --disable-pip-version-check matplotlib
	$(VENV_BIN)/python doc/datasheet.py $(RUN) $(NAME) $(wildcard $(CORE_RUN))

$(BUILD):
	mkdir -p $@

clean:
	rm -rf build

# records too long for CI, from the model: CMRR against frequency at every corner, gain
# against temperature, output swing and linearity; doc/model_records.md is committed
REC := build/records
model-records: venv layout
	-PATH="$(VENV_BIN):$$PATH" signoff sim -j $(JOBS) $(CONFIG) model --corner typical,slow_hot,slow_cold,fast_cold --at vcm=1.3,2.0 --out $(REC)/corners
	-PATH="$(VENV_BIN):$$PATH" signoff sim -j $(JOBS) $(CONFIG) model --corner typical --at temp=-40,0,27,85,125 --out $(REC)/temperature
	PATH="$(VENV_BIN):$$PATH" python3 model/records.py $(REC)/corners $(REC)/temperature $$(git rev-parse --short HEAD)
