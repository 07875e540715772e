# hyddcc

hyddcc is a current-mode instrumentation amplifier IP on IHP SG13G2 (sg13_hv devices, rppd and
rhigh resistors, cap_cmim) for data-acquisition and measurement chips. It has a gain of 40 dB
and holds its common-mode rejection out to 1 MHz, for a small differential signal on a common
mode of 1.3 to 2.0 V, from 3.0 to 3.6 V and -40 to 125 C. It is built on a differential
difference current conveyor (DDCC). A matched redundant DDCC and redundant output feedback
(ROFB) cancel the common-mode error that the two DDCCs share, following "A Low-Offset High CMRR
Current-Mode Instrumentation Amplifier Using Differential Difference Current Conveyor",
sections II and III. A 1.2 V test controller (SystemVerilog, mapped to the kit's sg13g2
standard cells, placed and routed by the kit's OpenROAD flow) selects four modes for production
screening, a loop screen that measures the ROFB loop's gain, and a power-down mode.

The core (both DDCCs and the input common-mode divider) and every other block of the signal
path (the gain, ROFB and output networks, both op-amps, the bias cell and the transmission gate)
are drawn in KLayout from the kit's PCells, one short script a block, each passing the kit's DRC
and LVS in its own configuration, and their extracted netlists replace the schematics in every
row. The test-mode chain and the controller are simulated from their SPICE netlists, with
estimated wire loads on the nets between blocks. A Verilog-A model (`model/hyddcc.va`) lets system designers simulate the
amplifier; its parameters come from block simulations at each corner, and its CMRR at 1 MHz is
held to the transistors'. The controller goes through the kit's stock OpenROAD flow, and
`doc/datasheet.md` gives every figure with its source (model, schematic or extracted core) and
the run that made it.

## Block diagram

```
 INP -1k-+--[S1p]-- Y1 ┐ main DDCC      X --R1 1k-- VCMREF      Z --R2 17k-- VCMREF
         |             │ Vx=Y1-Y2+Y3    Iz = alpha Ix            |
 INN -1k-+--[S1n]-- Y2 ┤                                         +--> out amp x6 --> OUT
         |          Y3 ┘ <-------------------+                       (R3 10k, R4 50k)
  rhigh||Cmim  VMID  rhigh||Cmim             | y3 net
    >=200k       |     >=200k                +--[S3]-- FB <-- ROFB amp (gain -0.6 about
                 |                           |                 VCMREF, Rcomp-Ccomp 48 pF)
                 +-- Y1, Y2 ┐ redundant      +--[S4]-- VCMREF (mode 1)
        y3 net ---------> Y3 ┘ DDCC   X --R1r 1k-- VCMREF, Z --Rin 60k--> ROFB amp (-)
 S2p/S2n tie Y1, Y2 to VMID (mode 2). S5 and Riso 4k take FB to TP (mode 3).
 S6 and Rinj 140k join TP to the ROFB amplifier's summing node (loop screen, 1100).
 Test controller on vddl (4-bit shift register, mode register, RST_N AND a level-sensing
 power-on reset) -> level shifters -> break-before-make switch driver -> S1..S6, pd.
```

## Test modes

| code 3:0 | mode | S1 | S2 | S3 | S4 | S5 | S6 | bias |
|---|---|---|---|---|---|---|---|---|
| xx00 but 1100 | normal (reset state) | on | off | on | off | off | off | on |
| xx01 but 1101 | ROFB loop opened, Y3 at VCMREF | on | off | off | on | off | off | on |
| xx10 | inputs shorted to VMID (offset) | off | on | on | off | off | off | on |
| xx11 | Y3 to the test pin | on | off | on | off | on | off | on |
| 1100 | loop screen: TP through Rinj to the ROFB summing node | on | off | on | off | off | on | on |
| 1101 | power-down: every supply branch off | on | off | on | off | off | off | off |

All 16 codes select a row of this table; only 1100 and 1101 give the upper bits a meaning, so
words written for modes 0 to 3 keep theirs. The register is loaded MSB first on SDI at rising
SCLK and copied to the mode register on a rising SLE; SDO reads the shift register back. RST_N
(asynchronous, active low, with an on-chip pull-down) and the power-on reset, which senses
vddl's level and then runs a timer, clear both registers.

Loop screen: load 1100, hold both inputs at the common mode, drive TP about VCMREF through
the tester's 50 Ohm and 100 pF with a 6 mV tone at 1 kHz, and read OUT. An intact loop gives
|OUT/V(TP)| of -6.1 to -0.1 dB and OUT within 500 mV of VCMREF; a loop without gain reads
about 28 dB, and a loop cut at S3 puts OUT 1.3 V or more off. Power-down: load 1101; any other
code wakes the part.

## Results

From `.ci/run` on a clean clone of commit ca3b07d (2026-12-28, signoff 1.6c, an 8-core AMD EPYC
machine, empty HOME, 60 minutes), which ran pytest (318 tests passed), drew every block and ran
`signoff run` on all nine configurations. The eight drawn blocks' own configurations (the core
and the seven leaves of the signal path) each ended SIGNOFF PASS: DRC clean, LVS match,
extraction, the block's own rows and the project's rule check (LU.b and wide-metal spacing), and
for the gain network the metal in series with each resistor. `signoff/hyddcc.toml` caught its
eight planted faults and ended SIGNOFF OPEN, with every item that failed in `signoff/pending`
(66 of its 69 items passed), and every run took less than half of its time-out.
`doc/datasheet.md` is generated from the same run.

In every row that simulates the amplifier, the core and every drawn leaf are Magic's C-only
extractions (signoff's table labels these runs "schematic" because the test-mode chain and the
controller are); the test-mode chain and the controller are their SPICE netlists with the
estimated wire loads. Figures give typical at vcm 1.3 / 2.0 V, then the range over the four
corners (typical, slow_hot, slow_cold, fast_cold) and both vcm.

| row | limit | typical | over the corners | status |
|---|---|---|---|---|
| gain | 38.5 to 41.5 dB | 39.91 / 40.04 dB | 39.86 (slow_hot) to 40.06 dB | met |
| gain_typical | 38.5 to 41.5 dB | 39.91 / 40.04 dB | typical only | met |
| bandwidth | >= 3 MHz | 10.60 / 10.58 MHz | 8.21 (slow_hot) to 13.13 MHz | met, extracted |
| cmrr_1mhz | >= 70 dB | 110.6 / 102.1 dB | 99.9 (fast_cold, vcm 2.0) to 128.2 dB | met, extracted |
| cmrr_mismatch, 20 seeds | >= 60 dB | lowest 82.0 dB | typical only | met |
| offset, 20 seeds | <= 5 mV | worst 3.76 mV | typical only | met |
| cmrr_1mhz_mismatch (own), 20 seeds | >= 70 dB | lowest 81.2 dB | typical only | met, extracted |
| pm_rofb | >= 50 deg | 94.1 / 94.1 deg | 92.7 to 100.0 deg | met |
| pm_output | >= 50 deg | 68.9 deg | 64.3 (fast_cold) to 73.1 deg | met |
| powerup_oscillation | <= 5 mV pp | 2.7e-5 / 4.8e-5 mV | 1.5e-5 to 2.3e-4 mV | met |
| powerup_settles | <= 5 mV | 0.033 / 0.033 mV | 0.027 to 0.039 mV | met |
| power | <= 10 mW | 6.17 mW | typical only | met |
| cmrr_1mhz_stretch | >= 100 dB | 110.6 / 102.1 dB | typical only | met (stretch), extracted |
| noise (stretch) | <= 25 nV/rtHz | 21.1 nV/rtHz | typical only | met (stretch) |
| testmode_normal | 38.5 to 41.5 dB | 40.02 dB | typical only | met |
| testmode_open | <= 1 mV | 0.031 mV (largest under a 100 mV, 4 MHz VDD ripple) | typical only | met |
| testmode_short | <= 1 % | 3.8e-5 % | typical only | met |
| testmode_testpin | <= 1 mV | 0.69 mV | typical only | met |
| testmode_cmrr_gap, 20 seeds | >= 20 dB | -26.9 to +24.3 dB | typical only | unmet after three attempts (pending) |
| model_cmrr | <= 6 dB | 0.34 / 0.36 dB | 0.22 to 2.29 dB (slow_hot, vcm 1.3) | met |
| model_rofb_crossover (own) | >= 3 MHz | 3.83 / 3.83 MHz | 3.12 to 4.68 MHz | met, the model's own loop from its card |
| logic_bench, logic_reset_unknowns | 0 | 0, 0 | no corners, all 16 codes | met |
| flow_setup_slack | >= 0 ns | 19.22 ns | slow and fast, 5 % derate | met |
| flow_hold_slack | >= 0 ns | 0.208 ns | slow and fast, 5 % derate | met |
| flow_violations | 0 | 0 | routed | met |

The release's own rows (loop screen, power-down, reset):

| row | limit | typical | over the corners | status |
|---|---|---|---|---|
| screen_gain | -6.1 to -0.1 dB | -3.10 / -3.10 dB | -3.14 to -3.05 dB | met |
| screen_out_dc | -500 to 500 mV | 4.0 / 4.0 mV | 3.3 to 4.7 mV | met |
| screen_gain_seeds, 20 seeds | -6.1 to -0.1 dB | -3.20 to -2.93 dB | typical only | met |
| screen_out_dc_seeds, 20 seeds | -500 to 500 mV | -374 to +278 mV | typical only | met |
| pm_rofb_screen | >= 50 deg | 94.1 / 94.1 deg | 92.7 to 100.0 deg | met |
| pd_idd_typical, pd_idd | <= 1 uA, <= 10 uA | 0.011 uA | 0.0027 to 0.031 uA | met |
| pd_iddl | <= 1 uA | 0.108 uA | 0.054 to 0.165 uA | met |
| pd_wake | <= 20 us | 1.38 us | 1.26 to 1.53 us | met |
| por_static_current | <= 0.3 uA | 0.100 uA | 0.049 to 0.151 uA | met |
| ctrl_netlist_current | 0 lines | 0 | no corners | met |
| headroom (own) | >= 20 mV | 266 / 266 mV | 45.4 (slow_hot, the core's XMPB2) to 266 mV | met, extracted |
| reset_ramps_brownout | 0 errors | 0 where the runs end | 3 of 16 runs stop | pending (design review D9) |
| powerup_rstn_high | 0 errors | 0 where the runs end | slow_cold from 1100 stops | pending (design review D9) |
| testmode_switch_errors, _overlap, _woken_gain | 0, 0, 38.5 to 41.5 dB | 0, 0, 40.02 dB | 0, 0, 39.99 to 40.03 dB | met |

The model matches the extracted amplifier's CMRR at 1 MHz within 2.3 dB at every corner and
both vcm, slow_hot at vcm 1.3 included, where the amplifier's two DDCC errors nearly cancel
(128.2 dB against the model's 125.9 dB). Its block simulation drives Y3 through S3 as the ROFB
amplifier does, since the DDCCs' Y3 current across S3 is as large as their errors near 1 MHz
(design notes, entry 105). The model bench makes these figures, and the datasheet has its table. `doc/model_records.md` holds the records that use the
model. The planted faults were each caught by their rows: the Miller capacitor left out
(pm_output), R1r ten times too long (rofb_crossover, and model_rofb_crossover from the model's
own fitted card), the power-on reset left out of the controller's clear (logic_bench), S3 stuck
open (screen_out_dc), the redundant DDCC unbiased and Rin open (screen_gain), t5's shifter load
left on (its idle-current row) and, in the core's configuration, a swapped port label; each
leaf's own configuration has its ratio, unity-gain frequency, current or resistance row, and the
gain network's a planted slip (one R2 unit shorted) that its ratio row caught.

The two reset rows stay pending with design review D9. Their stopped runs are Newton iterates
that leave the rails as the power-on reset trips or releases, which the kit's PSP devices, having
no voltage limiting, cannot recover from, so which runs stop follows the model's compiled
arithmetic (design notes, entry 106). The project's own rows hold at every corner they name,
besides those two:
op_fallbacks 0 everywhere, alpha 0.978 to 0.999, ROFB gain margin 13.5 to 17.0 dB, peaking 1.7
to 2.5 dB, crossover 3.24 to 4.78 MHz, the test-mode chain through all 16 codes at every corner
(0 wrong drives, 0 ns overlap). The gap row is out of reach for this architecture: each DDCC's
shared common-mode error is comparable to its random part, not the 45 times the row needs;
the loop screen measures the loop itself instead. NOTES.md records the attempts, the
convergence work (entries 81 to 84), the drawing of the core and the leaves (entries 85 to 104)
and the run-time budget.
`doc/design_review.rst` lists every finding of the design review with the run that covers it.

The drawn blocks, each to its own scale (`make layout-png`):

| core | ROFB network | gain network | output network |
|---|---|---|---|
| ![core](doc/core_layout.png) | ![ROFB network](doc/rofb_net_layout.png) | ![gain network](doc/gain_net_layout.png) | ![output network](doc/out_net_layout.png) |

| ROFB op-amp | output op-amp | bias cell | transmission gate |
|---|---|---|---|
| ![ROFB op-amp](doc/rofb_amp_layout.png) | ![output op-amp](doc/out_amp_layout.png) | ![bias cell](doc/bias_layout.png) | ![transmission gate](doc/tgate_layout.png) |

## Commands

The two commands do all set-up beyond the tools that the machine provides (ngspice, OpenVAF,
Icarus, Yosys, KLayout with the IHP PCells, OpenROAD with ORFS under FLOW_HOME, the IHP kit
under PDK_ROOT, and `signoff`):

    make main    # the main job: the ac bench at typical (gain and bandwidth at both vcm)
    make test    # the tests: pytest, the layout, then the whole sign-off of both configurations

Both first make `build/venv` with numpy, scipy, matplotlib and pytest from PyPI when it is missing (the
machine's site packages stay visible for KLayout's `pya`) and put its python3 first on PATH for
the benches' post scripts. `make test` then runs pytest on `tests/`, draws every block
(`make layout`), runs the drawn blocks' own configurations (`signoff/hyddcc_core.toml` and the
seven leaves' `signoff/hyddcc_<leaf>.toml`) side by side, then `signoff run
signoff/hyddcc.toml` (one job a core), and prints the runs' last lines, `signoff/pending` and
each bench's slowest run against its time-out (`benches/runtime.py --check`, which fails the
target where a run took more than half of its time-out). CI (`.ci/run`)
installs make and python3-venv where missing and runs `make test`.

Other targets: `make bench B=cmrr C=slow_hot` runs one bench at one corner, `make rtl-sim` the
controller's Icarus bench (all 16 codes, read-back and both resets), `make netlist` runs the
controller through the flow and writes `cells/hyddcc_ctrl.sp` from its final netlist with
`flow/write_spice.py` (CI writes it again and counts the differing lines), `make layout-png` redraws the drawn blocks' plots in `doc/`, and
`make crossings` runs each block's shortest bench at the four crossings of the ranges (fast
process at 3.0 V and 125 C, slow process at 3.6 V and -40 C, and passives against transistors),
which is not part of CI. `make flow` takes the controller through ORFS and prints its slack and
violations, `make model-records` writes `doc/model_records.md` (records too long for CI, from
the model), and `make datasheet RUN=build/signoff/hyddcc NAME=<commit>` writes
`doc/datasheet.md` and its plots from a sign-off run.

## Sign-off

The project needs `signoff` (the sign-off tool on the machine's PATH). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item that failed
stands in `signoff/pending` with its reason. The locked limits are `signoff/hyddcc.limits.toml`
and `signoff/hyddcc_core.limits.toml`, equal copies of the lock. `signoff/hyddcc.toml` adds the
cells, the benches, the project's own rows and eight planted faults: the output amplifier's
Miller capacitor left out (row pm_output), R1r drawn ten times too long (rows rofb_crossover
and, on the model's own loop, model_rofb_crossover), the power-on reset left out of the
controller's clear (row logic_bench), S3 stuck open (screen_out_dc), the redundant DDCC
unbiased and Rin open (screen_gain), and t5's level-shifter load left on (its idle-current
row). The decks of the whole amplifier with its controller select ngspice's KLU solver, with
which its operating point converges at the cold corners; testmode and the rest keep ngspice's
default, Sparse 1.3 (NOTES.md entry 81). The `model` bench simulates the core, the op-amps and the networks as blocks
through signoff's header and netlist, fits the model's parameters, runs the model and the
amplifier on transistors, and prints cmrr_err_db with the model's gain, bandwidth and CMRR beside
the transistors'. The `flow` bench runs the controller through ORFS from scratch (the flow's own
`make lvs` is left out, because as installed it compares nothing on this platform) and prints the
worst setup and hold slack over the slow and fast corners with 5 % derates and the routed
violations.
Each drawn block has a configuration of kind analog that judges it alone: DRC, LVS,
extraction, one row on the block, and the project's own LU.b and wide-metal spacing check.

| configuration | row on the block | planted fault |
|---|---|---|
| `signoff/hyddcc_core.toml` | VMID follows the input common mode within 5 % at 1 MHz | X and Z labels swapped (lvs) |
| `signoff/hyddcc_gain_net.toml` | R2/R1 within 0.3 % of 17, and the metal in series with R2, R1 and R1r under 1 Ohm each | one R2 unit shorted by a strap (the ratio row) |
| `signoff/hyddcc_rofb_net.toml` | Rf/Rin within 0.3 % of 0.6 | |
| `signoff/hyddcc_out_net.toml` | R4/R3 within 0.3 % of 5 | |
| `signoff/hyddcc_rofb_amp.toml` | unity-gain frequency in use at least 30 MHz | |
| `signoff/hyddcc_out_amp.toml` | unity-gain frequency in use at least 50 MHz | |
| `signoff/hyddcc_bias.toml` | every copy within 0.5 % of IREF | |
| `signoff/hyddcc_tgate.toml` | on-resistance at most 500 Ohm over 1.3 to 2.0 V | |

## Repository

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `hyddcc_core.sp` is the drawn core's schematic, `hyddcc_ctrl.sp` is generated from the flow's final netlist by `make netlist`, `hyddcc_wires.sp` holds the estimated wire loads |
| `benches/` | ngspice decks and their Python post scripts (`hyddcc_meas.py` is the shared measurement code), the model bench (`model.py`, `model_fit.py` and its decks), `crossings.toml` for `make crossings`, `runtime.py`, which tabulates a sign-off run's core-minutes against each bench's budget |
| `layout/` | one script a drawn block (`core.py`, `gain_net.py`, `rofb_net.py`, `out_net.py`, `rofb_amp.py`, `out_amp.py`, `bias.py`, `tgate.py`), `png.py` their pictures, `rules.py` the project's LU.b and wide-metal check, `series_metal.py` the metal in series with the gain network's resistors |
| `rtl/`, `tb/` | the controller and its self-checking bench |
| `flow/` | the controller's ORFS configuration, SDC, run script and figures, and the writer of its SPICE netlist |
| `model/` | `hyddcc.va`, the Verilog-A model, and `records.py`, which writes `doc/model_records.md` |
| `signoff/` | configurations, locked limits, the pending list |
| `tests/` | pytest of the measurement, fitting, flow, datasheet and rules code; `cases/` own inputs, `faults/` the planted patches |
| `doc/` | `datasheet.md` and its plots (generated by `datasheet.py`), `model_records.md` (generated by `model/records.py`), `design_review.rst` (the review table), the drawn blocks' plots (`*_layout.png`) |
| `NOTES.md` | each design failure with its cause and fix, and the records of runs made outside CI |
