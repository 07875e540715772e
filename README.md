# hyddcc

hyddcc is a current-mode instrumentation amplifier IP on IHP SG13G2 (sg13_hv devices, rppd and
rhigh resistors, cap_cmim), for data-acquisition and measurement chips: a gain of 40 dB that
holds its common-mode rejection out to 1 MHz, for a small differential signal on a common mode
of 1.3 to 2.0 V, from 3.0 to 3.6 V and -40 to 125 C. It is built on a differential difference
current conveyor (DDCC); a matched redundant DDCC and redundant output feedback (ROFB) cancel
the common-mode error that the two DDCCs share. A 1.2 V test controller (SystemVerilog, mapped
to the kit's sg13g2 standard cells) selects four modes for production screening. This is a
first cut: every block on transistors at the typical corner, every row of the specification on
a bench; the corners, mismatch closure, the drawn core, the Verilog-A model and the datasheet
come in later issues.

## Block diagram

```
 INP -1k-+--[S1p]-- Y1 ┐ main DDCC      X --R1 1k-- VCMREF      Z --R2 17k-- VCMREF
         |          Y2 ┤ Vx=Y1-Y2+Y3    Iz = alpha Ix            |
 INN -1k-+--[S1n]-- Y3 ┘ <-----------------------+               +--> out amp x6 --> OUT
         |                                      | y3 net             (R3 10k, R4 50k)
  rhigh||Cmim  VMID  rhigh||Cmim                +--[S3]-- FB <-- ROFB amp (gain -0.6 about
    222k         |     222k                     |          |      VCMREF, Rcomp-Ccomp 53 pF)
                 +-- Y1, Y2 ┐ redundant DDCC    +--[S4]-- VCMREF (mode 1)
                 y3 -> Y3   ┘ X --R1r 1k-- VCMREF, Z --Rin 60k--> ROFB amp (-)
 S2p/S2n tie Y1, Y2 to VMID (mode 2); S5 and Riso 4k take FB to TP (mode 3).
 Test controller on vddl (4-bit shift register, mode register, RST_N AND power-on reset)
 -> level shifters -> break-before-make switch driver -> S1..S5.
```

## Results

From the sign-off run named below; "schematic": the row was simulated on the schematic. The
core (both DDCCs and the divider) is now drawn, and every row simulates its extraction; the
bandwidth and cmrr_1mhz rows below are from `signoff sim` runs on the extracted core.

Run: `signoff run signoff/hyddcc.toml` on commit 4ded3a1, 2026-12-24 (signoff 1.6c, 8 cores,
6.6 minutes); SIGNOFF FAIL before `signoff/pending` was written, whose rows are exactly the items
that failed there. Figures: typical first, then the range over the corners that converged.

| row | limit | typical (vcm 1.3 / 2.0) | corners measured | status |
|---|---|---|---|---|
| gain | 38.5 to 41.5 dB | 39.94 / 40.08 dB | 39.94 to 40.12 dB; no value at slow_hot 1.3 V, fast_cold | pending (convergence) |
| bandwidth (core extracted) | >= 3 MHz | 11.64 / 11.61 MHz | 8.73 to 14.84 MHz; no value at slow_hot 2.0 V | extracted; pending (convergence) |
| cmrr_1mhz (core extracted) | >= 70 dB | 93.3 / 91.6 dB | 90.2 to 93.8 dB; no value at slow_hot 2.0 V | extracted; pending (convergence) |
| cmrr_mismatch, 20 seeds | >= 60 dB | lowest 76.5 dB | typical only | met (schematic) |
| offset, 20 seeds | <= 5 mV | worst 3.56 mV | typical only | met (schematic) |
| pm_rofb | >= 50 deg | 97.3 / 97.3 deg | 94.3 to 104.2 deg; no value at fast_cold 2.0 V | pending (convergence) |
| pm_output | >= 50 deg | 71.3 deg | 66.5 to 75.6 deg | met (schematic) |
| powerup_oscillation | <= 5 mV pp | 0 / 0 mV | 0 mV; no value at slow_cold 1.3 V | pending (convergence) |
| powerup_settles | <= 5 mV | 0.034 / 0.034 mV | 0.028 to 0.041 mV | pending (convergence) |
| power | <= 10 mW | 5.68 mW | typical only | met (schematic) |
| cmrr_1mhz_stretch | >= 100 dB | 106.3 / 100.4 dB | typical only | met (stretch) |
| noise (stretch) | <= 25 nV/rtHz | 21.3 nV/rtHz | typical only | met (stretch) |
| testmode_normal | 38.5 to 41.5 dB | 40.07 dB | typical only | met (schematic) |
| testmode_open | <= 1 mV | 1.3e-5 mV | typical only | met (schematic) |
| testmode_short | <= 1 % | 1e-9 % | typical only | met (schematic) |
| testmode_testpin | <= 1 mV | 0.69 mV | typical only | met (schematic) |
| testmode_cmrr_gap, 20 seeds | >= 20 dB | -21.9 to +10.4 dB (17 seeds) | typical only | unmet; pending |
| model_cmrr | <= 6 dB | no model yet | | pending |

At typical every operating point converged directly. At slow_hot vcm 2.0 (ac, cmrr) and
slow_cold (cmrr) it converged only through ngspice's transient fallback, which `signoff` notes
(a node may float or be unsettled there): those corner figures stand until the corner work makes
a plain operating point converge (NOTES.md entry 17; read from the run logs of the CI run on
commit a505103, which gave the same verdict).

The project's own rows (design review findings) are in `docs/review.md`; all hold at typical
but alpha (1.003 at vcm 2.0 against the budget's 1.0), which stands in `signoff/pending`.

## Commands

The two commands do all set-up beyond the tools that the machine provides (ngspice, Icarus,
Yosys, KLayout, the IHP kit under PDK_ROOT, and `signoff`):

    make main    # the main job: the ac bench at typical (gain and bandwidth at both vcm)
    make test    # the tests: pytest of the measurement code, then the whole sign-off run

Both first make `build/venv` with numpy, scipy and pytest from PyPI when it is missing, and put
its python3 first on PATH for the benches' post scripts. `make test` then runs pytest on
`tests/`, draws the core (`make layout`), runs `signoff run signoff/hyddcc_core.toml` and
`signoff run signoff/hyddcc.toml`, and prints the runs' last lines and `signoff/pending`. CI
(`.ci/run`) installs make and python3-venv where missing and runs `make test`.

## Sign-off

The project needs `signoff` (the sign-off tool on the machine's PATH). Its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that every item that failed
stands in `signoff/pending` with its reason: this first cut ends OPEN, not PASS. The locked
limits are `signoff/hyddcc.limits.toml`, an equal copy of the lock; `signoff/hyddcc.toml` adds the
cells, benches and the project's own rows.

## Layout of the repository

`cells/` one SPICE subcircuit a block (hyddcc_ctrl.sp is generated by `make netlist`,
hyddcc_wires.sp holds the estimated wire capacitance of the nets between blocks);
`benches/` ngspice decks and their Python post scripts (`hyddcc_meas.py` holds the shared
measurement code); `rtl/`, `tb/` the controller and its bench; `flow/` its Yosys script and
netlist writer; `signoff/` configuration, locked limits, pending list; `tests/` pytest of the
measurement code on analytic cases in `tests/cases/`; `docs/review.md` the project's review
table; `NOTES.md` each design failure with its cause and fix; `layout/` the core's layout script
(`make layout` writes build/layout/hyddcc_core.gds), the picture script that made
`doc/core_layout.png` (`make layout-png`) and the project's own check of LU.b and wide-metal
spacing; `signoff/hyddcc_core.toml` the core's DRC, LVS, extraction and rows.
