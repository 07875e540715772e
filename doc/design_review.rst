Design review
=============

The plan of hyddcc was reviewed before any circuit existed (F1 to F11), again on two later
cases (G1, G2), and once more on the first cut (R1 to R13). The model, the controller's flow
and the datasheet added five cases of their own (M1 to M5). The plan of the next release (the
loop screen, power-down and the whole macro drawn) was reviewed before any circuit changed (B1
to B5), and the release with the drawn core, the model, the flow and the datasheet after it
(D1 to D12). Each finding was a failing case
worked through the plan or the circuit. The table gives that case, its severity, the fix or the
reason for none, and the bench or run that covers it. Figures name the run that made them: "the
sign-off run" is the run named in the README's results table; a bench named with a corner is a
``signoff sim`` run of that bench.

Severity: *high* breaks a row of the specification or hides a broken part, *medium* costs a
margin or a measurement's truth, *low* costs clarity.

.. list-table::
   :header-rows: 1
   :widths: 6 28 7 32 27

   * - finding
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - The test-mode gap needs each DDCC's shared common-mode error about 45 times its random
       part, while cmrr_1mhz caps the shared part.
     - high
     - No fix within this architecture: nothing is added to make common-mode error. Three
       recorded attempts (first cut; pair A's bulk tied to its source in an isolbox; that with
       L 3 um pairs and mirror) reach a worst-of-20 gap of -37.6, -21.9 and +3.8 dB, and the
       variants are not kept (NOTES.md, "The test-mode gap, attempts 2 and 3"). The row stands
       unmet in ``signoff/pending`` with its best figure.
     - ``testmode_ac`` (cmrr_gap_db), ``mismatch`` (e_main, e_red per seed)
   * - F2
     - The offset budget left out the X-to-Z copy error: worst of 20 seeds 5.1 to 6.7 mV.
     - high
     - Named offset terms per DDCC, copies of 294 um\ :sup:`2` at 60 uA, X-loop gain near 400.
     - ``mismatch`` (offset_mv, diz_main_na, diz_red_na), row offset
   * - F3
     - A probe at ``ns`` reads the op-amp's own loop, not the ROFB loop.
     - high
     - Tian probe at the y3 net; the ``ns`` probe kept as pm_local_deg in use: mode 0, with the
       ROFB loop cut for AC alone by a bench inductor and capacitor in the y3 net.
     - ``loop_rofb`` (pm_deg, pm_local_deg), rows pm_rofb, pm_local
   * - F4
     - VMID lags the common mode at 1 MHz at slow_cold, capping the ROFB cancellation.
     - high
     - cap_cmim across each rhigh arm, about ten times VMID's extracted load, PLUS on VMID. The
       model carries VMID's RC, fitted to the core's own transfer from inp and inn.
     - ``cmrr`` (k_mid_1mhz), ``ddcc_core`` on the drawn core (row vmid_transfer), ``model``
       (row model_cmrr)
   * - F5
     - The equations left r_oz out of T, mis-weighted the redundant DDCC's error and left r_x,
       r_oz and the pairs' gm ratio out of the gain.
     - medium
     - X-referred errors, r_oz in T, alpha as Iz R1/Vd with Z at VCMREF, R2 centred on the
       measured loss; pair A's tail 1 % narrower than pair B's, so alpha stays under 1.0 at
       vcm 2.0, where that tail's Vds is highest. The model reads like these equations, with
       each DDCC's error referred to X and fitted against the Z current.
     - ``alpha`` (row alpha), ``loop_rofb`` (t_10khz), rows gain and gain_typical, ``model``
   * - F6
     - VDD up with vddl absent or late, or RST_N never pulsed, leaves a random test mode unseen.
     - high
     - One-hot active-high test lines, single-ended level shifters whose output is low without
       vddl, switch drives made in the VDD domain, a pull-down on RST_N.
     - ``tm_pwr_novddl``, ``tm_pwr_late``, ``tm_pwr_rsthigh``, ``tm_lvlshift``, ``powerup``
       (switch_errors)
   * - F7
     - Mode 1 passes with the loop still closed; testmode_ac bypassed controller and shifters.
     - high
     - Every switch drive read against the mode table in each mode window, overlaps sampled
       after each SLE, testmode_ac sets the mode at the level-shifter inputs.
     - ``testmode`` and ``tm_chain`` (switch_errors, overlap_ns)
   * - F8
     - A 100 pF tester channel on Y3 sits inside the ROFB loop in mode 3.
     - medium
     - TP is taken from FB through S5 and Riso, outside the loop's sensitive node.
     - ``loop_rofb`` at tmode 3 (row pm_rofb_mode3)
   * - F9
     - Bench sources ahead of the supply forward-bias wells through R1, R2, R4 and S4.
     - medium
     - In every transient the sources ramp with VDD.
     - ``powerup``, ``testmode`` and the tm\_ transients (by reading each deck)
   * - F10
     - The noise budget left out R1r, S1 and 1/f noise.
     - low
     - Budget line with every term; the rppd noise checked in .noise.
     - ``noise`` (vn_100khz_nv, rppd_noise_ratio)
   * - F11
     - A transistor-level controller and a 10 kHz gain made the test-mode transient 10 to 25
       minutes long.
     - medium
     - Mode-0 gain at 100 kHz.
     - ``testmode``, about 5 minutes a corner in the sign-off run
   * - G1
     - RST_N tied high at power-up leaves the mode register random.
     - high
     - A power-on reset on vddl ANDed with RST_N, with a defined charge current.
     - ``tm_pwr_rsthigh`` (codes 0 to 3), ``tm_por``
   * - G2
     - A ROFB crossover of 0.3 to 1 MHz leaves \|1 + T\| near 1.4 at 1 MHz.
     - high
     - Ccomp 53 pF for a crossover above 3 MHz.
     - ``loop_rofb`` (row rofb_crossover), ``cmrr``
   * - R1
     - No operating point converged from scratch at any corner; the decks leaned on a nodeset,
       a shunt and the transient fallback.
     - high
     - Break-before-make through a delay line and plain gates, level-shifter load holding n1 in
       both states, power-on reset charging a cap_cmim from a set current; every crutch removed.
     - ``op`` (row op_fallbacks, every corner and vcm), every deck at every corner; the
       whole amplifier's test-mode transient runs through at every corner it names with
       first-order gear
   * - R2
     - The ROFB loop had 7 dB of gain margin and 1/(1+T) peaked 5.3 dB near 20 MHz.
     - medium
     - Gain margin, peaking and the worst phase margin over every crossing as figures with
       rows. The lag near 13 MHz came from the ROFB amplifier's own closed loop, not from the
       flat gain, so the amplifier runs twice as fast (40 uA pair, 240 uA output stage, Rz
       2.2 kOhm) and Ccomp is 48 pF: 13.0 dB and 2.7 dB at slow_hot, the worst corner.
     - ``loop_rofb`` (rows rofb_gain_margin, rofb_peaking, rofb_crossover)
   * - R3
     - No estimated wire loads: 1.3 pF spread over the nets between blocks moves the ROFB
       crossover under 3 MHz at slow_cold.
     - medium
     - One cell of estimated wire capacitance per net between blocks, read by every run; the
       drawn core's nets carry their extracted capacitance instead.
     - every bench (cell hyddcc_wires), ``loop_rofb`` (row rofb_crossover)
   * - R4
     - The power-up bench could not see oscillation: 20 ns steps and no stimulus.
     - high
     - 0.5 ns steps over the judged window, a differential and a common-mode step before it,
       VCMREF and gain read from the run; the Miller capacitor left out as a planted fault.
     - ``powerup`` (rows powerup_oscillation, powerup_settles), fault no_miller_cap
   * - R5
     - A divider arm was 193.7 kOhm at fast_cold.
     - medium
     - Arms of 255 um of rhigh: 329.5 kOhm at fast_cold, and 225 kOhm at the crossing of fast
       process, 3.0 V and 125 C, the lowest point of the ranges.
     - ``ddcc_divider`` (row divider_arm, every corner), ``make crossings``
   * - R6
     - Judges passed empty or short data, ran without SIGNOFF_DIR and printed stale measures.
     - high
     - Post scripts fail on too few samples, data that ends early, a missing SIGNOFF_DIR and an
       analysis that did not finish.
     - ``tests/test_meas.py``, ``tests/test_tm.py``, ``tests/test_op.py``
   * - R7
     - The README's test command failed on a fresh clone.
     - medium
     - ``make test`` builds its own virtual environment.
     - ``.ci/run`` on a clean clone
   * - R8
     - The measurement tests missed swapped real and imaginary parts, dropped guards and a
       first-crossing phase margin.
     - medium
     - Known-answer cases for each, two crossings in both orders, missing and garbled files.
     - ``tests/test_meas.py``
   * - R9
     - The controller bench checked unknowns only at sample instants and never entered mode 0
       from another mode.
     - medium
     - Every change of t1, t2, t3 and SDO after the first reset checked for X and Z; the
       test-mode transient loads modes 1, 2, 3 and then 0.
     - ``rtl`` (rows logic_bench, logic_reset_unknowns), ``testmode``
   * - R10
     - The test-mode gap is out of reach for an honest design of this architecture.
     - high
     - As F1: three recorded attempts, the row unmet with its best figure (+3.8 dB worst of 20).
     - ``testmode_ac``, ``mismatch``, NOTES.md
   * - R11
     - The mismatch bench divided by a stale R2; the power-up bench hard-coded VCMREF and the
       gain.
     - medium
     - Values read from the netlist or the operating point.
     - ``mismatch``, ``powerup``
   * - R12
     - Files cited other documents by number, the block diagram wired INN to Y3, the reference
       paper was not cited, the review table was not at this path.
     - low
     - This table; citations by title and section; the README's diagram corrected.
     - by reading the documents
   * - R13
     - Rows that the specification names were not locked.
     - medium
     - gain_typical, logic_bench, logic_reset_unknowns and the flow's three rows locked, with
       a configuration for the drawn core.
     - the sign-off run; ``flow`` (rows flow_setup_slack, flow_hold_slack, flow_violations)
   * - M1
     - The model's block simulations ran at vcm 1.65 V whatever the corner's vcm, because the
       deck's default came after the header and the last .param wins: the model's CMRR at 1 MHz
       read 9 dB above the transistors' at typical, vcm 1.3 V.
     - high
     - Defaults ahead of the header in every deck that the model bench writes. With every leaf
       drawn, the core's block simulation also drives Y3 through S3 as in the amplifier, and the
       error is 0.22 to 2.29 dB over every corner and vcm (slow_hot, vcm 1.3, the largest).
     - ``model`` (row model_cmrr), NOTES.md
   * - M2
     - signoff's values.csv labels every run "schematic", also those that simulate the extracted
       core, so a datasheet built from that column mislabels every extracted figure.
     - medium
     - The datasheet takes each bench's label from its runs' decks and cells (an instance of
       hyddcc_core, and cells that open with Magic's extraction), and stops when the runs of one
       bench disagree.
     - ``tests/test_datasheet.py``, ``doc/datasheet.md``
   * - M3
     - A failed check in the controller bench ended in $fatal, so under a planted fault
       logic_bench went unmeasured instead of failed, and the fault could not count as caught.
     - medium
     - The bench ends normally after printing failures and unknown_outputs, which the rows judge.
     - ``rtl``, the fault that leaves the power-on reset out of the clear (logic_bench 3)
   * - M4
     - The stock flow's dead-logic pass removed the two reserved mode flops, so the routed
       controller differed from the transistor netlist that the test-mode transient runs.
     - low
     - Kept with dont_touch through the floorplan, released before the clock tree is built.
     - ``flow`` (eight flops, violations 0)
   * - M5
     - The four runs of the controller bench compiled into one shared folder at the same time,
       so a run could load a half-written image: logic_bench read no value under the planted
       logic fault, which then went uncaught.
     - high
     - Each run compiles into its own folder.
     - ``rtl`` with and without the fault that leaves the power-on reset out of the clear
   * - B1
     - Code 1101 at typical: the built level shifter draws 55 uA with its input high, IREF's node
       runs away once the bias cell stops taking it, and OUT draws from VCMREF.
     - high
     - t5 has a level shifter of its own, whose load turns off with its output, so it draws
       leakage alone in both states. In power-down the bias cell's NMOS copies are switched
       off, its PMOS gates pulled to VDD and its four outputs to vss; each op-amp's output PMOS
       gate and each DDCC's X/Z gate (node a, which a transient showed floating low and feeding
       about 1 uA into R1 and R2) are pulled to VDD. IREF keeps its diode. OUT is left to its
       load, and VCMREF's current is stated.
     - ``powerdown`` (rows pd_idd_typical, pd_idd, pd_iddl, pd_wake), ``tm_lvlshift_pd`` (rows
       pd_shifter_*), fault pd_shifter_load_on
   * - B2
     - Codes with bit 3 or bit 2 as new modes broke the built benches' words (1010 powering the
       part down, 0100 never reaching mode 0).
     - high
     - Only 1100 (loop screen) and 1101 (power-down) are new; every other code keeps its mode.
     - ``rtl`` (all 16 codes, rows logic_bench, logic_reset_unknowns), ``tm_chain`` (all 16
       codes, rows chain_switch_errors, chain_overlap), ``testmode`` (its four words)
   * - B3
     - The screen's transfer used the gain to Z (16.7) for the gain from Y3 to OUT (100), and a
       broken loop's tone and DC shift clip.
     - high
     - Rinj 140 kOhm (with S6 and Riso 4 Rf) and a 6 mV tone at 1 kHz: a broken loop's DC shift
       (0.79 V for the worst ROFB offset of 20 seeds) and tone stay inside the swing at
       slow_hot. The screen reads OUT's tone and its DC.
     - ``screen`` (rows screen_gain, screen_out_dc at every corner, screen_gain_seeds,
       screen_out_dc_seeds on 20 seeds), faults s3_stuck_open, rofb_ddcc_unbiased, rin_open
   * - B4
     - The controller netlist that every run simulated was Yosys' mapping, not the flow's final
       netlist with its port, clock and hold buffers.
     - high
     - ``cells/hyddcc_ctrl.sp`` is written from the flow's final netlist by
       ``flow/write_spice.py`` (34 cells).
     - ``flow`` (row ctrl_netlist_current)
   * - B5
     - The whole CI was over its 30-minute aim before more blocks were extracted.
     - medium
     - The 16 codes run in the Icarus bench and the chain transient only; the whole amplifier's
       test-mode transient keeps its four words and adds one power-down and wake-up. A budget in
       core-minutes for each bench, from its device count, is recorded with the CI run's time
       by ``benches/runtime.py``.
     - NOTES.md, "Run-time budget"
   * - D1
     - The drawn core costs up to 11 dB of CMRR at 1 MHz: y1m and y2m differ by 2.4 fF to
       quiet nodes.
     - high
     - Fixed in the core. The core was redrawn so that y1m and y2m have the same neighbours
       and the two DDCCs are exact mirrors: 42.02 and 42.09 fF to nodes that do not follow the
       common mode, 0.07 fF apart. Every switch is drawn symmetric about its signal path; S1p
       and S1n are placed as a mirrored pair only when the macro is drawn. CMRR at 1 MHz
       extracted reads 110.6 and 102.1 dB at typical (vcm 1.3 and 2.0), and cmrr_1mhz_stretch
       is met.
     - ``cmrr`` at every corner and ``ddcc_core``'s capacitance figures in the sign-off run;
       NOTES.md entries 85 to 90 and 103
   * - D2
     - The core's cascode-gate generator and the bias cell's cascode have no headroom at 3.0 V,
       slow_hot, vcm 2.0.
     - high
     - Fixed. The core's MPB devices are 60 um wide and XRC1 285 um long; the bias cell's XMPB
       is 9 um wide. The headroom row reads every saturated device of the core and the bias
       cell, the drawn fingers one by one, from PSP's own Vds - Vdsat: 45.4 mV at slow_hot
       (XMPB2), 91.9 mV at slow_cold and at least 190 mV elsewhere.
     - ``headroom`` (row headroom) in the sign-off run; NOTES.md entries 95 and 96
   * - D3
     - The ROFB loop's gain margin (12.8 dB) and peaking (2.71 dB) at slow_hot leave little room
       for Ccomp's bottom plate, which the schematic lacks.
     - medium
     - Fixed by drawing. On the drawn network, with Ccomp's bottom plate on fb, the gain
       margin at slow_hot is 13.5 dB and the peaking 2.51 dB (2.56 dB in mode 3).
     - ``loop_rofb`` at every corner in the sign-off run (rows rofb_gain_margin, rofb_peaking,
       rofb_crossover, pm_rofb_screen); NOTES.md entry 104
   * - D4
     - The power-on reset was a timer only: a slow vddl ramp released it while vddl was low.
     - high
     - A level sense (the difference of a PMOS and an NMOS threshold, 0.68 to 0.84 V), then a
       2 pF timer charged through rhigh, then inverters; no latch, every node with a DC path,
       0.05 to 0.15 uA static.
     - ``tm_reset`` (row reset_ramps_brownout: ramps of 1 us, 100 us and 1 ms and a brown-out
       dip), ``tm_por`` (rows por_*, por_static_current)
   * - D5
     - Matching in the core stops at the input pairs (no dummies on the X/Z, sink and mirror
       rows; TA, MNB0 and TB in three rows).
     - medium
     - Fixed. Every matched row has dummies; the X/Z row and the sinks are z x z x x z x z with
       the PMOS end dummies 5.12 um inside the well, the mirror and its cascodes are
       interdigitated, TA, MNB0 and TB share one row, and the redundant mid couples 7.58 and
       7.52 fF to ap and bp.
     - ``signoff/hyddcc_core.toml`` (drc, lvs, pex) and ``mismatch`` on the redrawn core in the
       sign-off run; NOTES.md entry 94
   * - D6
     - The model fault's proof was a typed figure; model_cmrr cannot fail under it.
     - medium
     - The model bench prints the model's own ROFB crossover from its card, with a row, and
       R1r's slip is a fault entry on that row.
     - ``model`` (row model_rofb_crossover), fault r1r_tenfold_model
   * - D7
     - The controller netlist was not written again in CI, and the synthesis script named the
       kit's install path.
     - medium
     - The flow bench writes the netlist again and counts the lines that differ from the
       committed file; the flow takes the kit from PDK_ROOT and no Yosys script is left.
     - ``flow`` (row ctrl_netlist_current)
   * - D8
     - testmode_open also passed in mode 0, since FB sits within a millivolt of VCMREF at zero
       input.
     - high
     - A 100 mV, 4 MHz supply ripple over the mode-1 window, and the largest
       \|V(Y3) - VCMREF\| as the figure: 0.030 mV in mode 1, 5.74 mV with the switch driver's
       t1 input tied off in a copy.
     - ``testmode`` (row testmode_open), NOTES.md
   * - D9
     - The test-mode transients stop on clock and reset edges off their corners.
     - high
     - Partly mended. The tester channels (1 kOhm into 1 pF) and a faster reset edge came
       first. KLU as the linear solver of the whole amplifier's decks (an option, and not the
       circuit or source mend the finding asks for) ran powerdown through at fast_cold. What
       is left centres on the controller's wake-up and reset release: the 34 cells
       alone stop at 0 C and below as vddl passes 0.44 to 0.8 V, whatever the solver,
       integration, tolerances or step limit. The cause is found in the simulation, not the
       circuit: at each stop Newton's first iterate takes a node of the power-on reset's output
       chain or of the controller's reset path out of the rails, the next reach 1e10 V and NaN,
       and since the kit's PSP devices have no voltage limiting and are evaluated at the last
       iterate, every retry after the step cut is NaN. Which runs stop follows the model's
       compiled arithmetic (another build of the same Verilog-A stops four other runs of the
       forty), so a kit with other builds can stop other transients of the controller. Schmitt
       triggers in the power-on reset gave more stops, and a 1 ns step limit and first-order
       gear still stop a slow_cold release, so no circuit or source mend is found. In the
       sign-off run the whole amplifier's test-mode transient ran through at every corner,
       while three of the reset bench's sixteen runs and one power-up run from code 1100
       stopped. The rows whose runs
       stop stand in ``signoff/pending``.
     - ``testmode``, ``tm_chain``, ``tm_reset``, ``tm_pwr_rsthigh``; NOTES.md entries 69, 70,
       81, 82, 84, 106 and 107
   * - D10
     - The model is not yet a product view (no pins, card, usage or range warning in the docs).
     - medium
     - Answered by the datasheet work of the drawn macro; not part of this release.
     - to come with the macro's datasheet
   * - D11
     - The datasheet lacks a catalogue page's rows (mean and sigma, PSRR, ranges, step response).
     - medium
     - Mean, sigma, least and greatest of every seeded row are in the datasheet; the other rows
       are answered by the datasheet work of the drawn macro.
     - ``doc/datasheet.md``, ``tests/test_datasheet.py``
   * - D12
     - Every top-level operating point starts gmin stepping; the shifters' n1 and the reset's
       charge node rest on weak paths.
     - low
     - The shifter's stack node is pulled low while n1 is high, t5's shifter holds every node in
       each state, and the new power-on reset has a DC path at every node. The merged release
       then failed every operating point at slow_cold and fast_cold with Sparse 1.3 (NaN at
       every node); its decks select KLU, with which it converges at every corner, still
       through gmin stepping.
     - ``op`` (row op_fallbacks), ``tm_lvlshift``, ``tm_lvlshift_pd``; NOTES.md entry 81
   * - D13
     - On an 8-core 2.0 GHz machine the slow_cold chain run outlasted its 60-minute time-out,
       and then the whole CI its 120 minutes.
     - high
     - One job a core, time-outs tripled; the transients' decks step only as their figures need,
       with the same rows.
     - ``benches/runtime.py --check`` in ``make signoff``; NOTES.md entries 108 and 109
