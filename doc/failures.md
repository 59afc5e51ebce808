# Design failures

One note a failure: what failed, its cause, its fix. Runs named here are the
benches of `signoff/eband_pa.toml` run with `signoff sim ... --corner C`
unless a scratch run is named; figures from scratch runs are marked so.

## Core and RF

1. **The cascode's output resistance was negative at 73 GHz (-4 ohm, K = -4.7).**
   Cause: the CB bases reached their AC ground only through L_cbb and the
   core's CB-rail manifold (12-24 pH), which makes the CB base inductive
   (Design of Millimeter-wave Power Amplifiers using InP Heterojunction
   Bipolar Transistors, section 3.4). Fix: a local 0.5 pF cap_cmim (CDCB) on
   the CB rail in every segment (`pa_cell`); the output resistance became
   +0.4 ohm. Scratch runs of the core's S-parameters.
2. **The core as one 44-finger row lost 12 dB of gain.** Cause: fed from the
   centre, the outer fingers sat 36 pH further out on the base, collector
   and CB manifolds than the inner ones (second review, case 1): the core's
   MAG at 73 GHz fell from 19 dB (ideal manifolds) to 7 dB and K rose to
   11.7. Fix: four segments in a 2 x 2 block fed by an H-tree, every finger
   on the same path (`pa_core`); MSG 18.8 dB at tt (bench `mag`, CI-3b724e7).
3. **5 pH of emitter return a segment cut the MSG from 19 to 11 dB.** Cause:
   the shared emitter inductance feeds the output back to the input. Fix in
   the estimate's basis, not in a number: each finger's emitter is to sit on
   the Metal1 ground plane through its own contact stack (about 10 pH a
   finger, 1 pH a segment; `pa_core`). This is the layout's first care, and
   the R4 sweep (L_emit +-50 %) showed mu at 0.96 with 1.5 pH (CI-3b724e7).
   Closed by the drawn plane: 1.62 pH a finger, 0.241 pH a segment from the
   drawn straps and vias (`layout/pa_core.tcl`), and the R4 sweep at twice
   that (note 59).
4. **A gain flatness of 4.9 dB at slow_hot** with networks sized at tt alone
   (bench `sp`, slow_hot: gain 6.5 dB, flatness 4.88 dB). Cause: a single
   L-section from 50 ohm to the 3 ohm manifold has a loaded Q near 4, and
   cap_cmim moves +-10 % with its corner, so the band moved by its own
   width. Fix: two L-sections in `match_in` and all network sizes searched
   over the core's S-parameters at the five corners at once; bench `sp` now
   gives 6.80 dB / 0.51 dB at slow_hot, 9.94 dB / 1.71 dB at fast_cold,
   8.79 dB / 1.27 dB at tt (CI-3b724e7).
5. **The coil model cancelled its own inductance at 1 GHz.** Cause: the
   DC-resistance branch (RDC parallel CDC) had its corner at 0.3 GHz, so at
   1 GHz it added -j0.76 ohm against the coil's +j0.89 ohm (Leff 19 pH of
   100 pH). Fix: corner at 30 MHz (`coil`); Leff 127 pH at 1 GHz, 102 pH at
   73 GHz (scratch check of the coil alone).

## Bias loop

6. **The bias loop oscillated** between 2 and 60 mA (scratch transient of
   the loop with an ideal DAC). Cause: the loop's gain-bandwidth with 2.4 pF
   at qc was 170-350 MHz against a second pole near 40 MHz at vb (the fingers'
   bases through Rfeed); phase margin below zero. Fix: CC = 50 pF at qc with
   RZ = 110 ohm for a zero near that pole, RDEG = 3.1 kohm on MN1: unity
   gain 14-71 MHz, phase margin 47 deg or more at the five corners (scratch
   loop-gain runs, loop broken at MN1's gate).
7. **At slow_hot the loop ran out of range: Iq 16.9 mA with qc at 1.74 V.**
   Cause: beta is 274 there, so the 44 fingers draw about 0.1 mA of base
   current, which the 4:1 PMOS mirror could not source through MN1's 6 kohm
   degeneration. Fix: mirror 8:1, RDEG 3.1 kohm, RPD 10 kohm; qc 0.69-0.91 V
   at the five corners (scratch loop-gain runs).
8. **The loop started 170 ns late at power-up.** Cause: CC (50 pF) returned
   to ground, so IDAC had to charge it from 0 V before MN1 conducted; the
   amplifier stayed off until 370 ns and then overshot to 42 mA (bench
   `cal`, tt, waveform read from its run). Fix: CC returned to VCC, an AC
   ground as good as vss, so qc rises with VCC and the loop starts with it.
   That in turn started qc at VCC: Iq overshot to 41 mA at slow_hot and was
   still falling 200 ns after POR_N, so the search decided on a moving
   current (worst mismatch sample 6.65 %, 2 of 50 above 6 %: second CI
   run, 2026-12-21 22:45; bench `cal`, slow_hot, seed 2). Fix: CC split into two
   25 pF halves, one to VCC and one to vss, each with its own 216 ohm RZ
   (the same pole and zero): the pair divides VCC, so qc starts near VCC/2,
   close to its 0.7-0.9 V. At slow_hot the worst of 10 seeds fell to 2.26 %
   and the reset-code error to 0.17 % (bench `cal`, slow_hot, CI-3b724e7).
9. **The comparator's reference settled in about 1.2 us.** Cause: all
   mirror gates hung on the IREF diode node (about 14 kohm, 13 pF); the
   large tails and the Rref copy, leaving triode as VCC rose, dumped about
   4.4 pC onto it, so the Rref current started at 57 uA and decayed with a
   150-240 ns time constant. The search then decided on a wrong threshold
   and ended on code 28 (bench `cal`, tt, with a stand-in DAC: Iq +16.8 %).
   Fix: small tails, a follower-buffered gate line with a start-up switch
   and its own compensation (`cmp`); the reference settles 61-72 ns after
   VCC reaches 1.9 V at the five corners (bench `cmp_start`).
10. **The DAC's reference drifted for 300 ns after power-up** (ibias node
    1.22 V at 200 ns, 0.82 V at 480 ns at tt), so Iq crept while the search
    made its first decisions: final code 24 and Iq 11.6 % high at slow_cold,
    reset-code error 17-49 % at tt (bench `cal`). Cause: the source and
    cascode gate lines couple mostly to VCC through the devices' gate-source
    and gate-to-well capacitance, so the ramp drags them up; then only 25 uA
    opened the sources' Vsg against about 5.6 pF. Fix: unit source 3u/0.6u
    (11 times less area, same W/L), unit cascode 6u/0.4u, and about 20 fF on
    each bit's cascode drain so that a code step does not kick the cascode
    line (`bias_dac`). The output settles within 0.1 LSB 54-70 ns after VCC
    reaches 1.9 V at the five corners (bench `dac_start`, runs of its
    designer); matching cost: a unit's sigma(I) rises from 0.8 % to about
    2.7 % (an estimate: see `mismatch_dac_bits` in the pending list).
    Reset-code error after the fix: 0.28 % at tt, 0.18 % at fast_hot (bench
    `cal`).
11. **The cold start stalled at slow_cold** at 168-172 ns (VCC 1.6-1.7 V,
    the fingers turning on), in 2-4 ps steps for ever (bench `cal`). Cause:
    XSPICE lowers trtol to 1 for its devices, and with reltol = 1e-4 the
    time-step control crawled where the manifold rings by about 2 mV near
    2 GHz during turn-on (scratch run with the logic held: the same stall
    with trtol = 1 and no d_cosim). Fix: the sign-off's reltol back to its
    default (1e-3), keeping gear integration; the slow_cold cold start then
    runs in 61 s with Iq within 0.23 % of target. The 2 GHz ringing during
    turn-on is noted for the stabiliser's next revision.
12. **The DAC's compliance read 0.17 V low in a transient sweep** (its
    designer's runs, and the first `dac_margin` deck: 0.98 V). Cause: the
    sweep's dV/dt through the cascodes' drain-gate capacitance reached the
    25 uA reference. Fix: a slow sweep (0.16 V/us, `dac_margin`) and stepped
    10 mV points (`dac_compliance`).
13. **The level shifter's output rose to 0.43-0.6 V during a 200 ns VCC ramp
    with VDDL absent** (its designer's bench `lvl_shift_tr`). Cause: the
    VDDL-absent detector's pull-up was too weak. Fix: MPd L = 2u; the peak
    is 0.07-0.08 V.
14. **The comparator's delay was 48-50 ns for 1.4 mV** (its designer's bench
    `cmp_dc`). Cause: the tail's step kicked the 8 kohm reference through
    the input capacitance, and stage 1 recovered slowly. Fix: cascodes gated
    at VCC, 150 fF neutralisation, 50 uA tail: 22-27 ns at the five corners.

## Logic, co-simulation and benches

15. **d_cosim counted two clock edges for one.** Cause: adc_bridge gives
    UNKNOWN between its thresholds, so a rising clock reached the logic as
    0 -> x -> 1. Fix: the wrapper holds each input's last known level
    through that band (`pa_cal_cosim`); the co-simulation smoke test gives
    26 edges from POR_N to DONE, as the Icarus test.
16. **"time reversal in Icarus Shim VPI" voided the cold start.** Cause: with
    a 1 ps time precision in the logic, any step the analog solver rejected
    after the logic had advanced was reported as an error (bench `cal`, tt).
    Fix: the logic's timescale is 1 ns / 1 ns, so a rejected step of up to
    1 ns is not a reversal; the 20 ns clock needs no finer grid.
17. **The cold start took 4 minutes for 400 ns** (scratch, tt). Cause: the
    clock's pulse source restarts the time step at each of its corners, and
    during the bias-up the analog part then crawled at 20 ps steps (13,000
    rejected points). Fix: the bench's 50 MHz generator is a sine from 0 to
    VDDL, squared by the logic's input bridge: 14-20 s for the whole 2.4 us.
18. **A held code of 28 gave code 16's bits.** Cause: `floor()` in the
    B-sources' brace expressions did not evaluate as written. Fix: the
    bench passes the five bits as parameters (`pa_cal_held`).
19. **Measures at the run's last point failed** ("out of interval", bench
    `cal_vcc_first`). Cause: rounding put the stop time just past the last
    point. Fix: final levels are read 1 ns before the end (`cal_measure`).

20. **One mismatch sample of the cold start found no operating point**
    (tt, seed 3: "Transient op failed, timestep too small"; CI run of
    2026-12-21 22:32, bench `cal`). Cause: the operating point at zero
    supply, with the kit's HBT self-heating (tool notes). Fix: the cold
    start begins from every node at 0 V (`uic` in `cal_rig`), as the
    supplies do; the same deck then gives Iq within 0.92 % of target (scratch
    rerun of that sample's deck).

21. **The CB rail collapsed at power-up at slow_hot** (0.56 V at 180 ns,
    1.06 V at 220 ns, 1.36 V at 420 ns; bench `cal`, slow_hot, seed 4).
    Cause: while the CE devices saturate, the CB bases draw about 1 mA, and
    MP (20/0.5) with a 15 uA error amplifier sourced far less. Fix: MP
    80/0.5, amplifier tail 60 uA (`cb_bias`); under a 1 mA start-up load
    vcb holds 1.37 V at slow_hot, and settles to 1.47 V by 220 ns in the
    whole amplifier (scratch start-up run of the block; bench `cal`).

## Operating modes, the drawn core and its networks

22. **The cold start crawled in 10 ps steps once the cell was off during
    the search** (5 min 39 s for 1.6 us at tt, against 14 s; bench `cal` on
    the schematic with stand-in rails). Cause: d_cosim makes ngspice lower
    trtol to 1, and the forty fingers with their cascodes off (CE
    saturated, CB off) then held the truncation-error control at 10 ps;
    the same deck with the logic held (trtol 7) ran 652 points for 260 ns.
    Fix: `set xtrtol=7` in the cold-start measures (ngspice's override of
    that reduction): 14 s, Iq within 0.014 % at tt. The late-start abort of
    the co-simulation (second review, S8) did not come back with it: bench
    `startup` (10 us ramp) ends its search at every corner.
23. **A 35 GHz odd mode grew with no drive** (a 10 fC kick: 3.0 mV at 3-6 ns,
    40 mV at 12-15 ns; bench `kick` at tt on the schematic, with Rd = 8 ohm
    in series with every Cb). Cause: the two segment pairs rang against
    each other on the CB rail's H-tree with the segments' local capacitors
    (segments 1, 2 in phase, 3, 4 in antiphase; the rail taps swung as much
    as the fingers' midpoints, the bases and collectors twenty times less),
    where the finger ballast does not reach; Rd cost 0.64 dB of gain at
    slow_hot. Fix: Rd removed; a damper RDV (3.3 ohm) + CDV (1 pF) on vcb in
    every segment. Scratch kicks of 7 ns: with the damper no ringing was
    left to measure (0.1 uV); a 10 ohm bridge between the pairs' CB taps
    gave 26 dB in 2.5 ns.
24. **The rppd ballast took 6.8 dB of the core's gain.** With Rb of rppd
    (0.5 x 3 x 145 um) the core's MAG at slow_hot was 10.3 dB (K = 5.9).
    Cause: the resistor's substrate capacitance, about 15 fF at every
    base, beside the finger's own 20 fF. Fix: Rb in rhigh (0.5 x 68 um, the
    same 220 kohm in a sixth of the area): MAG 17.1 dB, K = 2.7 (scratch
    S-parameter runs of the core with the drawn capacitances).
25. **The first extraction gave -6.7 dB of gain at slow_hot** with the
    networks of the first cut (bench `sp`). Cause: the drawn H-trees (brf
    24.6 + 26.2 pH against 14 + 10 pH estimated) and about 10 fF of wiring
    at every base moved the core's input to 0.5 + j7 ohm. Fix: both
    networks searched again on the extracted core's S-parameters at the
    five corners at once, the DC block moved to the manifold side, where
    it also cancels the tree's excess reactance: 9.48 dB at slow_hot
    (bench `sp` on the extracted core, stand-in comparator).
26. **The replica's probes found no device in the extracted core.** Cause:
    the extraction renumbers devices (X45, X54 in place of XQCR3, XQCR8) and
    renames the midpoints. Fix: the command benches read the replica's
    collectors and a finger's midpoint from the netlist simulated
    (`scripts/bench.tcl`); a kick into a node that is not there reads no
    tone at all and stops the bench.
27. **The layout of the segment failed DRC and LVS on its way** (layout
    script runs): 12 base nets open, the lower Cb row's mirror taken with
    the wrong sign; TopMetal1 too small around TopVia1 (TV1.d), Magic's
    via box giving only the via's area; a TopMetal1 notch (TM1.b); contacts
    at the Activ edge of the substrate ties (Cnt.c, Cnt.g2); brf coupled
    34 fF to brep where the replica line ran over the manifold (now
    8.3 fF); no room for CDV at the vcb tap until the Cb rows moved down
    9.2 um. Each fixed in `layout/pa_core.tcl`; DRC and LVS are clean.
28. **vcb was not held off at slow_cold** (123 mV in search mode, the cell
    drawing 1.34 mA; bench `cb_bias`). Cause: the gate holder MPU had its
    n-well on VCC, so the body effect kept it off at -20 C and the source
    MP's gate drifted low. Fix: MPU's and MPUR's n-wells on their sources
    (gq): 287 uA of sink and the rail at 5.5 mV.
29. **The rail rose too slowly after EN** (176 ns to settle at tt, bench
    `cb_bias`). Cause: 12 kohm of degeneration left the tail in triode at
    full slew, crossover 3.7 MHz. Fix: 1.6 kohm, a 30/1 pair and RZ 5 kohm:
    crossover 12-21 MHz, settled in 44-78 ns.
30. **An xschem netlist was lost with exit code 10 and no message** twice:
    two labels at one point in `pa_cell`, and a symbol whose pins were
    `dir=in` against iopins in `cb_bias`. Fix: one label a point, every pin
    inout; make deletes a netlist with no `.subckt` line.

31. **The search after a 10 us supply ramp stopped with 'timestep too small'
    at slow_cold** (at 10.27 us, 80 ns after the first decision, in an off
    power finger's CE device; bench `startup` on the extracted core).
    Cause: with its cascode off, a finger at -20 C carries femtoamperes,
    and its junctions' conductances fall below what the Newton step can
    resolve. Fix: a conductance floor of 1e-10 S (`option gmin`) in the
    cold-start measures, 100 pA at 1 V; Iq after calibration 0.47 % at
    slow_cold (same bench). A conductance across each node (rshunt 1e12)
    did not help; reltol 1e-4 did, but a cold start then took over ten
    minutes.
32. **Under +4 dBm a 36.3 GHz tone grew between the segment pairs** (3.4 mV
    at 3-6 ns, 17 mV at 12-15 ns at tt, 50 mV at fast_cold; bench `kick` on
    the extracted core, with the CB-rail damper in). Cause: half the
    carrier, a parametric mode of pair (1, 2) against pair (3, 4) on the
    base and collector trees (the base taps swung 9.8 mV, the collector
    taps 10 mV, the damped CB taps 0.8 mV; RFOUT 4 uV). First fix: 20 ohm
    from the base tap of segment 1 to that of 3, and of 2 to 4; it quelled
    the 36 GHz tone at tt but started a 108 GHz mode with no drive at
    fast_cold (0.3 mV at 1.2-3 ns, 58 mV at 12-15 ns). Fix: 10 ohm (rsil)
    on a 100 um strap between the collector taps instead, in `pa_core`: in
    scratch kicks of 8 ns at fast_cold the driven 36 GHz tone fell 10.6 dB
    in 3 ns and nothing rang with no drive; the even mode carries no
    current in them.
33. **The kick bench read tones that were not there**: 124 and 197 GHz
    growing by 4-6 dB. Cause: the 12th and 11th harmonics of 73 GHz
    folded back on the 1 ps grid of the analysis, and under drive the
    carrier's own products. Fix: every alias of a harmonic is left out
    (`tone::near_harmonic`), and the driven kick is taken against the same
    run without the kick (`scripts/tone.tcl`, with tcltest cases).
34. **The comparator's pin loop oscillated** (a limit cycle of about 1 us,
    vref +-70 mV; phase margin -3 deg at 14 MHz; its designer's runs).
    Cause: the first version compared the pin with MR's drain and fed g
    into a degenerated diode: two high-impedance nodes. Fix: the
    amplifier's second input on g, a 150 uA sink, a 12:1 mirror, 0.8 pF
    with 10 kohm: 66-69 deg (scratch AC runs, loop broken at MPB's gate).
35. **The comparator's offset stayed at 0.72 mV with the new reference.**
    Cause: stages 2 and 3 added as much as the input pair (0.42 mV each,
    scratch runs with mismatch on chosen devices). Fix: the pair at
    1600 um^2, stage 2 at 80 um^2, stage 3 four times larger, Rref of 16
    units: sigma 0.405 mV over 10 seeds (bench `cmp_offset`, tt).
36. **The larger pair slowed the decision to 50-71 ns** (bench `cmp_dc`).
    Cause: M1B's gate charge kicks the high-impedance vref node, and stage
    1 recovered slowly. Fix: stage-1 tail 200 uA with 6 kohm loads, Rref
    halved, neutralisation 220 fF: 32.7-36.0 ns. 600 fF of neutralisation
    made vref overshoot by 37 mV at power-up (a positive loop through
    M1B and o1a).
37. **The input pair had 47 mV of saturation margin at slow_hot** with W/L
    400 cascodes (bench `cmp_dc`). Fix: W/L 600: 65 mV.

38. **The core's MAG at tt had no operating point** (bench `mag`, since the
    core was extracted; CI-f345552 and CI-a669b8a both printed no value and
    the row went unread). Cause: the bench's ideal 0.600 mA source drove
    Qref's collector far above VCC in the first iterations, and the HBTs'
    self-heating read NaN; gmin, source stepping and the transient
    fallback all failed. Fix: the stand-in source has 0.1 V of compliance
    below VCC (24.76 dB at tt, 22.63 dB at slow_hot, runs of 2026-12-22).

39. **KLU everywhere broke three operating points.** ngspice's KLU solver
    cut a driven 73 GHz transient's CPU by 2.6 times (the same waveform to
    1 nV, cal and sp at tt unchanged), but as the solver of every deck it
    found singular matrices in the operating points of sp and loop at
    slow_hot and of dac_margin at slow_cold (CI-5f31312, a run that did
    not count). Fix: Sparse 1.3 stays the default; the driven transients
    (kick, and the drive of agree and compress) ask for KLU in their decks.
    KLU moved kick_decay at fast_cold from 8.35 to 9.43 dB: the growing
    mode starts from round-off.

40. **A Cb drawn at a tenth of its size broke the core's layout**, so it
    could not serve as the planted slip that moves the model. layout/pa_core.tcl
    draws each Cb from `cb_w`, but its top-plate strap and the TopMetal1
    spacing assume 11.5 um: at 3.64 um LVS found 12 top plates open and
    DRC 13 TM1.b markers, and the model bench's operating point did not
    converge. The planted slip is the output choke's decimal point instead
    (156 pH for 15.6 pH: OP1dB 1.24 dBm at slow_hot, run of 2026-12-22).
    A DC block at a hundredth of its size, tried first, raised OP1dB at
    slow_hot from 6.05 to 7.09 dBm and the gain from 10.2 to 11.3 dB: the
    output network is not at its optimum for slow_hot.

41. **Model dies ended past half a step from the target** (14 of 100 in
    the logic's bench on the bias-loop model). Cause: the comparator takes
    36-48 ns at 0.1 % of overdrive against the 35 ns from a code step to
    the logic's sample less the replica's response, so an overdrive under
    0.13-0.19 % of the trip (ov_hold, fitted at each corner) keeps the last
    answer; the first cut of the model also held a placeholder ov_hold.
    Fix: ov_hold is fitted; the bench explains each such die by its
    unresolved answer and lists it as a miss (13 dies, `make cal-bench`);
    over 1000 seeds 9-12 % of dies end up to 0.66 step away, about 0.23 %
    of Iq. With an ideal comparator none of 5000 dies does.
42. **CI's 10 seeds understate the tracking error.** r3_tracking_sigma reads
    0.75 % at tt and 1.12 % at fast_cold over seeds 1-10; 100 transistor
    seeds give 1.10 % and 1.63 % (scratch runs, amplifier held at code 16),
    and the bias-loop model over 1000 seeds 1.17 % and 1.75 %. Fix: the
    model's rows over 1000 seeds and a 30-seed row at fast_cold.
43. **The tracking budget is missed at fast_cold**: 1.75 % on the model, 1.63 %
    on 100 transistor seeds, against the architecture's 1.6 %. Cause: the
    ballast's x = 2.52 there gives an area exponent of 0.45; the
    architecture's own product, 2.7 x 0.74 x 0.84, is 1.68 %. Open: 3 of
    1000 model dies there end past 6 % (worst 6.81 %, seed 252).
44. **A die beyond the DAC's span**: model seed 603 at fast_cold ends on code
    0 with CAL_ERR. Cause: Qref's area draw of 0.62 (3.8 sigma) and a DAC
    gain 2.8 % high put Iq before calibration 26.9 % high, past the +-25 %
    span; Qref is one finger. Open: more fingers in Qref, or a wider span.

45. **The routed pa_cal fails the kit's global density rules** (bench
    `logic_flow`: 13 markers, all of them AFil, GFil, Mn.j/k and MnFil).
    Cause: the rules are judged on the block's own outline; the rows hold
    about 26 % Activ and take no Activ fill, and the flow fills metal in
    the core only. Attempts, each a run of `tclsh flow/figures.tcl` of
    2026-12-22: (1) the kit's filler over the die (flow/fill.py, through a
    temporary EdgeSeal frame), denser metal fill in the core and a 37.5 um
    core margin: 1 marker, TM2.c/d (TopMetal2 24.2 % against 25 %); (2) a
    50 um margin: 1 marker, M3.j/k (Metal3 34.7 % against 35 %: the kit's
    Metal3 pattern reaches 32 % in the margin, so a larger die lowers it);
    (3) a 42.5 um margin: 1 marker, M3.j/k. Fix (scratch runs of
    `flow/run.sh` of 2026-12-22 20:20-20:30): (1) with the power ring of
    flow/pdn.tcl. A 9 um ring on both top metals brought TopMetal2 to
    30.0 % but Metal3 down to 33.8 % (1 marker, M3.j/k: the kit's filler
    keeps Metal1-Metal5 fill from under TopMetal1); TopMetal1 at the kit's
    5 um and TopMetal2 at 7 um gives TopMetal2 27.8 %, Metal3 35.4 % and
    no marker (bench `logic_flow` in CI-665fe72: 0).

46. **A driven transient is not at rest at its start.** From the operating
    point, with no drive, the cell's current falls from 23.75 to 18.85 mA
    in 2.5 ns and rings back over some 20 ns, still 2-4 % high at 12-13 ns;
    KLU and Sparse agree, and the dip depends on the step (20.5 mA at
    1 ps), so it is an artefact of the start. A small-signal gain read over
    1-2 ns came out 1.22 dB low, and a check run over 1-2 ns differed by
    0.153 dB. Fix: every point of `agree` and `compress`, small signal and
    check too, runs 13 ns and is read over 12-13 ns (check 0.038 dB).
    Cause, found later (scratch runs of the tt operating point, 3 ns with
    no drive, 2026-12-22): the replica's fingers. In run mode their CB
    rail is off while their bases stay fed (no feed is switched, so the
    loop sees one load in every mode), so they sit saturated, and the
    kit's VBIC model of a saturated finger is not at rest at a transient's
    start: its internal collector moves from 6.5 to 2.0 mV in the first
    20 fs, and a first step under 0.05 ps stops the run with 'timestep too
    small' at that device. The shared base feed then rings through the
    bias loop. With the replica's feed opened in a copy of the netlist the
    cell's current stays at 23.749 mA to five digits over 3 ns. Kept as
    it is: a switch in the replica's feed would add its on-resistance,
    which moves with the corner, to the feed that is sized in ratio to
    the power fingers' (RFR), and give the loop a different load in each
    mode; so the benches keep their 13 ns.
47. **The model's bias moves more slowly than the transistors'.** At tt the
    settled OP1dB agrees within 0.14 dB, but over the transistors' window
    12-13 ns the model reads 8.02 dBm against 6.81 dBm, and its cell
    current falls slightly with drive where the transistors' rises by
    4 % (design review R9). Cause: the model's slow state is one RC, the
    anchored base resistance (228 kohm at tt) on the base node's
    capacitance, about 48 ns, where the transistors settle within about
    10 ns; and it holds no rectified current into the cascode's collector.
    Open: fit the slow state on a base-current step of the extracted core.
48. **KLU found no operating point at fast_hot**, nor at reltol 1e-5 at any
    corner. Fix: `drive::simulate` takes Sparse's operating point as a
    nodeset on brf and runs KLU from it (the same cell current to 0.1 %);
    the check at 1e-5 runs Sparse.
49. **At fast_hot, +11 dBm of drive collapses Pout to 7.9 dBm** and the
    cell's current to 17.9 mA (`make compress`, 2026-12-22). Cause not
    found; the point stays in the record, 3 dB past Psat's drive.

50. **The transistors miss OP1dB at slow_hot**: 4.51 dBm against 5 dBm
    (`make compress`, 2026-12-22), where the model reads 6.05 dBm. Cause:
    at slow_hot the cell's mean current falls slightly with drive (23.8 to
    23.1 mA), where at tt it rises by 5 %; beta is lowest there, and the
    rectified base current drops the bases through the feed. The model's
    slow state does not hold this (note 47), and agreement is specified at
    tt only (0.14 dB). Attempt (bench `agree` at slow_hot, scratch runs of
    2026-12-22 23:37-00:06): the output DC block at 0.2 pF in place of
    6 pF, which raised the model's OP1dB there by 0.35 dB (note 54),
    gives the transistors 4.67 dBm against 4.51 dBm with 6 pF by the same
    bench (small-signal gain 9.75 against 9.42 dB). Open.

51. **The model's Psat at fast_cold depends on its time step**: 14.86 dBm
    at 50 ps, 13.69 dBm at 100 ps (CI-ed668ba); OP1dB and PAE at OP1dB
    move by less than 0.001 dB, and at tt Psat by 0.005 dB. Cause not
    found: the harmonic fixed point near saturation at the corner of most
    gain. The transistors give 12.85 dBm there (`make compress`). Past
    +8 dBm of drive at fast_cold the model's sweep jumps between solutions
    and its cell current turns negative (-2.1 mA at +16 dBm, CI-ed668ba),
    so Psat and the PAE curve there are not physical; OP1dB lies below.
52. **CI's CPU is over its budget**: CI-ed668ba took 168.1 min of user CPU
    (40 min wall on 8 cores) against 150. Cause: the model, agree,
    cal_model and the flow added about 55 min to CI-6e4d409's 80 min; the
    largest shares were kick 42, cal 32 (75 cold starts) and agree 27 min.
    Fix, each checked by a scratch run of 2026-12-22: bench cal's run ends
    1.0 us after VCC reaches 1.9 V, not 1.4 us (every figure the same to
    1e-6 at fast_cold, 17 s of CPU in place of 22 s); `kick` reads the
    kicked segment against the other three in one run in place of a
    second, unkicked run (note 53); `agree` runs two amplitudes, not three,
    at the same 1.5 dB spacing. A cold start's 0.5 ns step limit at 1 ns
    was also tried and dropped: it cost a third less, but the peak currents
    that rows judge read 2 % lower (iq_off_peak 0.136 against 0.139 mA).
    CI-665fe72 took 138.7 min of user CPU (31 min wall).

53. **The kick's base run cost as much as the kick.** The seeded kick was
    read against an unkicked twin run (20 of kick's 42 CPU minutes in
    CI-ed668ba). Fix: the kicked finger's midpoint less the same finger's
    in segments 2, 3 and 4 of the one kicked run (bench `kick`). Scratch
    runs of 2026-12-22 20:44-20:53: 44.1 dB at tt and 11.4 dB at fast_cold
    under drive, 126-131 dB idle, 21 CPU minutes in all. The differences
    against segments 3 and 4 carry 30-50 uV near the carrier before the
    kick, though. Cause: each odd-mode strap (note 32) has its 10 ohm rsil
    at one end, and the kit's rsil carries capacitance at its ends, so
    segments 1 and 3 see different straps and the drive enters the pairs'
    odd mode; at fast_cold a 153 GHz tone in those differences rises from
    19 to 32 uV between 3-6 and 12-15 ns. Fourth attempt on the kick row
    (scratch runs of 2026-12-22 20:57-22:45): each strap's resistor split
    into two halves, one at each end. Before the kick the differences
    then read 0.7-1.3 pV, and the kick decayed by 121.7 dB at tt and
    71.3 dB at fast_cold under drive (the pairs' 36 GHz mode held level at
    29-34 nV from 3-6 to 12-15 ns there). It was not kept: with halves of
    4/1.6 um KLU found no operating point for the driven runs at tt (and
    Sparse 1.3 then cost 2.6 times the CPU); with 4/1.5 um Sparse found
    none for the model's collector-load deck at slow_hot ('The
    temperature limiting function received NaN'); with the resistor at
    the strap's middle (two 20 pH halves) the driven run took three times
    the time steps at fast_cold; with one resistor on opposite ends of
    the two straps KLU found no operating point at tt or fast_cold. The
    KLU failures each named the run-mode replica's saturated finger
    (note 46). Open: the symmetric strap waits for operating points that
    converge at every corner.

54. **PAE at OP1dB misses its stretch limit at slow_hot** (7.53 % against
    10 %, bench `model`). Analysis: at the specification's 24 mA and
    1.9 V the cell alone draws 45.6 mW, so 10 % asks 4.6 mW of added
    power at 1 dB of compression, about 7.3 dBm out with 10 dB of gain,
    where a class-A stage with 1 V of swing above the knee gives about
    26 % at saturation and well under half that at OP1dB; the bias
    blocks' 3.6 mW add another 0.6 point. Attempts (scratch runs of
    2026-12-22 20:35-22:20, the output DC block, which also sets the
    load line at slow_hot): (1) 60 fF in place of 6 pF: the model's PAE
    9.87 % and OP1dB +1.04 dB at slow_hot, but the gain variation
    2.59 dB at fast_cold against 2 and mu 1.000 at 1 GHz (bench `sp`);
    (2) 0.2 pF: PAE 8.25 %, OP1dB 6.40 dBm at slow_hot, gain +0.35 dB,
    mu 1.0001 at 1 GHz, flatness 1.00 dB. Kept: 6 pF. Open.

55. **A clone under a folder with capitals cold-started without its logic**
    (scratch clone in `/tmp/cosim_t/CapsTest/eband_pa`, bench `cal`, tt):
    vvp printed `.../capstest/eband_pa/build/pa_cal.vvp: Unable to open
    input file`, d_cosim found 0 of 3 inputs and 0 of 7 outputs, the code
    stayed 00000, `benches/cold.tcl` exited 0 and every row read "not
    measured". Cause: ngspice lowercases a model card's strings, d_cosim's
    `sim_args` among them. Fix: the card names the bare `pa_cal.vvp`;
    `bench::cold_start` copies `build/pa_cal.vvp` into the run folder and
    `bench::ngspice` runs ngspice there. A bench now fails on vvp's, the
    shim's or d_cosim's load messages, and on `logic_reset` = 0 (the reset
    code 10000 never seen); `tests/cold_caps.test` cold-starts such a clone.
56. **Row `r5_mag` could not fail where K < 1.** Cause: bench `mag` read
    the MSG |S21/S12| wherever K < 1, and the bare core has K < 1 at 73 GHz
    at all five corners (fast_cold -0.89, tt -0.53, slow_hot 0.51). The
    stabiliser RST-LST-CST does not change that at 73 GHz (-0.887 at
    fast_cold), nor match_in alone (-0.92), nor the stabiliser with the
    collector's feed (0.31): the losses of match_in's coils and of the
    feed's choke together are what lift K (1.49). Fix: the bench judges the
    core with match_in and the feed (`match_out_feed`), prints K and
    |delta|, and prints `mag73_db` only where K > 1 and |delta| < 1.
    Scratch runs of 2026-12-23 with each network in turn.

57. **Bench `seg_dc` stopped at slow_hot once the ground plane was drawn.**
    Cause: `rep_ratio` was a `par('i(vir)/i(vic)')` measure, which ngspice
    turns into a B-source evaluated at every point; at the cold operating
    point both currents are near zero and gmin stepping overflowed it ("out
    of range for ^"), which the sign-off counts as an error although the
    transient still measured 0.200. Fix: the ratio of the two measures
    (`param='icrep_ma/icout_ma'`); 0.200 at the three corners.
58. **The drawn ground plane cost 1.07 dB of gain at 73 GHz** (bench `sp`,
    scratch runs of 2026-12-23: 12.05 dB at fast_cold, 8.36 dB at slow_hot,
    against 13.12 and 9.42 dB). Cause: the plane adds 4.4 fF a segment to
    cout (and 7.8 fF to brf, 9.2 fF to vcb), and the networks were matched
    to the extraction without it; cout's share is the larger (a scratch
    extraction without the brf capacitance still read 11.99 dB at
    fast_cold). Fix: openings under the collector stacks (cout +5.5 to
    +4.4 fF), and the networks searched again on the new core (note 59).
59. **mu fell below 1 at twice the drawn emitter return** (fast_cold:
    0.937 at L_emit 0.5 pH, 0.58 at 1 pH, 0.105 at 2 pH, each dip at
    77-82 GHz, just above the band; bench `sp` at held code 16, scratch
    runs of 2026-12-23). Cause: L_emit is common to the input and output
    loops of each segment and feeds the output back to the input; |S12|
    rose by 5 dB for each doubling. The CB base's own ground is not the
    cause: 2-10 ohm in series with each CB base made it worse (0.93-0.91).
    Attempts at 0.5 pH: a shunt 100 ohm at the manifold met it (1.098) at
    1.1 dB of gain; 300 ohm at cout gave 0.981 for 0.28 dB, but an output
    shunt spends output power. Fix: a broadband damper at the manifold,
    rsil 1u/36u (190-340 ohm over the corners) behind 0.61 pF, with the
    networks searched again on the drawn core at the five corners and the
    crossing ff_wcs_cold, the R4 sweep's corners in the search
    (`scripts/match_search.py`, `make networks`). Figures in the README.

60. **The kick row's last miss was an alias of the carrier, not a mode.** At
    fast_cold under +4 dBm bench `kick` read a 153 GHz tone in the segment
    differences that rose from 19 to 32 uV (11.39 dB against 20,
    CI-665fe72). Cause: the driven run's points, at steps of 0.2 ps and
    less, carry the carrier's harmonics past 2.5 THz, and `linearize` on
    the 1 ps grid folded the 39th (2847 GHz) to 153 GHz;
    `tone::near_harmonic` left out harmonics only up to the 34th. On a
    0.1 ps grid that tone is 0.2-0.7 uV. The fourth attempt of note 53, the
    odd-mode strap made symmetric, met the row only because a symmetric
    strap cancels the carrier's harmonics in the segment differences, and
    the alias with them. Notes 23 and 32 were real modes and their fixes
    stand: note 23 grew with no drive, so there was no carrier to fold;
    note 32's tone was millivolts at 36.3 GHz. Fix: bench `kick` reads the
    driven run's own points on a 0.1 ps grid, where every harmonic up to
    30 THz folds to within 2 GHz of 73 or 146 GHz, which are left out;
    guarding every harmonic on the 1 ps grid instead would leave out 82 %
    of 10-200 GHz, 36 GHz among it. Goertzel's recurrence keeps the
    reading at about 19 s a corner (tcltest cases tone-4.1 to 4.6).
61. **The straps' heights in the layout script were not the kit's.**
    `layout/pa_core.tcl` took Metal5, TopMetal1 and TopMetal2 at 3.63, 4.97
    and 9.77 um above Metal1, where the kit's layer stack
    (`sg13g2_typ.itf`) gives 5.48, 7.31 and 14.11 um, so every tree
    inductance in `pa_core` was 17-23 % low. With the heights mended the
    networks of note 59 gave 4.97 dB of flatness and 6.80 dB of gain at
    slow_hot (`scripts/match_search.py evaluate`): the gain's flatness rests
    on the base tree's inductance. Fix: the kit's heights, and the networks
    searched again (note 62).
62. **The first damper was not the resistor it was sized as.** The search
    modelled rsil 1u/72u as 500 ohm; ngspice read it at 73 GHz as
    197 - j303 ohm (slow_hot), its 72 um^2 carrying about 10 fF to the
    substrate, and the flatness read 2.07 dB at slow_cold and 2.17 dB at
    slow_hot against the search's 1.40 (bench `sp`, scratch runs of
    2026-12-23). Cause: the search's resistor model has no substrate
    capacitance. Fix: the damper is a short rppd (2u/3.4u, 540 - j75 ohm
    with its block at 73 GHz), which the search models from the corner's
    own rppd test devices (bench `core_s`).
63. **A half-carrier odd mode under +11 dBm** (bench `overdrive`,
    fast_hot, driven 15 ns at 0.2 ps, scratch runs of 2026-12-23): the
    segment pairs 1-2 against 3-4 at 36.7 GHz, 0.43-0.46 V in the first
    6 ns, falling to 6 uV and back to 0.18 V by 12-15 ns, the cell at
    63 mA while it lasts; at fast_cold (1 ps maximum step) 0.48 V with no
    decay, the cell at 7 mA just after the drive. Cause: the mode lives on
    the base tree, which no odd-mode resistor reached; the collector
    straps (note 32) are on the other tree. Attempts, each 10 ohm on a
    strap of 40-50 pH: between the collector tree's pair nodes (largest
    tone 0.46 V, unchanged), between the CB rail tree's pair nodes
    (0.46 V), between the CB rail's segment taps 1-3 and 2-4 (0.46 V), and
    between the base tree's pair nodes (7 uV: the mode gone); all three
    pair resistors together (20 uV). Fix: 10 ohm (rsil) on a 71.2 pH strap
    of TopMetal2 beside the centre column between the base tree's pair
    nodes, drawn in the block's floor plan; figures in `doc/overdrive.md`.

64. **A printed figure was split by ngspice's notes** (bench `model` at
    slow_cold in the clean-clone run of commit 0453607: "no value of vtap";
    its log read `vtap = 1.8198677751e+Note: Starting dynamic gmin
    stepping`). Cause: the benches merged ngspice's stderr into its stdout,
    and stdout, buffered when it is not a terminal, ended its buffer in the
    middle of a line just as the next operating point printed its note.
    Fix: `bench::ngspice` and `loop::measure` keep stderr apart and hand on
    stdout, then stderr (`scripts/bench.tcl`, `scripts/loop.tcl`).
65. **KLU found no operating point for the driven runs at tt** once the
    damper and the base tree's odd-mode strap were in, even from Sparse's
    brf, and the runs fell back to Sparse at 2.6 times the CPU (the same
    clean-clone run: agree 39 min of ngspice time against 18, kick 29
    against 22). Cause: a singular matrix in KLU's first iterations; a
    full nodeset could not help, since KLU refuses a nodeset on a node with
    no diagonal entry (the trees' inductor-only nodes, a kit rsil beside an
    inductor). Fix: the KLU decks carry `rshunt=1e12` (2 pA at 2 V), and
    the operating point converges (tt: 23.7515 mA, as Sparse's).

66. **Bench `loop` hung at slow_hot** (the clean-clone run of commit
    0453607: not finished after 20 minutes). Cause: the operating point of
    cb_bias's loop in search mode, the cell off, failed dynamic and true
    gmin stepping and source stepping with the new networks, and ngspice's
    transient operating point never ended. Fix: the loop decks carry
    `rshunt=1e12`, and the operating point converges by gmin stepping in
    2 s; 99.6 and 60.6 deg at slow_hot, 85.8 and 59.5 deg at tt (bench
    `loop`, scratch runs of 2026-12-23 05:40).

67. **The gain collapsed with slow HBTs and fast capacitors** (crossing
    ss_bcs_hot: S21 at 73 GHz 3.27 dB against 6, flatness 0.72 dB, mu
    1.028; bench `sp` of `signoff/crossings.toml`, 2026-12-23). Cause:
    every cap_cmim moves by 10 % with the capacitor corner whatever the HBT
    corner, the core's input is 0.6 + j8.2 ohm (Q about 13), and the
    networks had been searched only where the capacitor corner follows the
    HBT corner, so they leaned on that pairing: with the networks'
    capacitors alone at bcs the gain fell from 8.65 to 3.31 dB (the series
    block at the manifold alone cost 2.7 dB), with the core's own
    capacitors (each finger's 200 fF ballast) alone at bcs by 0.18 dB
    (`scripts/match_search.py` on bench `core_s`). A lossless L-C network
    that gives the core -j8.2 ohm stores at least that reactance's energy
    in its capacitors, so a 10 % corner moves the tuning by at least
    0.8 ohm against 0.6 ohm of resistance. Attempts, each searched at the
    five corners and both crossings: (1) the same networks within a factor
    of 2-3 of their sizes: 3.73 dB at the crossing; (2) a large DC block,
    one low-pass section in, two gentle sections out: 6.05 dB at the
    crossing in bench `sp`, every locked row met, but the stabilised core
    of bench `mag` fell to K = 0.16 at tt and -0.29 at fast_hot (its
    damping at 73 GHz was the loss of match_in's coils) and the model's
    OP1dB at slow_hot to 5.02 dBm (the load 10 % off the load line);
    (3) the same with K >= 1.05, the load within 3 % and S21 >= 8.05 dB at
    the locked corners: **4.96 dB** at the crossing, flatness 1.29 dB, mu
    1.027. Kept (3): every row holds at every corner, the crossing's load
    conductance is within 8 % of slow_hot's (it was 30 % off), and the
    crossing's gain stays listed in `signoff/pending`. The transistors'
    OP1dB, both listed: 3.79 dBm at the crossing (bench `compress`), and at
    slow_hot 3.74 dBm against 4.00 dBm on the former networks of the same
    core (bench `agree`, runs of 2026-12-23).
68. **The networks' search read the flatness 0.3 dB low** (attempt 2 of
    note 67: model 1.75 dB, bench `sp` 2.04 dB at slow_hot). Causes:
    bench `core_s` took 796 points over 1-200 GHz, 0.2503 GHz apart, so the
    band's edges fell between points where the gain falls 0.5 dB/GHz; and
    a 2u/8.43u rppd damper read 891 - j541 ohm at 73 GHz against the
    model's 1.22 kohm (substrate capacitance). Fix: 797 points (0.25 GHz),
    and the damper held to 4 um or less; bench `sp` still reads the
    flatness 0.1-0.15 dB above the model at the slow corners, which the
    search's limit of 1.76 dB leaves room for.
69. **The model's operating point at code 10 failed** (the clean-clone
    runs of 2026-12-24): at fast_hot every gmin and source stepping failed
    on the plain deck; with `rshunt=1e12` added, the same failure came at
    tt instead, where the plain deck converges. Cause: not found; both
    fail at the same CB device (x28 of segment 1), on the networks searched
    for the crossing (the former networks converged plain at both). Fix: bench `model` (and `agree`, which calls it)
    tries the plain deck first and, where it fails, again with rshunt;
    model at tt 8.26 dBm, fast_hot 8.88 dBm (CI-173991f).

## Open (listed in signoff/pending)

- The 2 x 2 block of the core is a floor plan for its straps' lengths; its
  trees' inductances come from a microstrip formula, with no EM run.
- The DAC's bit sources are m = 2^k copies, which share one mismatch draw.
- S21 at 73 GHz with slow HBTs and fast capacitors (crossing ss_bcs_hot):
  4.96 dB against 6 after three attempts (note 67).
