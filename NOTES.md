# Design notes: failures met, with cause and fix

Each entry: what failed, why, what changed. Figures name the bench and corner that made them.

## DDCC (hyddcc_ddcc, hyddcc_divider, hyddcc_core)

1. **X loop at 46 deg with a bare mirror-loaded pair.** The X node (1 kOhm x about 1 pF) and the
   mirror pole sat near the unity-gain frequency; a capacitor at node a alone gave 54 deg at
   fast_cold, where cold raises gm and fu. Fix: a series R-C at node a (cap_cmim + rppd, zero
   near 100 MHz): 62 to 78 deg at every corner (ddcc_block).
2. **X clipped at VCMREF - 31 mV at slow_hot with a 30 uA X stage.** A class-A X stage sinks no
   more than its quiescent current. Fix: 60 uA, with the X-to-Z copies doubled to 300/294 um^2 so
   that the copy error stays at 0.31 mV sigma; about 60 uA more supply, node a recompensated.
3. **Pair A near the edge of saturation at fast_cold, vcm 2.0 V** (Vds 0.27 V, e -79 dB): the rppd
   bcs corner pulled the cascode-set a' node to 1.33 V. Fix: a' at 1.55 V nominal, wider
   cascodes and PMOS bias sources, so the cascode gate still fits under 3.0 V at slow_cold.
4. **Divider sized for 0.3 pF of load**: VMID's load measured 0.55 pF and |1 - k| came out 7.7 %
   at slow_cold. Fix: 6.9 pF cap_cmim per arm: 3.5 to 4.6 % at every corner (ddcc_core).
5. **Bench trap**: the X loop's DC gain read from Vx/Vy2 = -L/(1 + L) assumes equal gm in the two
   pairs; a 2 % ratio at vcm 1.3 V made it read 52 instead of 300. The DC loop gain is now taken
   from r_x.

## Op-amps and bias (hyddcc_out_amp, hyddcc_rofb_amp, hyddcc_bias, hyddcc_out_net)

6. **Bias, first cut**: a stacked-diode PMOS cascode of W/L = 1 devices (Vsg 1.5 V each) left
   the NMOS mirror's drain at 0.29 V, out of saturation: outputs 6 % low at typical, 40 % at the
   slow corners. Fix: W/L = 4 mirrors and wide cascodes.
7. **Bias, second cut**: the cascode's body effect pulled the NMOS drain to 0.43 V at slow_cold
   (-1 %); a bulk tied to source then gave +0.85 % from channel-length modulation. Fix: a
   low-voltage PMOS cascode with its own bias leg and a cascoded NMOS mirror, so every mirror
   device sees its reference's Vds: below 0.01 % at every corner (amp_bias).
8. **Output amplifier, first cut**: 41 MHz and 65 deg, its nulling resistor (850 Ohm, about
   3/gm2) leaving the zero far above the output pole. Fix: tail 50 uA, Cc 0.55 pF, Rz 7.3 kOhm
   (a left-half-plane zero near the output pole): 70 MHz, 70.6 deg at typical (amp_out).
9. **ROFB amplifier noise** 29 nV/rtHz at 100 kHz, flicker noise of the pair and an L = 0.5 um
   mirror. A larger pair cut it to 19 nV but left 48 deg in use; the final pair 32u/1u, mirror
   10u/1u and Rz 4.2 kOhm give 22.6 nV/rtHz and >= 67 deg in use at every corner (amp_rofb).
10. **Bench**: a transient in a deck holding 1 GH / 1 F loop-break elements stalled; step
    responses moved to their own deck (amp_step).

## Test-mode chain (controller, power-on reset, level shifter, switch driver, switches)

11. **RTL bench**: `before` is a SystemVerilog keyword; renamed. The resets at time zero gave no
    negedge in Icarus: they now start high and fall at 1 ns.
12. **Yosys**: the mapped outputs read as undriven until `read_liberty -lib` gave the cells
    their port directions; the reserved mode bits [3:2] were removed as unloaded until
    `(* keep *)`.
13. **Level shifter**: 3 uA static with in high at a 10 um load; 1 uA at L = 30 um. Its output
    glitched to 0.83 V during the VDD ramp because n1 lagged VDD behind the weak load; a 24 fF
    cap_cmim from n1 to VDD holds it at 25 mV (tm_lvlshift).
14. **Switch driver**: by the strict 10 % rule the pairs overlapped for 0.7 ns: the
    cross-coupling came from an inverter tripping at VDD/2 while the old PMOS gate was still
    below 0.9 VDD. A skewed feedback inverter (trips near 0.8 VDD) gives no overlap and a gap of
    0.25 ns or more (tm_chain).
15. **Power-on reset missing** (the design review, G1): with RST_N high the mode register powers
    up from whatever the flops settle to; tm_pwr_rsthigh with the flops started from codes 1, 2,
    3 and no POR read 2, 2 and 1 wrong drives. Fix: hyddcc_por on vddl, ANDed with RST_N in the
    controller: 0 wrong drives for every code at typical.
16. **Chain transient at slow_cold and fast_cold**: timestep too small at SCLK edges, on the
    power-on reset's quiet nodes. Fix: gear integration, abstol 100 pA and vntol 10 uV in the
    transient decks.

## Whole amplifier and benches

17. **Operating point of the whole amplifier would not converge**: gmin and source stepping
    failed, the pseudo-transient stalled ("trouble with node iref"), and which runs failed
    changed with vcm, seed and solver. The benches first worked round it with a compliance clamp
    on the reference source, a nodeset taken from one typical operating point, a large rshunt
    and the pseudo-transient fallback. None of these remains: the cause lay in the test-mode
    chain (entry 30), every deck now converges from scratch with ngspice's own algorithm, and
    the op bench's op_fallbacks row counts any fallback.
18. **The ns probe read T = -4944 at 100 Hz** (loop_rofb, typical) with the ROFB loop closed:
    the path fb -> y3 -> redundant DDCC -> zr -> Rin -> ns -> Rf -> fb bypasses the amplifier's
    input and is a positive loop of its own once ns is broken, so T at ns has an open-loop
    right-half-plane pole and no margin can be read from it. Fix: pm_local_deg is taken with the
    ROFB loop opened by mode 1 (S3 off, y3 at VCMREF); the ROFB loop's own margin is the y3
    probe's (F3).
19. **Gain 39.78 to 39.92 dB with R2 = 16.7 kOhm** (ac, typical): the network's loss (r_x, R2
    against r_oz and the output stage) was not counted. R2 = 17.0 kOhm: 39.94 to 40.08 dB.
20. **The ROFB crossover for 1 MHz cancellation needs a large Ccomp** (the design review, G2):
    the crossover is alpha/(2 pi R1r Ccomp), set by R1r and Ccomp alone, so 0.3 to 1 MHz would
    need 160 to 530 pF; 53 pF (188 x 188 um of cap_cmim) puts it at 4.0 MHz with 97 deg
    (loop_rofb, typical), |T(1 MHz)| = 2.96, and CMRR at 1 MHz 100 to 106 dB (cmrr, typical).
21. **The test-mode gap is not met** (the design review, F1; the architecture, section 8), attempt 1 of 3: the gap read
    -21.9 to +10.4 dB on the 17 of 20 seeds that converged (testmode_ac, typical, the README's
    sign-off run; -35.1 to +10.4 dB on all 20 in an earlier `signoff sim` with other
    operating-point options). Cause: the DDCC's shared common-mode
    error is about 15 to 28 ppm (-96 to -91 dB) while its random part is about 35 ppm at one
    sigma (ddcc_block, 20 seeds): shared over random is about 0.4, not the 45 the gap needs.
    The shared part comes mostly from pair A's drain voltage moving against the fixed cascode
    node as vcm moves (an ideal tail improved it only 4.4 dB). Not fixed: nothing may be added
    to make common-mode error; the row stands in signoff/pending.
22. **Bench precision**: the mode-2 input difference read exactly 0 when y1m and y2m were written
    separately and subtracted in Python; the differences are now formed in ngspice first.
23. **A bare core beside the amplifier in the ac deck** (for alpha) made the deck's operating
    point fail (typical, vcm 2.0) where the amplifier alone converged with no fallback: alpha moved
    to a bench of its own, `alpha`.
24. **Bench options that help one bench break another**: a 1 TOhm rshunt made the chain
    transient stall at typical (the power-on reset's output) while it cleared the late-vddl and
    RST_N-high transients; the transient decks keep their own options (tm_chain 10 GOhm, the
    others 1 TOhm). A mode-0 nodeset of the switch drives misled the mode-3 loop bench, so the
    analog level's nodeset leaves the test-mode chain out, and testmode_ac takes none.

25. **The test-mode gap, attempts 2 and 3** (the design review, R10). Each attempt is the whole
    amplifier at typical: the mismatch bench and the testmode_ac bench, 20 seeds each, plain
    operating point (`signoff sim ... --corner typical --samples 20` with the variant cell). The
    shared and random parts are the mean and the sample standard deviation, over the 20 seeds, of
    the real part of each DDCC's X-referred error (Vx - Vy3)/Vcm at 10 kHz, read from each seed's
    mm_cm.txt. The first cut, rerun with the latch-free test-mode chain, is the reference.

    | variant | e_main shared / random, ppm (vcm 1.3; 2.0) | e_red shared / random, ppm (1.3; 2.0) | gap, worst of 20 | cmrr_mismatch worst | offset worst |
    |---|---|---|---|---|---|
    | first cut (attempt 1, rerun) | 8.5 / 42.6; 24.6 / 32.8 | 8.9 / 52.3; 27.4 / 35.3 | -37.6 dB (best +10.4) | 76.5 dB | 3.56 mV |
    | attempt 2: pair A's bulk tied to its source in an isolbox (w 80 um, l 16 um), cascode node a' raised (XRC1 294 to 360 um) | 17.8 / 18.0; 35.4 / 17.7 | 13.1 / 17.7; 32.8 / 18.0 | -21.9 dB (best +19.4) | 83.0 dB | 3.60 mV |
    | attempt 3: attempt 2 with pairs A and B and the PMOS mirror at L 3 um (W unchanged) | 23.8 / 11.4; 53.8 / 9.2 | 21.1 / 11.5; 51.9 / 8.2 | +3.8 dB (best +35.0), 16 of 20 under 20 dB | 87.4 dB | 2.59 mV |

    The bulk tie without the raised cascode node left pair A at the edge of triode at vcm 2.0
    (e -71 dB at typical, -46 dB at fast_cold in ddcc_block, cmrr_mismatch 60.6 dB), since pair A
    loses about 0.3 V of Vgs and its source rises by as much. With a' raised, the cascode and
    mirror run out of headroom at slow_hot, 3.0 V, vcm 2.0: cmrr_1mhz falls from 97.4 to 84.1 dB
    there, alpha from 1.00 to 0.95 and the gain by 0.1 to 0.3 dB. Attempt 3's longer devices
    also raise each DDCC's error at 1 MHz to about -70 dB (-60 dB at slow_hot, vcm 2.0), which is
    shared and only partly cancelled by ROFB there: cmrr_1mhz 68.3 dB at slow_hot, vcm 2.0,
    under the 70 dB limit, and the X loop falls to 21.6 MHz and 59 deg (ddcc_block, typical).
    Neither variant is kept: attempt 2 spends 13 dB of the binding 1 MHz margin at slow_hot before
    extraction, and attempt 3 breaks cmrr_1mhz there. The ratio of shared to random error reached
    5.8 at best against the 45 the gap needs, as the design review's analysis predicts. The gap
    row stays unmet with its best figure, attempt 3 of 3; the later release's trimmed match is
    the route.
26. **Estimated wire loads moved the ROFB crossover under 3 MHz** (loop_rofb, slow_cold: 2.95
    MHz against 3.12 without them; typical 3.96 to 3.64 MHz). Of the 5.6 pF in hyddcc_wires the
    loop feels the loads on zr, y3 and fb. Fix:
    Rcomp 600 to 750 Ohm: 3.32 MHz at slow_cold, 99.8 deg.
27. **The ROFB loop misses its gain-margin and peaking rows** (loop_rofb with wire loads: 7.96
    dB and 4.90 dB at slow_hot, 9.23 dB and 4.14 dB at typical, 9.54 dB and 3.96 dB at
    fast_cold; slow_cold holds with 12.7 dB and 2.84 dB). The phase passes -180 deg near 13 MHz
    at slow_hot, where the ROFB amplifier's own loop (crossover 19.7 MHz there) and the
    redundant DDCC add about 60 deg of lag beyond the integrator and the Rcomp zero. Lowering
    the flat gain above the Rcomp-Ccomp zero does not help: Rcomp 300 and 450 Ohm gave 7.81
    and 8.00 dB at slow_hot with the crossover at 2.66 and 2.80 MHz, a capacitor across Rf
    (5 to 15 pF) 4.96 to 7.06 dB, one across Rin 4.55 dB. A ROFB amplifier with Cc 0.6 pF in
    place of 1.1 pF gave 9.32 dB at slow_hot in a scratch copy of that run. Fix: a ROFB
    amplifier twice as fast (40 uA tail, 240 uA output stage, Cc 1.1 pF, Rz 2.2 kOhm) and
    Ccomp 48 pF, which brings the crossover back over 3.3 MHz: gain margin 13.0 dB and peaking
    2.7 dB at slow_hot, 13.0 to 16.6 dB and 1.8 to 2.7 dB over the corners (loop_rofb). With
    that amplifier and Rz at 4.2 kOhm its own loop read 41 deg at slow_cold (pm_local), since
    the Miller path flattens above 1/(2 pi Rz Cc).
28. **0.5 ns steps only in the power-up window** (powerup, typical): ngspice's tmax holds over
    the whole run, so 0.5 ns over 100 us is about 200k steps (a 20 us trial took 4.4 min at
    6.6 ms a step); a PULSE of breakpoints every 0.5 ns gave four to nine steps per corner,
    because ngspice cuts the step to a tenth after each breakpoint, and a PULSE with pw = 0 set
    no breakpoints at all. Fix: two quadrature 100 MHz sines on RC nodes of their own from
    80 us hold the steps under 0.43 ns by truncation-error control (68k points in the window,
    8.8 min a run); a PWL corner at 80 us restarts the step small, since at 100 MHz the 20 ns
    steps before it aliased the sines and the control never engaged. On the extracted core,
    whose every finger is a device of its own, a run takes over 20 minutes (typical, three
    runs side by side), so the bench's limit is 60 minutes.
29. **The planted Miller-capacitor fault gives no figure at two corners** (loop_out, slow_cold
    and fast_cold, with the benches' pseudo-transient operating-point fallback): the
    uncompensated output amplifier oscillates, the fallback's transient stops mid-swing and T
    at 100 Hz reads under 1, so no margin can be taken. At typical and slow_hot the row fails
    as it should (-9.7 and 41.1 deg). The power-up transient of the same copy stalled at iref
    at 8.2 us (typical). Both need the plain operating point of the design review's R1.

## Plain operating point and corners (design review R1)

30. **No operating point converged from scratch, typical included.** With the nodesets, rshunt,
    optran and the reference-source clamp removed, the ac deck failed at typical: dynamic and
    true gmin stepping, source stepping and the transient operating point all failed, with every
    node at nan. Cause: the test-mode chain. With the latch-free switch driver but the level
    shifter's 15 uA load, gmin stepping still failed on the analog level alone; with ideal
    shifter outputs, or ideal switch drives, it completed (typical, vcm 1.3). Fix: switch driver
    pairs made of plain gates and a delay line (son = t and t delayed, soff = not (t or t
    delayed)), a level-shifter load of 55 uA typical (30 to 93 uA over corners, only with in
    high), and a power-on reset charged by a set current with no keeper. op_fallbacks reads 0 at
    every corner and both vcm, and every AC deck converges by plain Newton or a completed gmin
    stepping at every corner (ac, alpha, cmrr, loop_out, loop_rofb, testmode_ac with 20 seeds,
    mismatch with 3 seeds, ddcc_block). The convergence is not robust to small changes of the
    deck: a 0.3/2 um shifter load failed and 0.3/1 um passed at typical (see also the noise
    deck at fast_cold, below).
31. **Power-on reset, first cut without a keeper**: the transient stalled at its first
    inverter's output (tm_chain, typical, timestep too small as the charged node crossed the
    trip point). A 24 fF cap_cmim there fixed it; taken to vss it let por_n rise to 0.3 V during
    the vddl ramp (tm_por, typical), taken to vddl it holds por_n at 17 mV. por_n now stays low
    1.8 us (fast_cold) to 9.7 us (slow_hot) after vddl is within 10 % of its final value. The
    reset times from the moment vddl passes the lv PMOS threshold, so a vddl ramp far slower
    than the benches' 10 us would shorten it; no bench covers slow ramps.
32. **Relaxed tolerances stalled the chain transients**: with abstol 100 pA and vntol 10 uV,
    tm_chain stopped at slow_cold and fast_cold (timestep too small at the power-on reset's nodes
    on SCLK edges), with the reset's current source replaced by an rhigh resistor as well. With
    ngspice's default tolerances both corners run through (3.5 to 4 min). The test-mode decks
    keep only gear integration.
33. **Break-before-make gap 1.15 ns at fast_cold** (tm_chain) with 2 um delay-line devices; 3 um
    gives 3.2 ns (fast_cold) to 7.75 ns (slow_hot), with no overlap at any corner.
34. **The X loop crosses at 20 MHz at slow_hot** (ddcc_block, both vcm), under the bandwidth
    budget's 30 MHz; the bandwidth row still holds there (9.08 MHz). Its phase margin is 62.5 to
    77.4 deg over the corners, against the row's 50 deg.
35. **The noise deck at fast_cold had no plain operating point**: gmin stepping, source
    stepping and the transient operating point failed, and ngspice named iref. The deck's second
    circuit, a lone 1 kOhm rppd driven by IRN for the resistor-noise check, was the trigger: the
    same deck without it converged by gmin stepping, and so did the op deck at that corner.
    Neither a 1 uA bias on IRN nor extra dummy resistors elsewhere showed a device at fault, so
    the amplifier's gmin path is marginal rather than broken. Fix: the resistor check is a bench
    of its own (rppd_noise); noise converges at every corner (17.9 to 26.3 nV/rtHz).
36. **Crossings, run once with `make crossings`'s corners** (benches/crossings.toml adds them to
    the project's configuration): fast process at 3.0 V and 125 C (vddl 1.32 V), slow process at
    3.6 V and -40 C (vddl 1.08 V), ss devices with bcs passives and ff devices with wcs passives,
    both at 3.3 V and 27 C. Run: op, ac, loop_rofb, loop_out, ddcc_block, ddcc_divider,
    ddcc_core, amp_rofb, amp_out, amp_bias, tm_lvlshift, tm_tgate, tm_por and tm_pwr_novddl,
    and tm_chain at the two supply crossings. Every operating point converged with no fallback
    (op_fallbacks 0 at all four, both vcm), and tm_pwr_novddl read 0 wrong drives at all four.
    Gain 39.89 to 40.12 dB, bandwidth 11.1 to 13.6 MHz, ROFB margin 78.3 to 104.6 deg with
    crossover 3.15 to 5.27 MHz, output loop 68.0 to 74.8 deg, X loop 68.5 to 73.0 deg.
    The review's case, fast 3.0 V 125 C at vcm 2.0, now converges: pair A's Vds is 0.29 V there
    (0.50 V at typical) and its gm/gds 59 (105 at typical), and the gain holds at 39.94 dB.
    Two figures miss and one transient stops. A divider arm is 132.3 kOhm at fast 3.0 V 125 C
    and 166.5 kOhm with ss devices and bcs passives (rhigh bcs, and hot at the first), under the
    specification's 200 kOhm. Fixed with arms of 255 um (ddcc_divider: 225 kOhm at fast
    3.0 V 125 C, 283 kOhm with ss devices and bcs passives). por_n rises to
    0.148 V (11 % of vddl) during the vddl ramp at fast 3.0 V 125 C, over the por_low_at_start
    row's 10 %, from the output stage's leakage while vddl is low; the controller's reset gate
    still reads it as low. Listed. tm_chain passes at fast 3.0 V 125 C (0 wrong drives, no
    overlap, a 7.05 ns gap) and stops at slow 3.6 V -40 C with vddl 1.08 V (timestep too small
    at an internal node of a mode flop, a kit standard cell, on an SCLK edge at 26.25 us).
    Listed; not chased further.
37. **The whole amplifier's test-mode transient stops at slow_cold** (testmode, timestep too
    small at the controller output t1 as the power-on reset releases, 15.7 us); typical and
    fast_cold run through with 20 ns steps. A 5 ns step limit passed slow_cold once outside
    signoff and then stopped at slow_cold (42.0 us, a level shifter's n1) and typical (52.4 us,
    t1) under signoff; 2 ns passed slow_cold outside signoff and stopped at typical (42.4 us,
    the power-on reset's n1). The failure moves with the step limit and the header, at nodes
    that are quiet during a control edge, as in the chain transients before their tolerances
    were restored. Open, in the pending list; the deck keeps 20 ns.

38. **A four-inverter power-on reset buffer** (in place of the two-inverter one) let the whole
    amplifier's test-mode transient run through at slow_cold, typical and fast_cold (0 wrong
    drives, 0 ns overlap), but tm_chain then stopped at slow_cold (timestep too small at the
    buffer's inner node n3, 29.5 us, on an SCLK edge). Not kept: the stop moves between decks
    with small nodes in the reset path, as it moved with the step limit. The test-mode
    transient at slow_cold stays open.

## Drawn core (layout/core.py, hyddcc_core extracted)

39. **VMID's load grew by half when extracted**: |1 - k| at 1 MHz read 5.4 % at typical
    (ddcc_core, extracted core) against 4.0 % on the schematic. Cause: the divider's cap_cmim
    had its bottom plate (Metal5, 68 um square) on VMID, and the plate's capacitance to the
    substrate, about 35 fF each, is not in the schematic's model; Magic also gives every gate
    about 0.14 fF/um2 of area capacitance, 75 fF on the redundant pair A. Fix: PLUS (the
    TopMetal1 plate) on VMID, so that the bottom plate loads the driven input, and 72 um plates
    (7.8 pF, 11 times the extracted load of about 0.7 pF): 4.0 to 4.9 % at every corner
    (ddcc_core in signoff/hyddcc_core.toml).
40. **Common-mode error at 1 MHz 18 dB worse when extracted**: the main DDCC's X-referred error
    read -78 dB at typical (ddcc_core) against -97 dB on the schematic. Cause: the Metal4 tracks
    of a row were stacked in the order the nets first appeared, so ap ran beside ta and y1 while
    bp ran beside y2 only. About 20 fF of coupling from the tail and the inputs, which both move
    with the common mode, reached ap and not bp, and the pair turned it into a differential
    current. Fix: the pair rows' tracks are ordered y1, ap, ta, bp, y2 (the cascode row's and the
    channel's columns alike), so ap and bp have the same neighbours: -96.5 dB extracted.
41. **Metal3 notch at short jogs** (M3.b in the kit's DRC): a terminal whose track lay within
    0.4 um of it gave two via pads 0.03 um apart. Such jogs are now drawn as wide as their pads.

## Loops in use and the test-mode transient

42. **The ROFB amplifier's own loop was read with the ROFB loop opened by mode 1**, not in use.
    Cut at ns alone with the y3 net closed, the loop reads T = -1e4 at 100 Hz (typical): the ROFB
    amplifier's output resistance and the redundant Z current, fed back through y3, Rin and Rf
    to fb, form a positive loop of their own once ns is broken (entry 18), so no margin can be
    read there. Fix: the ns probe runs in mode 0 with the ROFB loop cut for AC alone by a bench
    inductor (1 MH) and capacitor (1 F) in the y3 net, which change no operating point; the y3
    runs see 1 fH and 1 aF. pm_local reads 90.4 deg (typical), 91.8 (slow_hot), 97.5
    (slow_cold) and 86.6 (fast_cold), crossover 44 to 59 MHz (loop_rofb, one corner a run).
    The core's y3 pin sits on the capacitor's side, so its input capacitance is off fb's load
    in these runs.
43. **The whole amplifier's test-mode transient at slow_cold: a runt SCLK pulse in the bench.**
    First read as the integration method. On the core as drawn first, the same deck at typical,
    slow_cold and fast_cold (one ngspice run each, outside signoff): second-order gear with
    reltol 1e-3 stopped at typical (13.6 us, iref) and slow_cold (30.35 us, a level shifter's
    n1); trapezoidal with reltol 1e-4 stopped at fast_cold (30.35 us, s3); first-order gear ran
    all three through (gain 40.03 to 40.08 dB, 0 wrong drives, 0 ns overlap) and was kept. CI on
    the core with wider fingers (entry 44) then stopped it at slow_cold at 29.999 us, inside the
    10 ns in which the SCLK gate opened: the gate rose while the 10 MHz clock was high, so each
    word began with a runt pulse, rising over 10 ns and cut by the clock's fall, that the
    controller's flops took as a slow clock edge. Fix: the gate opens and closes while the clock
    is low. With it, second-order gear runs typical, slow_cold and fast_cold through under
    signoff (gain 39.98 to 40.02 dB, 0 wrong drives, 0 ns overlap, about 4 minutes a run), while
    first-order gear still stopped at typical (30.25 us, tp, an SCLK edge), so the deck is back
    on second-order gear. The deck is not robust beyond its corners: at slow_hot, which no row
    names, it stops at 42.35 us (a level shifter's n1, on an SCLK edge). The stops fall on clock
    edges at whichever node is quiet then and move with the method, tolerance, step limit and
    netlist (entries 37 and 38); their cause is not found.
44. **Every transient on the extracted core cost twice the schematic's**: the power-up deck to
    82 us (14.1k steps) took 172 s with the extracted core and 88 s with the schematic core, for
    the same steps (typical, one ngspice run each). Magic extracts each finger as a device of its
    own, so the core's 52 schematic devices became 528 of the amplifier's 920, and the matrix
    load (the models) was 80 % of the time. Fix: wider fingers where a row has a tie row above
    it: the pairs 6 x 30 um (were 18 x 10), the tails 14 x 30 (30 x 14), the cascodes and the
    mirror 8 x 15 (12 x 10), the X and Z devices 16 x 12.5 (20 x 10); 312 extracted devices.
    Sinks and their cascodes at 2 x 21 um first put a sink's corner 21.9 um from the nearest
    substrate tie (LU.b); at 4 x 10.5 it is 19.2 um. DRC, LVS and pex pass; vmid_transfer 4.8 %
    (was 4.99), gain 39.87 to 40.08 dB, cmrr_1mhz 91.2 to 95.9 dB, cmrr_mismatch lowest 80.9 dB
    and offset worst 2.95 mV on the 20 seeds (other draws, since the extracted devices changed).
45. **alpha over 1.0 at vcm 2.0** (1.0015 to 1.0053 at every corner with the wider fingers, and
    1.0052 at slow_cold before): pair A's tail sits at a Vds 0.7 V higher there than pair B's,
    and with L = 4 um its current, and the pair's gm in weak and moderate inversion with it,
    rises about 2 % over tail B's. Fix: tail A drawn 1 % narrower (415.8 um): alpha 0.978 to
    0.999 over the corners and both vcm (alpha, one corner a run); the gain moves by -0.09 dB.
46. **tm_chain at slow process, 3.6 V, -40 C** (the crossing of entry 36) stops again with
    second-order gear on the core with wider fingers (26.25 us, a mode flop's inner node, on an
    SCLK edge); the same deck with first-order gear runs through: 0 wrong drives, 0 ns overlap,
    a 3.45 ns break-before-make gap, 308 s (one ngspice run outside signoff).

## Controller flow (ORFS, ihp-sg13g2)

47. **The reserved mode flops left the layout.** The first run of flow/run_flow.sh placed six
    flops, not eight: OpenROAD's dead-logic pass in the floorplan step removed mode_q[3:2], which
    load nothing, although Yosys keeps them for the RTL's keep attribute. Fix: a floorplan hook
    (flow/keep_reserved.tcl) marks both dont_touch ahead of that pass.
48. **The clock tree stopped on the kept flops** (ODB-0370, an attempt to disconnect the CLK pin
    of a dont_touch instance), because the tree builder rewires every sink's clock pin. Fix:
    flow/release_reserved.tcl clears dont_touch at the end of the floorplan step. The flow then
    routes eight flops with no violation: setup slack 19.21 ns, hold slack 0.21 ns (flow).
49. **A failed controller check left logic_bench unmeasured instead of failed.** With the planted
    fault (the power-on reset left out of the clear) the bench printed failures = 3 and then
    stopped on $fatal; signoff read the non-zero exit and the FATAL line as a run that could not
    run, and a fault counts as caught only when its row goes from pass to fail. Fix: the bench
    ends normally after printing its two counts. logic_bench then reads 3 (missed) with the fault
    and 0 without (rtl, signoff sim at every corner).
50. **The flow's own KLayout DRC (make drc) flags 15 items on the routed controller**, all
    whole-die density rules (Metal1 to Metal5, TopMetal1 and TopMetal2, gate poly, active and the
    fill rules) over the 120 x 120 um die, none of width, spacing or enclosure. The flow's density
    fill (USE_FILL = 1, tried outside the committed configuration) left the same 15. These rules
    are judged on the whole chip after its fill, so flow.violations counts route DRC, antenna and
    unrouted nets only.

## Verilog-A model (model/hyddcc.va, the model bench)

51. **The model's CMRR at 1 MHz read 7 to 9 dB above the transistors' at typical, vcm 1.3 V.**
    The block deck set its default `.param vcm=1.65` after including the corner's header, and the
    last .param wins, so every block simulation ran at vcm 1.65 V while the amplifier ran at 1.3 V.
    The DDCC's common-mode error near 1 MHz moves with vcm (its notch sits there), which showed as
    a quadrature difference of about 7.5e-6 between the block's X-referred error and the
    amplifier's. Fix: the defaults come first in every deck that the bench writes. The error then
    fell to 0.4 dB or less at every corner and vcm (model bench).
52. **A second-order fit could not follow the DDCC's common-mode error.** e(s) is flat near
    1.5e-5 to 100 kHz, leads towards 300 kHz, turns through a shallow notch near 1 MHz and then
    rises at about 40 dB a decade; (b0 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2) missed it by a factor
    of 6 at 1 MHz. Fix: third order over third order (relative error 0.35 % on the main DDCC at
    typical), with any root that lands in the right half plane mirrored into the left one and the
    numerator fitted again (the redundant DDCC at typical, vcm 1.3 V, needed it: 3.7 % worst).
53. **VMID's zero and pole stayed at the fit's first guess**: the nonlinear fit of
    (1 + s tz)/(1 + s tp) stopped at once, since |1 - k| is only 5 % at 1 MHz, and left k = 1. The
    transfer is linear in tz and tp once multiplied out, so it is now solved by least squares
    (tests/test_model_fit.py has the known answer).

## Sign-off runs

54. **The logic fault went uncaught in one sign-off run** (ea087f3): logic_bench read no value,
    since `make rtl-sim` stopped with "Program not runnable, 192 errors". signoff runs the rtl
    command once for each of the four corners at the same time, and every run compiled into
    build/rtl, so one run's vvp read the image that another was still writing. The run on
    cb3737d had passed by the order in which they happened to finish. Fix: each run compiles into
    its own folder (BUILD set to the run's folder); the fault then reads failures = 3 at every
    corner and the product 0 (signoff sim rtl on a patched copy and on the project).

## Loop screen (S6, Rinj, the screen bench)

55. **The model bench's three wire-load instances carried 43 nodes for a cell of 41 ports** at
    e683a99: the line that added s6, s6b, pd, pdb, t4h and t5h gave them eight more zeros for six
    ports, and ngspice stops on "Too many parameters for subcircuit type hyddcc_wires". Shown by
    benches/model_blocks.sp alone on the slow_hot header; the model bench itself was not run. Fix:
    each instance now has 42 nodes, matching the cell with its new inj port, and the block deck
    runs through to its swing sweep.
56. **The screen bench's noise spectrum was not found** ("no such plot named noise1", screen,
    typical): ngspice numbers its plots over the whole run, so the spectrum of the only noise
    analysis was noise3. Fix: `setplot previous` after the noise command, whose current plot is
    the integral made after the spectrum.
57. **OUT's DC in the screen bench read in steps of 10 uV** (4.08 mV, screen, typical): echo
    prints six digits of the absolute node voltage. Fix: the deck takes OUT - VCMREF and ns -
    VCMREF in mV before it echoes them.
58. **A 15 mV tone did not fit a broken loop's swing.** Rinj was first sized for a ROFB offset of
    3 to 4 mV; the 20 seeds at typical gave up to 6.3 mV at ns, which a loop without gain turns
    into 100 (1 + Rf/144k) 6.3 mV = 0.79 V at OUT, against 1.02 V above VCMREF to slow_hot's 1 %
    compression point (whole amplifier, DC sweep of the input difference, vcm 1.65 V). Fix: the
    tester's tone is 6 mV (0.15 V at OUT when broken, 4.2 mV when intact); Rinj stays 140 kOhm.
59. **Two planted loop faults converge only through fallbacks.** With S3 stuck open the y3 net
    floats on junction leakage, and with the redundant DDCC unbiased every branch in it is off:
    both gmin steppings fail at typical, and source stepping too at slow_cold and fast_cold, which
    end in a transient operating point (screen, on patched copies, all four corners). Tying the
    core's ibr pin to vss, where its bias diode sits with no current, did not change this. The
    faults are still caught by their figures (S3 open: OUT 1.3 to 1.6 V off VCMREF and the tone
    below -230 dB; unbiased: 28.0 dB, the hand value 100 Rf/144k), and the bench prints the count
    as op_fallbacks. These runs take 40 to 70 s against 20 s intact. Rin open converges plainly.
60. **A corner sweep of the screen bench also ran the 20-seed rows at every corner** (screen,
    `--corner typical,slow_hot,slow_cold,fast_cold`): --corner replaces each row's corners, those
    of the samples rows too, so 160 runs were started in place of 48. The run was stopped during
    slow_cold's seeds; the seeds that finished are quoted in the screen rows. Fix: a corner sweep
    of a bench with samples rows passes --samples 0, which leaves those rows out.

## Controller netlist from the flow, power-on reset and the 16-code chain

61. **The controller bench failed on the new codes** (rtl, as expected once t4 and t5 were in
    the RTL): it still read three lines and took 1100 and 1101 for modes 0 and 1. Fix: the bench
    checks t1..t5 for all 16 codes, each code entered from 1100 and 1101, the SDO read-back of
    every load, and both resets from both new codes (failures 0, unknown_outputs 0). The planted
    fault tests/faults/no_por_clear.patch no longer applied, since its context held the keep
    attribute that the RTL had dropped; its hunk was taken again from the new RTL, and the
    fault reads failures = 7.
62. **The reserved flops no longer need the dont_touch hooks.** With mode_q[3:2] decoded into
    t4 and t5, the flow's dead-logic pass keeps all eight flops, so flow/keep_reserved.tcl and
    flow/release_reserved.tcl (entries 47 and 48) are gone. The routed controller holds 34 cells
    (8 dfrbpq_1, 8 gates, 3 input and 6 output buffers, 6 clock buffers, 3 hold delays):
    setup slack 19.22 ns, hold slack 0.208 ns, no violation (flow).
63. **Yosys' numbered nets came out as SPICE ground.** The first netlist written from the flow's
    6_final.v named the nets `_0_` and `_1_` as "0" and "1", and "0" is ground in SPICE. Fix:
    a name that starts with a digit gets an n (n0, n1), and a test holds the known answer.
    The flow ran three times from scratch (twice by hand, once under signoff) and gave the same
    6_final.v each time; netlist_differences 0.
64. **Power-on reset, first cut of the level sense**: a PMOS at Vsg = vddl/2 against a long NMOS
    tripped at 0.47 V (ff, 125 C) to 1.17 V (ss, -40 C) in a DC sweep of vddl, over slow_cold's
    1.08 V, and its load drew 0.5 uA. The sense now sets a PMOS at Vsg = 0.5 vddl against an NMOS
    at Vgs = 0.27 vddl, so the trip follows the difference of their thresholds: 0.68 to 0.84 V
    over tt 27 C and ss, ff at -40 and 125 C, with 0.05 to 0.22 uA from vddl at 1.2 and 1.32 V.
65. **Power-on reset timer too short, then too long**: 0.6 pF charged by a 0.15/20 um PMOS
    released por_n during the 10 us ramp (tm_por, fast_cold: por_hold -2.36 us, por_low_at_start
    0.80). 2 pF and a 0.15/50 um PMOS held 3.9 us (fast_cold) to 20.1 us (slow_hot), so at
    slow_hot the whole amplifier's first word (SLE at 20.42 us) was loaded into a controller
    still in reset (testmode, slow_hot: S3 and S4 wrong in the mode-1 window, 2 wrong drives).
    Fix: the 2 pF charge through 4.5 MOhm of rhigh, whose negative temperature coefficient
    offsets the slower hot devices: hold 2.9 us (fast_cold) to 9.1 us (slow_cold), static
    current 0.049 to 0.151 uA (tm_por, four corners).
66. **No sweep parameter reaches a post script**: signoff sets SIGNOFF_<NAME> for the corner's
    parameters only, so the reset bench's case was unknown to tm_post.py. The deck writes the
    case into its line data, and the judge fails unless that column holds one known case.
67. **The level shifter's stack node m1 floated with in low and vddl absent**, both stack
    devices off. A 0.15/20 um hv NMOS from m1 to vss with its gate on n1 holds it whenever n1 is
    high and is off while the stack pulls n1 low, so no state with vddl present draws more; with
    in high and vddl absent it carries 1.7 uA through the load (a DC operating point at typical;
    the other three input states draw as before, to the picoampere). In tm_lvlshift the shifter
    draws 54.8 uA with in high at typical, as before, and out stays under 40 mV with vddl absent
    at every corner.
68. **The reset transient stopped as the power-on reset released** (tm_reset, slow_hot, 1 us
    ramp: timestep too small at 18.66 us, with 50 ns steps up to por_n's first move). por_n rose
    over 47 ns into the controller's input buffer. The same deck ran through with trapezoidal
    integration, with a 5 ns step limit, with an ideal 1 ns por_n edge in place of the reset, and
    with the controller taken out; a 20 fF load on por_n did not help. Fix: three more inverters
    after the first output stage, so por_n rises in 0.5 ns; the deck then runs through (about
    7 s to the stop, one ngspice run outside signoff). tm_por with it: por_low_at_start 2.7 to
    6.5 %, por_hold 2.88 to 9.09 us, static current 0.049 to 0.151 uA.
69. **The test-mode stops on clock and reset edges (design review D9) are not mended.** What was
    found: the controller alone (its 34 cells, sources through 1 kOhm into 1 pF, no analog block)
    stops at slow_cold on an SCLK edge (49.05 us, one ngspice run of 10 minutes), so neither the
    analog blocks nor the ideal B-source SCLK are the cause; SCLK and SLE as smooth tanh edges,
    which set no breakpoints, stopped tm_chain at slow_cold earlier (30.10 us) than 1 ns edges
    through the 1 kOhm and 1 pF channel (40.30 us). Every stop falls where a transition starts
    inside a long step under second-order gear, and the node named is the first free node that
    fails Newton's test (rst_n, sdi, inp), not a node that switches. Trapezoidal integration and
    a 5 ns step limit ran the stopped reset case of entry 68 through, and the 5 ns limit also ran
    tm_reset's 1 ms ramp through at typical (17 minutes, against a stop at 689 us with 50 ns), so
    the weakness lies in second-order gear on the kit's PSP devices, and no source or circuit
    change removes it for good: each change moves the stops (entries 37, 38, 43, 46). With the
    channels, tm_chain runs through at typical, slow_hot and fast_cold and stops at slow_cold;
    testmode runs through at all four corners (slow_cold with the reset of entry 68). Open.
70. **tm_reset stops in 8 of its 16 runs** (four corners, four cases, 50 ns step limit, the reset
    of entry 68): the 1 ms ramp at typical, slow_hot, slow_cold and fast_cold (at 0.61 to 0.76 ms,
    as the reset releases with vddl near 0.8 V), the 1 us ramp at slow_cold (10.35 us), the
    100 us ramp at fast_cold (74.8 us) and the brown-out at slow_cold (86.5 us, vddl coming
    back) and fast_cold (92.1 us), all timestep too small as in entry 69. No run that reached
    its end read a wrong drive or a high test line (reset_errors 0 in the other 8), and at the
    crossing of fast process, 3.0 V and 125 C (vddl 1.32 V) all four cases ran through with
    reset_errors 0, the dip to 0.5 V included. Without the reset (por_n tied to vddl) the 1 us
    case ends with t5 high, so the mode flops' start from 1101 is real. tm_pwr_rsthigh stops the
    same way at slow_cold from code 1100 (18.09 us, as the reset releases), while 1101 there and
    both codes at typical and fast_cold read 0 wrong drives. Open, with entry 69.

## Power-down (t5's level shifter, power-down devices, the powerdown bench)

71. **make main stopped before the first bench**: the kit's PCell library writes its preprocessed
    via_stack module to the temporary folder under a fixed name (via_stack_code_pre.py) and
    deletes it after loading, and a KLayout run of another worktree removed the file while this
    one was reading it (FileNotFoundError in sg13g2_pycell_lib). Fix: `make layout` and
    `make layout-png` run KLayout with a TMPDIR inside the checkout's build folder.
72. **The powerdown transient stopped at 20.35 us** (timestep too small, node sdo) on the first
    SCLK edge that changed SDO, with a 1 pF load on SDO, at typical, vcm 1.3. The cause was not
    pinned down; the same deck ran through with 10 fF or with SDO unloaded, as the testmode
    bench leaves it. Fix: SDO unloaded.
73. **Power-down missed its 1 uA at typical** (pd_idd_ua 1.14, powerdown, typical, vcm 1.3) with
    the bias outputs pulled to vss alone. The DDCCs' X and Z PMOS kept conducting: with ib off,
    node a (the X and Z gates and C_A, some picofarads) is charged only by the PMOS mirror's subthreshold
    current, which falls as the diode node b rises, so a stays low for far longer than the run.
    The core drew 1.06 uA at 60 us after the SLE and 0.76 uA at 170 us, through R1 and R2 into
    VCMREF (a transient with a meter on the core's supply). An operating point of one DDCC with
    ib at 0 puts a within 0.1 V of VDD and draws picoamperes, so only a transient shows it. Fix:
    a 4/1 um PMOS in each DDCC pulls a to VDD with pdb low (pdb drawn as a core port). VDD then
    reads 8.7 nA, of which the core 1.1 nA and t5's shifter 7.0 nA (same run).
74. **pd_idd_ua read as not measured** by signoff ("seems not to be printed in uA") at 0.0087
    against 10. Fix: the powerdown bench lists pd_idd_ua and pd_iddl_ua in as_printed.
75. **An operating point of a leakage-only node does not converge at slow_cold**: a PMOS diode
    chain ending in a PMOS held off by vddl failed gmin and source stepping at -40 C (a scratch
    deck while sizing t5's shifter). Nodes held by leakage alone have no reliable operating
    point in power-down, which is why every power-down figure comes from a transient started
    at zero supplies.
76. **The powerdown transient stopped at slow_cold, vcm 1.3** at 15.72 us (timestep too small,
    node iref), as the power-on reset released, well before the first word. Steps of 10 ns at
    most did not help, nor did the ordinary shifter in place of t5's (node sclk then); the
    design before the power-down devices ran through the same stimulus, and so did the copy
    without the bias cell's gate switch, so the stop follows small changes in the step sequence
    rather than a fault of one device. The testmode bench, which passes the same release, still
    holds at slow_cold with the power-down devices (switch_errors 0, overlap_ns 0). Fix, as for
    tm_chain (entry 46): first-order gear in the powerdown deck, which runs through at every
    corner.
77. **The whole amplifier's operating point failed at fast_cold, vcm 2.0** (op, fallbacks: gmin
    and source stepping and the transient operating point all failed) once t5's shifter was in
    the amplifier; the ordinary shifter in its place converged. With out low, the starter's
    inner nodes d1 and st sit at VDD through diodes that carry no current, so only leakage
    defined them. Fix: two small PMOS gated by out hold d1 and st at VDD whenever out is low;
    with out high they are off and the starter works as before.

## Model fault, the mode-1 figure and the release's rows

78. **The model's planted fault was proved by a typed figure** (design review D6): R1r drawn ten
    times too long was judged on rofb_crossover, a transistor row, and model_cmrr cannot fail
    under it, since the model and the transistors move together. Fix: the model bench works
    out the model's own ROFB loop gain from its fitted card, cut at Y3 as loop_rofb cuts the
    transistors' loop, and prints model_rofb_crossover_mhz beside the transistors' figures; a
    row holds it to 3 MHz, and a second fault entry with the same patch is caught there. The
    model reads 3.95 MHz at typical, vcm 1.3, and 0.32 MHz with the patch applied (model bench,
    `signoff sim` on a patched copy).
79. **testmode_open also passed in mode 0** (design review D8): FB, which drives y3 in mode 0,
    sits within a millivolt of VCMREF at zero input, so |V(y3) - VCMREF| read under 1 mV in
    either mode. An AC run of hyddcc_amp with the mode set at the shifter inputs (typical,
    vcm 1.3) showed that y3 takes a supply ripple at 4 MHz at -25.5 dB in mode 0 and at
    -71 dB in mode 1, where S4 holds it at VCMREF. Fix: VDD carries a 100 mV, 4 MHz ripple over
    the mode-1 window, and the figure is the largest |V(y3) - VCMREF| there (a mean of the
    signed difference would average the ripple away). testmode at typical reads 0.030 mV; with
    the switch driver's t1 input tied to vss in a copy, so that S3 and S4 stay as in mode 0
    while the register holds mode 1, it reads 5.74 mV and fails (switch_errors 2), one
    `signoff sim` at typical.
80. **The model bench ran at vcm 1.65 V when SIGNOFF_VCM was missing**, since it took that as
    its default. It now stops with an error, because the card must be fitted at the run's own
    common mode (entry 51).

## The release's convergence

81. **The whole amplifier's operating point failed at slow_cold and fast_cold** once the loop
    screen, power-down and the flow's controller were merged (op, ac, cmrr: dynamic and true
    gmin stepping, source stepping and the transient operating point all failed, every node
    NaN at the end, "trouble with node iref"). Each branch alone had converged at fast_cold.
    Bisection on the op deck at slow_cold, vcm 1.3 (one ngspice run each, outside signoff):
    the amplifier with the controller's outputs replaced by 0 V converged in 4.5 s, and so did
    the controller present with its outputs left open; with t1 alone connected it converged,
    with t2, t3 or t4 alone it failed. At fast_cold the power-on reset present but
    disconnected failed while the reset removed converged; the gmin stepping failed even with
    its target raised to 1e-4 S. Each DC sweep of one test line from 0 to vddl, with the others
    at 0, ran through at every point. So no block or value is at fault: the outcome flips with
    any change to the matrix, as in entries 37, 38, 43 and 46. The same unchanged decks with
    ngspice's KLU solver in place of Sparse 1.3 converged in dynamic gmin stepping at
    slow_cold and fast_cold, both vcm, the original merge and the two failing variants (8 to
    10 s each). Which step of Sparse 1.3's factorisation loses this matrix was not traced; its
    runs ended with every node NaN. Fix: the decks of the whole amplifier with its controller
    (op, ac, cmrr, mismatch, the model bench's transistor deck, powerup, powerdown) select KLU.
    With it, op reads 0 fallbacks at slow_cold and fast_cold, both vcm (`signoff sim` op at
    each corner), and powerdown at fast_cold, which had stopped at 80.05 us, runs through
    (pd_idd 0.018 uA, pd_iddl 0.165 uA, wake-up 1.24 us). KLU as every bench's solver was
    tried first, in one sign-off run, and undone: the model bench's block deck then failed
    gmin stepping at typical, the test-mode transient had not finished after 30 minutes at
    typical, and tm_pwr_rsthigh stopped in five of its 24 runs (two at typical) against one
    with Sparse 1.3. The other decks keep ngspice's default, Sparse 1.3; noise must, since
    ngspice does not run .noise with KLU, and its row is at typical, where Sparse converges.
82. **The controller's wake-up on a cold vddl ramp stops the transient.** With KLU (entry 81),
    tm_reset still stopped at slow_cold in the 1 us ramp (10.40 us) and the brown-out (98 us),
    and tm_pwr_rsthigh at slow_cold from codes 0000 and 1100 (18.08 us, as the reset releases);
    with Sparse 1.3, in the runs of entry 70.
    The controller alone (its 34 cells, inputs tied low through 1 kOhm and 1 pF, rst_n and
    por_n at vddl, no analog block and no initial condition) stops the same way while vddl
    rises through 0.44 to 0.8 V in 1 us: at 0 C and below for ss, tt and ff models, not at
    27 C or 125 C, with KLU or Sparse 1.3, gear or trapezoidal integration, reltol 1e-3 or
    1e-4, gmin from 1e-10 to 1e-15, and with a 5 ns step limit. Between the last two accepted
    points (23 ns apart) the clock and reset buffers, still in subthreshold, move by 0.2 V.
    Single cells and a lone flop run through. The charges on these nets (fF at a few hundred
    mV) lie far under ngspice's charge tolerance of 10 fC, so the step control likely misses
    the edges (not proven): chgtol 1e-16 ran three of the four stopped slow_cold runs through
    and the fourth to 22.2 us, and 2 fF of wiring on every net of the controller moved the stop from 10.44 to
    10.71 us. Neither is a mend in the circuit or the bench's sources, so the two rows stand in
    `signoff/pending` with their figures (reset_ramps_brownout, powerup_rstn_high).
83. **The Miller-capacitor fault went uncaught in the release's sign-off run** (`.ci/run` on
    bdc9f27): in the patched copy at fast_cold the output loop's phase never reaches -180 deg
    in the sweep, so loop_out's post script stopped on the gain margin, which no row reads,
    and took pm_deg with it; the row then held an error, not a failure. Its phase also drops by
    nearly 360 deg between two points there, so unwrapping read +158 deg and the margin
    +338 deg. Fix: loop_out prints gm_db only where the phase reaches -180 deg, and the phase
    margin is folded into -180 to 180 deg as the gain margin folds the phase; the patched copy
    then reads -22.2 deg at fast_cold, and the product 68.7 deg at typical, as before (the post
    script on that run's data).
84. **The stops of design review D9 are NaN solutions, not steps too long.** tm_reset at typical
    stops in its 1 us ramp at 10.25 us with vddl at 0.30 V (one ngspice run of 6 s outside
    signoff), and at slow_cold in the 100 us ramp at 83.09 us, as por_n starts to rise with vddl
    at 0.79 V. With ngspice's debug output on, every solution tried after the last accepted point
    of the slow_cold run holds NaN (the first free node, rst_n, is reported NaN), for every step
    from 50 ns down to 6.25e-20 s, so step control is not what fails: one element's stamp turns
    the whole solution NaN. The controller alone at typical and 27 C (its 34 cells, por_n and
    rst_n at vddl through 1 kOhm, inputs low through 1 kOhm into 1 pF, no initial condition,
    vddl from 0 to 1.2 V in 1 us) stops the same way at 10.38 us. Taking out any one group of
    its cells (clock buffers, mode flops, shift flops, decode gates, input buffers, output
    buffers, the reset gate) lets it run to its end, and only the hold buffers' removal still
    stops (10.30 us), so no cell is at fault alone. With por_n held low by a 0 V source the
    chain runs through at typical. A shunt of 1 TOhm or 1 POhm on every node (as a diagnosis
    only) ran the slow_cold 100 us ramp through and stopped the brown-out case earlier
    (28.06 us and 86.5 us against 98.1 us). Which element returns NaN was not found, since
    ngspice reports the node and not the device. Circuit and source mends tried so far: a
    faster reset edge (entry 68), the tester channels and smooth clock edges (entry 69), and
    2 fF of wiring on every controller net (entry 82); each moved the stops, none removed them.
    reset_ramps_brownout and powerup_rstn_high stay in `signoff/pending` with these attempts.

## The core redrawn and the signal path drawn (layout/*.py, each leaf's own configuration)

85. **The core's y1m and y2m saw different neighbours** (design review D1): 46.07 and 48.51 fF
    to nodes that do not follow the common mode, 2.44 fF apart, and CMRR at 1 MHz 95.3 dB at
    typical against 106.7 dB on the schematic. The core was redrawn (layout/core.py): each input
    pair as twelve one-finger parts in the order A B A B B B A A A B A B with a dummy at each end,
    the gate tracks above the gates between two vss guards and swapped at the row's middle, the
    drain and tail tracks below, y1m and y2m on the channel's first two columns, and the
    redundant DDCC an exact mirror of the main one. The core's capacitance bench
    (benches/core_caps.py on ddcc_core) reads 42.02 and 42.09 fF, 0.07 fF apart; the redundant
    mid couples 7.58 and 7.52 fF to ap and bp (15.78 and 14.76 before). The extracted core has
    282 devices (338 before), 409 x 423 um (325 x 389 before).
86. **Pair row ends**: in the first redraw's A B B A order the end parts took about 0.76 fF more
    to vss, since the end fingers see more open substrate. Fix: the mirrored common-centroid
    order above, so each gate has exactly one row end.
87. **Flipped parts moved the drain strap**: the first flipped parts put the drain strap at the
    source's height, a 1.3 fF gate-to-drain imbalance. The straps now keep their heights when a
    part is flipped.
88. **A gate connection beside a drain connection** to tracks at different heights gave y1 to
    ap 0.6 fF more than y2 to bp. Fix: the gate tracks run above the gates.
89. **Gate tracks at two heights** left y2 nearer the row above (0.4 fF to vss). Fix: the two
    tracks swap heights at the row's middle.
90. **LVS shorts at the track swap**: the column via first sat at the track's height before the
    swap, which shorted xm and xr through y3; then the two tracks swapped in different gaps,
    which shorted y3 to x. The via now goes at the track's end height and both tracks swap in
    the same gap.
91. **LU.a in the kit's DRC** (48 errors): PMOS fingers of 30 to 50 um had a well tie below them
    only. Fix: a tap above every PMOS row and 25 um fingers on the X/Z row; the same rule met
    the ROFB op-amp's 20 um output fingers, which got a second tap above the gates.
92. **LU.b by the project's rules script** (30.9 um): the new tail row is wider than the bias row
    above it, with the rows right-aligned. Each substrate tap now reaches as far as the row
    below.
93. **The longer taps ran into the divider's rhigh segments** (LVS read an rhigh 0.06 um wide).
    The divider's offset had been sized from its capacitor's height; it is now sized from its
    tallest part, the 85 um segments. Dummy-tie vias 0.4 um from the row-end tap vias (V1.b)
    were moved onto the tie position.
94. **Matching beyond the pairs** (design review D5): the X/Z row and the sinks are drawn
    z x z x x z x z, the sink cascodes z x x z, the mirror b a b a a b a b and its cascodes
    a b a b b a b a, with a dummy at both ends of every matched group and the PMOS end dummies
    5.12 um inside the well; TA, MNB0 and TB share one row (A B A B A B A M B A B A B A B).
95. **The core's cascode-gate generator in triode at 3.0 V** (design review D2): XMPB2 at
    slow_hot, vcm 2.0 had Vds - Vdsat of -1.7 mV. Widening the MPB devices alone (20 to 80 um)
    bought about 15 mV: once MPB2 leaves triode it carries its full 10 uA and ncp rises with it,
    since ncp sits at ap plus the cascode's Vgs, near VDD. Fix: MPB0 to MPB3 60 um wide and
    XRC1 from 294 to 285 um (about 148 kOhm). The shorter XRC1 costs CMRR at vcm 2.0 (schematic
    core at typical: 101.6 dB with 294 um, 100.5 dB with 285 um, 99.1 dB with 276 um). The
    headroom bench reads the core's smallest margin as 45.4 mV at slow_hot and 91.9 mV at
    slow_cold (XMPB2's fingers), 190 to 327 mV elsewhere; at 2.9 V, outside the specified
    range, XMPB2 is still 6 mV into triode (37 mV before).
96. **The bias cell's cascode in triode at 3.0 V** (design review D2): XMP2 had 12 mV at slow_hot,
    vcm 2.0, since XMPB at W/L = 1 took too much of XMP1's gate-source voltage. Fix: XMPB 9 um
    wide (W/L = 1.5), which splits the headroom so that each device keeps at least 0.2 V at every
    corner: XMP2 208 mV at slow_hot, XMP1 225 mV at fast_cold (swept over 6 to 24 um; 9 um gives
    the largest worst margin). The copies stay at 10.000 uA.
97. **Two ThickGateOx boxes 0.6 um apart in the switch** (TGO.e): each device had its own box.
    Fix: one box over both devices.
98. **Resistor units at 0.4 um poly spacing** (60 pSD.b and 40 EXTB.b errors): neighbours' pSD
    and EXTBlock ended 0.04 um apart against a 0.31 um rule. Fix: a pitch of w + 0.36 um, so those
    layers abut and merge.
99. **The rules script stopped on a block with no N+** (every passive network). A block with no
    N+ area now reads 0 um for LU.b when it keeps a contacted substrate tie, and fails with
    neither (tests/test_rules.py).
100. **Metal in series with R2 over 1 Ohm** (the plan's wiring budget): each rppd head has one
    0.16 um contact bar, and neighbours' bars lie end to end 0.5 um apart, so the current
    crowds at the bars' ends. Solved in two dimensions (layout/series_metal.py), a link drawn
    outside the row reads 0.65 square however tall it is, and R2 read 18.1 squares, 1.99 Ohm at
    the kit's typical 0.110 Ohm/sq, with 3.2 squares in its crossing and 5.2 in its return to
    vcmref at the centre. Vias (9 to 20 Ohm a cut) cannot help. The redraw lets every head's
    Metal1 cover its half of the unit's body, so that the current also crosses to the next unit
    over the bodies (0.44 square a link). The crossing wraps around R1r's and R1's x pads, now
    islands that the level above reaches from Metal2, and the vcmref port sits on R2's last
    head, with the right dummy shorted to vcmref. With the port beside R1 instead, the drawings
    tried read 11.5 to 12.3 squares for R2, since the string must pass the centre once more and
    that long way costs about 4 squares wherever it is drawn.

    The series_metal bench of the gain network now reads R2 8.0 squares, 0.88 Ohm (1.08 Ohm at
    the tech LEF's 0.135), and R1 and R1r 4.4 squares each, 0.48 Ohm (0.59), since they now
    carry the way to the port. R2/R1 moves by about -0.04 % (0.48 Ohm in R1's 1 kOhm), against
    about +0.004 % before. The metal over the bodies raises the network's extracted wiring from
    91 to 144 fF, and the ac bench at typical reads 10.60 and 10.58 MHz against 10.65 and 10.63
    MHz on the former drawing, with the gain unchanged. The cmrr bench at typical (102.07 dB at
    vcm 2.0) and loop_rofb at slow_hot (peaking 2.51 dB, gain margin 13.5 dB) read as before.
101. **The networks' new unit strings broke three files**: the mismatch bench summed R2 and Rin
    by device names, and two fault patches (r1r_tenfold, rin_open) patched the old lines. Once
    every network was simulated from its extraction, which renumbers the units, names could no
    longer serve: the mismatch bench is now a command bench that finds R1, R2, R1r and Rin as
    series strings between their ports in the simulated netlist (a string that is not plain
    fails the run).
102. **Extracted op-amps' unity-gain frequency above the schematic's**: by 1 to 2 % for the ROFB
    op-amp and 7 to 8 % for the output op-amp at every corner, with the open-loop gain equal.
    The drain areas match the kit's formula, and the kit's pre_layout flag is declared but not
    used; the cause was not found.

103. **CMRR at 1 MHz, schematic and extracted** (cmrr, every corner, both vcm; `signoff sim` with
    and without `--schematic` on the redrawn core and the drawn leaves). The stretch row
    (at least 100 dB at typical) is met extracted at both vcm. y1m and y2m differ by 0.07 fF to
    nodes that do not follow the common mode (85); the switches are drawn symmetric about their
    signal path, but S1p and S1n are not yet placed as a pair, since the macro is not drawn.

    | corner | vcm 1.3 schematic | vcm 1.3 extracted | vcm 2.0 schematic | vcm 2.0 extracted |
    |---|---|---|---|---|
    | typical | 108.1 | 110.6 | 100.6 | 102.1 |
    | slow_hot | 105.6 | 128.2 | 98.7 | 101.8 |
    | slow_cold | 102.3 | 107.0 | 99.9 | 101.8 |
    | fast_cold | 109.2 | 115.0 | 97.8 | 99.9 |

    The extraction reads higher than the schematic at every corner, and so do its X-referred
    errors at 1 MHz (e_main and e_red 1 to 8 dB lower than the schematic's); which drawn
    capacitance makes the difference was not traced.
104. **The ROFB loop on the drawn network** (design review D3; loop_rofb at every corner, every
    leaf extracted, Ccomp's bottom plate on fb): gain margin 13.5 dB at slow_hot (13.4 dB in mode
    3), 14.3 dB at typical and fast_cold, 17.0 dB at slow_cold; peaking 2.51 dB at slow_hot (2.56
    dB in mode 3, limit 3 dB), 1.68 to 2.23 dB elsewhere; phase margin 92.7 to 100.0 deg; crossover
    3.24 to 4.78 MHz. Against the schematic network the slow_hot gain margin rose from 12.75 dB
    and the peaking fell from 2.72 dB, with the ROFB op-amp drawn in fewer, wider fingers. The
    output loop keeps 64.3 to 73.1 deg.

105. **model_cmrr missed at slow_hot, vcm 1.3, once every leaf was drawn** (sign-off run on
    92e6309: 13.3 dB against at most 6 dB). The extracted amplifier reads 128.2 dB of CMRR at 1
    MHz there, against 105.6 dB with every block as its schematic, since the two DDCCs' errors
    nearly cancel at that corner (e_main -103.2 dB and e_red -102.0 dB in the amplifier); the
    model, fitted from the blocks at the same corner, reads 114.8 dB. At the other seven points
    the model stays within 0.67 to 3.65 dB, and at 10 kHz the two differ by 6 dB there too
    (116.9 against 122.9 dB). Inside the amplifier e_red reads -102.0 dB at 1 MHz, against
    -107.2 dB in the model's block simulation. Attempt 1: the core's block simulation biased by
    the bias cell with its wire loads, as in the amplifier, in place of ideal 10 uA sources
    (model bench at slow_hot, vcm 1.3, one run outside the sign-off): 12.7 dB, so the bias is not
    the difference; not kept.

    Attempt 2 (model bench and a copy of its amplifier deck with the core's Y3 and Z currents
    probed, slow_hot, vcm 1.3, on 1445654) traces it. The two e_red figures are not the same
    quantity. The cmrr bench reads each error at X, while the model's is referred to the DDCC's
    input, and near the notch at 1 MHz the two differ by up to 5 dB. Read the same way, block and
    amplifier agree within 0.3 dB for both DDCCs, so the DDCCs behave alike in both. The model's
    error has two causes. Both DDCCs' Y3 together draw 14 nA per volt of common mode at 1 MHz,
    and across S3's 300 Ohm this puts Y3 -107.3 dB of the common mode away from the ROFB
    amplifier's output, as large as the errors themselves. The block held Y3 at VCMREF by an
    ideal source, so the model lacked this drop, which reaches the main DDCC through the ROFB
    loop at -116 dB against the amplifier's residual of -128 dB. Besides, the fit divided the
    redundant's error by b3 twice where the model adds it to b3 Vy3. At slow_hot b3 is 1.019, so
    the error read 3.8 % low, and this made the 6 dB gap at 10 kHz. Fix: the core's block
    simulation drives Y3 through S3, with S4 and the y3 wire, and the redundant's error is
    referred to its Y3 gain over b3 (tests/test_model_fit.py holds both errors on synthetic block
    files). model_cmrr then reads 2.29 dB at slow_hot, vcm 1.3, and 0.22 to 0.45 dB at the other
    seven points. At 10 kHz the model reads 123.4 dB there against the amplifier's 122.9 dB, and
    model_rofb_crossover reads 3.12 to 4.68 MHz (model bench at every corner and vcm on fa4347c,
    outside the sign-off). Y3 through S3 alone gave 4.5 dB at slow_hot, vcm 1.3.

106. **The stops of design review D9 are Newton steps far outside the rails, which ngspice cannot
    undo with the kit's OSDI devices.** Diagnosis on the sign-off decks of tm_reset (typical,
    100 us ramp) and tm_pwr_rsthigh (slow_cold, codes 0001 and 1100), one ngspice run each outside
    signoff, with a copy of the kit's PSP 103 Verilog-A built by OpenVAF with a line that prints
    each device's terminal voltages (a generic build of the unchanged source stops at the same
    time to the printed digit as the kit's file). At the stop the first Newton iterate of the new
    step takes a node of the power-on reset's output chain or of the controller's por_n buffer
    out of the rails (n3 at -1.46 V, the buffer's inner node at 2.44 V with vddl at 1.08 V),
    while the whole chain from the timer node c to por_n sits mid-rail at its trip. The next
    iterates take the reset gate's inner node to -12.5 V and the flops' stack nodes to 62 V, then
    to 1e10 V and NaN within the ten iterations. The kit's PSP source has no voltage limiting,
    and ngspice's OSDI interface evaluates each device at the last iterate, so after the step cut
    every retry starts from NaN. Which runs stop follows the model's
    arithmetic: a build of the same source for this machine's processor (OpenVAF's default
    target) stopped 4 of the 40 reset and RST_N-high runs, slow_cold 1 us ramp, typical
    brown-out and slow_cold from 0001, while the kit's file stops typical 100 us ramp, slow_hot
    brown-out, fast_cold 1 ms ramp and slow_cold from 1100. A machine whose kit holds other builds
    of the models can therefore stop other runs of these and the other transients of the
    controller. Attempts, none kept: a 1 ns step limit in tm_pwr_rsthigh still stops slow_cold
    from 0001 at 18.087 us with both builds, and 0.5 ns runs the four slow_cold cases through at
    13 times the run time; Schmitt triggers at the level sense and at the timer's output
    (six-device, feedback to the stack nodes) stopped 5 of 40 runs with the kit's file and 6 of
    24 with the other build, so a snapping output is no easier for Newton than the chain at its
    trip. No circuit or source mend is found, and the two rows stay in `signoff/pending`.

107. **First-order gear moves the stops of design review D9 and is not kept** (tm_reset and
    tm_pwr_rsthigh at every corner, case and code, 40 runs by `signoff sim` on 0b1590b with
    `maxord=1` added to both decks' options line, on an 8-core 2.0 GHz machine). It ran three
    of the four runs that stop in the sign-off through, each reading 0 (typical 100 us ramp,
    slow_hot brown-out, slow_cold from 1100), but three others stopped with timestep too small:
    the fast_cold 100 us ramp at 74.8 us (rst_n), and the runs from 0001 at slow_cold (18.08 us)
    and slow_hot (15.02 us) on the clock net of SLE as the power-on reset releases; the fast_cold
    1 ms ramp still stops at 606.8 us. So 36 of 40 runs read 0 against 36 with second order:
    the stops move with the integration order as with every other numerical change (entry 106).

108. **A chain run outlasted its time-out on a slower machine** (the customer's clean checkout
    ended SIGNOFF FAIL on each new machine). On an 8-core 2.0 GHz machine the chain run at
    slow_cold needs 38 CPU-minutes alone; beside the sign-off's other runs, a quarter more jobs
    than cores, it was stopped at its 60-minute time-out, so chain_switch_errors and
    chain_overlap failed outside the pending list. Fix: one job a core, every time-out tripled,
    and `benches/runtime.py --check` after each sign-off, which fails where a run took more
    than half of its time-out. The two longest transients are shorter with the same rows and
    corners, each tried at every corner on that machine beside seven other runs. The power-up
    window's two sines ride on 10 V, so the tolerance of their charge is flat and the steps stay
    near their 0.5 ns bound: at 225 MHz 48,000 steps in the window against 68,000, and a run at
    typical, vcm 1.3, took 32 minutes against 49 with the same figures; at 215 MHz, as kept,
    45,870 steps of at most 0.483 ns. The chain loads its codes 1 us
    apart, not 2 us, and is judged from 0.5 us after each SLE: 22 to 25 minutes a run with
    switch_errors 0, overlap 0 and the same break-before-make gaps, 3.25 to 8.0 ns. A 5 ns step
    limit in the chain saved less, since each SCLK edge takes some 60 steps of 10 to 30 ps
    whatever the limit. ngspice spends 84 % of a power-up run in the devices' evaluation, about
    12 ms a Newton iteration for its 1036 devices, and Sparse 1.3 in place of KLU is no faster.
    `.ci/run` on a clean clone of e1c44fc on that machine ended SIGNOFF OPEN with every run
    under half of its time-out (power-up 28 of 180 minutes, chain 23 of 90), in 125 minutes.

109. **CI did not finish within its 120 minutes** (`.ci/run` on a clean clone of f75a75d, stopped
    while the amplifier's sign-off ran; on an 8-core 2.0 GHz machine the same run took 125
    minutes). The benches' 704 core-minutes on 8 cores were the cause, and in the transients much
    of it went to steps that no figure needed: ngspice takes the print step as the step limit
    where a deck gives none, so tm_chain stepped at 1 ns through the 20 us before its first SCLK
    edge and the flat half of every clock cycle (60,600 points), the power-up runs at 20 ns
    through the 80 us before their window, and tm_pwr_late and tm_pwr_novddl at 5 ns; the
    testmode deck ran its 10 MHz clock from 15 us to the end behind a gate, so that ngspice cut
    its step at all four corners of each of 1050 cycles while only 24 of them reached SCLK.
    Fix, with the same rows, corners, codes and windows: step limits of 10 ns in tm_chain
    (30,300 points), 200 ns before the power-up window and 50 ns in tm_pwr_late and
    tm_pwr_novddl; the power-up window held by four 205 MHz sines 45 deg apart in place of two
    215 MHz in quadrature (43,593 steps of at most 0.481 ns against 45,870 of at most 0.483);
    SCLK in testmode as a PWL of the 24 cycles that load the six words; KLU in loop_rofb. Each
    deck was run by `signoff sim` at every corner on an 8-core machine beside three to seven
    other runs: testmode 13.1 minutes at typical before and 5.5 to 6.3 after, with the same
    figures (gain 40.02 dB, test pin 0.686 mV, mode 1 0.030 against 0.0298 mV, woken gain
    39.99 to 40.03 dB, switch_errors and overlap 0); tm_chain 13.3 minutes at typical before and
    7.0 to 8.2 after, with switch_errors 0, overlap 0 and the same gaps, 3.25 to 8.0 ns;
    power-up 15.7 minutes at typical before and 9.5 after, offset, power and step gain the same
    to the digits printed and osc_pp within nanovolts; tm_pwr_late 0.3 to 0.4 and tm_pwr_novddl
    0.15 to 0.2 minutes a run, switch_errors 0 at every corner; loop_rofb 34 s a run before and
    22 s after at typical, vcm 1.3, every figure the same to six digits. Tried and not kept: a
    100 ns limit in powerdown, whose run at typical had not finished after 15 CPU-minutes
    against 11 minutes before (its 10 ns limit stays); a 50 ns limit in tm_pwr_rsthigh, which
    stopped 4 of its 24 runs (typical from 1101, slow_cold from 0001, 0011 and 1101) against 1,
    as entry 106 expects of any numerical change there; tm_reset already has a 50 ns limit.
    `.ci/run` on a clean clone of 156d406 on an 8-core AMD EPYC machine ended SIGNOFF OPEN in 65
    minutes, 339 core-minutes of benches, the same three pending rows, every run under half of
    its time-out. The power-down runs, whose rows came last, started after the screen and reset
    runs and ran on for some ten minutes past the other benches' runs, so the power-down rows now
    come first among the own rows: on f5e1e87 the benches took 46 minutes against 48, and the
    whole `.ci/run` 64 minutes.

## Run-time budget

The whole CI aims at 30 minutes on 8 cores, 240 core-minutes. `benches/runtime.py` shares them
among the benches in proportion to devices x runs x weight (20 for a deck with a transient, 1
for one without) and sets each bench's time beside its budget; command benches get no budget,
and the planted faults' reruns come on top. Given the configuration it also sets each bench's
slowest run beside its time-out (minutes times patience), and `make signoff` fails where a run
took more than half of it. signoff starts the runs in the order of the rows, the locked file's
first, one job a core; each planted fault reruns its row's runs one at a time, all the faults
side by side.

The table is from `.ci/run` on a clean clone of ca3b07d, on an 8-core AMD EPYC machine: pytest,
the layout and the drawn blocks' configurations took 3 minutes, the amplifier's benches 44
minutes and its planted faults 14 more, 60 minutes in all (64 on f5e1e87, the same runs). The
slowest runs took 12.9 minutes (power-up), 11.6 (power-down), 9.6 (chain) and 6.2 (test mode),
each under half of its time-out; a bench's core-minutes move by a fifth between two such runs
with the load beside them. The longest fault was s3_stuck_open, its eight screen runs one after
another, whose operating points need source stepping with S3 open. CI's log of the landing that
timed out shows the switch's own checks 1.4 to 2.2 times as long as in the last two runs here
(its DRC 65 s against 47 and 30, its rows 40 s against 28 and 20), which would put this run at
85 to 130 minutes there; CI's time was not measured, and a run near the top of that range would
again exceed its 120 minutes. The aim is not met: the nine power-up runs take 95 to 110
core-minutes, since their judged 20 us hold steps under 0.5 ns (43,593 of a run's 44,500 steps)
and a step costs about two Newton iterations over 1036 devices (every finger of a drawn block is
a device).

| bench | runs | devices a run | core-minutes | budget | within |
|---|---|---|---|---|---|
| ac | 8 | 1036 | 1.1 | 2.0 | yes |
| alpha | 8 | 282 | 0.2 | 0.5 | yes |
| cmrr | 8 | 1036 | 2.0 | 2.0 | no |
| ddcc_block | 8 | 30 | 0.1 | 0.1 | no |
| ddcc_divider | 4 | 282 | 0.1 | 0.3 | yes |
| flow | 4 | command | 3.3 | none | |
| headroom | 8 | command | 1.4 | none | |
| loop_out | 4 | 632 | 1.2 | 0.6 | no |
| loop_rofb | 24 | 632 | 6.5 | 3.6 | no |
| mismatch | 40 | command | 14.5 | none | |
| model | 8 | command | 7.9 | none | |
| noise | 1 | 1036 | 0.5 | 0.2 | no |
| op | 8 | 1036 | 1.5 | 2.0 | yes |
| powerdown | 4 | 1036 | 42.5 | 19.6 | no |
| powerup | 9 | 1036 | 111.9 | 44.0 | no |
| rppd_noise | 1 | 1 | 0.0 | 0.0 | no |
| rtl | 4 | command | 0.0 | none | |
| screen | 48 | 632 | 34.5 | 7.2 | no |
| testmode | 4 | 1036 | 23.5 | 19.6 | no |
| testmode_ac | 20 | 632 | 8.5 | 3.0 | no |
| tm_chain | 4 | 545 | 33.6 | 10.3 | no |
| tm_lvlshift | 4 | 14 | 0.1 | 0.3 | yes |
| tm_lvlshift_pd | 4 | 42 | 0.4 | 0.8 | yes |
| tm_por | 4 | 38 | 0.2 | 0.7 | yes |
| tm_pwr_late | 4 | 545 | 1.4 | 10.3 | yes |
| tm_pwr_novddl | 4 | 545 | 0.7 | 10.3 | yes |
| tm_pwr_rsthigh | 24 | 545 | 25.0 | 61.7 | yes |
| tm_reset | 16 | 545 | 17.8 | 41.2 | yes |
| tm_tgate | 4 | 12 | 0.0 | 0.0 | no |
| all | | | 340.5 | 240 | no |
