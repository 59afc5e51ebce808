# eband_pa

eband_pa is a single-stage class-A cascode power amplifier for the 71-76 GHz
band of a point-to-point backhaul link chip, in IHP SG13G2. It sets its own
bias at power-up: a 5-bit bias DAC trims the current of Qref, a copy of one
power finger; a PMOS mirror loop copies Qref's base drive onto the forty
power fingers and onto eight replica fingers; a continuous-time comparator
holds the replica's current against your 25 uA reference; a SAR search in
SystemVerilog picks the code, raises DONE, and DONE turns the amplifier on.
The power core (`pa_cell`, `pa_ref`) is drawn, and every row below is judged
on its extracted netlist. OP1dB, Psat and PAE come from a real-number
SystemVerilog model fitted on that extracted core at each corner; its
datasheet is `doc/datasheet.md`.

## Block diagram

```
 VCCPA ─ LFEED ─ LCH ─┐ (match_out)                           VCC ─ Rs ─┐ (cmp)
 RFIN ─ match_in ─ brf (H-tree) ─ 4 segments (pa_cell): 10 power fingers ─ cout ─┼─ match_out ─ RFOUT
                 │                each Rb (rhigh) ‖ Cb ─ CE ─ CB; CB bases on vcb  │
   stabiliser ───┘                2 replica fingers on brep, CB bases on vcbr ─ crep ─▶ cmp
 bias_mirror: MN1 (gate qc) ─ PMOS mirror ─ vb ─┬─ RF ─────── brf   (never switched)
                                                ├─ RF·N/Nr ── brep
                                                └─ RF·N ───── Qref (pa_ref), collector qc ◀─ bias_dac
 cb_bias: vcb regulated while EN is high (run), vcbr while SEARCH is high (off, search, error)
 pa_cal (SAR, 1.2 V, 50 MHz) ◀─ CMP;  ─▶ CODE[4:0] ─ 5 lvl_shift ─▶ bias_dac;  DONE ─ lvl_shift ─▶ EN, SEARCH
```

## Ports

| Pin | Direction | What you connect |
|---|---|---|
| `rfin`, `rfout` | RF | 50 ohm, AC-coupled inside |
| `vcc` | supply | 1.9-2.1 V: the bias blocks and the replica |
| `vccpa` | supply | 1.9-2.1 V: the power cell alone (meter Iq here) |
| `vddl` | supply | the logic's 1.08-1.32 V rail |
| `vss` | ground | |
| `iref` | input | 25.0 uA sourced into the pin; the pin sits at 1.02-1.26 V, so a source that ends its compliance 0.4 V below VCC serves |
| `clk` | input | 50 MHz on the VDDL rail |
| `por_n` | input | your supervisor's power-good: high once VCC >= 1.9 V and VDDL is up; every rise reruns the search |
| `done` | output | calibration done, amplifier on |
| `cal_err` | output | the search ended on 00000 or 11111; the amplifier stays off |

## Operating modes

| Mode | When | Power fingers | Replica |
|---|---|---|---|
| off | POR_N low | off (vcb low) | on |
| search | POR_N high, DONE low | off | on at the code |
| run | DONE high | on at the code | off (vcbr low) |
| error | CAL_ERR high | off | on |

Only the two common-base rails switch; every base feed stays connected, so
the bias loop sees one load in every mode.

## Results

Figures from one run, named **CI-173991f** below: `.ci/run` on a clean
clone of commit 173991f with an empty HOME, 2026-12-24 01:42-02:12. Its
`signoff run signoff/pa_cell.toml` ended **SIGNOFF PASS** (DRC, LVS and
extraction of the drawn core). Its `signoff run signoff/eband_pa.toml`
ended **SIGNOFF OPEN**: every item passed but two rows, kick_decay and
model_vs_transient, listed in `signoff/pending`, and all three planted
faults were caught. Only SIGNOFF PASS is a sign-off. Every row is on
the extracted `pa_cell` and `pa_ref`, each on its drawn ground plane; the
H-trees are the drawn straps' inductances from a microstrip formula over
that plane, heights from the kit's layer stack. "Worst" is over the five
corners (tt; slow_cold, slow_hot: ss, wcs, 1.9 V; fast_cold, fast_hot: ff,
bcs, 2.1 V; -20 / 27 / 85 C).

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Small-signal gain at 73 GHz | >= 6 dB | 10.91 dB | 8.11 dB (slow_hot) | met |
| Gain variation 71-76 GHz | <= 2 dB | 0.59 dB | 1.88 dB (slow_hot) | met |
| Stability factor mu, 1-200 GHz | > 1 | 1.029 | 1.027 (fast_hot, fast_cold) | met |
| mu, least local minimum above 2 GHz (own row) | > 1 | 1.147 | 1.141 (slow_hot) | met |
| mu with L_emit and L_cbb at 0.5-2 times the drawn estimates (own rows, fast_cold) | > 1 | - | 1.027 least, 1.029 least local | met |
| Iq after calibration | within 6 % | 1.04 % | 1.22 % (slow_hot) | met |
| Iq after calibration, 10 seeds at every corner | within 6 % | 3.48 % (seed 9) | 5.49 % (slow_hot, seed 9) | met |
| Iq after calibration, 30 seeds at fast_cold (own row) | within 6 % | - | 4.64 % (seed 9) | met |
| Iq before calibration (reset code), reported | none | 1.02 % | 1.35 % (slow_hot); 12.7 % worst seed (fast_cold, seed 6) | reported |
| Calibration done, Iq within 2 % | <= 40 cycles | 28.2 | 28.2 (tt) | met |
| DC power, both rails, at typical | <= 60 mW | 51.2 mW | - | met |
| Bias-loop phase margin, search and run mode | >= 45 deg | 86.1 deg | 54.5 deg (fast_cold) | met |
| CB-rail regulator phase margin, whole amplifier | >= 45 deg | 59.5 deg | 57.0 deg (fast_hot) | met |
| Iq after calibration, 10 us supply ramp | within 6 % | - | 1.22 % | met |
| Cell's peak current while DONE is low (own row) | <= 0.5 mA | 0.122 mA | 0.128 mA (slow_cold) | met |
| Cell's peak in the 200 ns after DONE (own row) | <= 1.1 x final | 1.005 | 1.005 (fast_cold) | met |
| Brown-out: Iq after the new search; cell while POR_N low (own rows, tt) | 6 %; 0.5 mA | 1.04 %; 0.117 mA | - | met |
| Kick decay, idle and +4 dBm (own row, tt and fast_cold) | >= 20 dB | -7.61 dB (+4 dBm); 108.3 dB idle | -7.61 dB (tt, +4 dBm) | **missed** (pending): floor against floor |
| Finger against finger, idle (own row, tt and fast_cold) | >= 20 dB | 87.5 dB | 87.5 dB (tt) | met |
| OP1dB at 73 GHz (model) | >= 5 dBm | 8.26 dBm | 5.88 dBm (slow_hot) | met; the transistors miss at slow_hot (pending) |
| Model against stepped transient, tt | within 1 dB | 1.21 dB | - | **missed** (pending) |
| Saturated output power (stretch) | >= 8 dBm | 11.87 dBm | 9.98 dBm (slow_hot) | met |
| PAE at OP1dB (stretch) | >= 10 % | 11.95 % | 6.90 % (slow_hot) | **missed** (pending) |
| Stabilised core's K and MAG at 73 GHz (own rows) | K > 1; MAG >= 12 dB | K 1.75, 19.6 dB | K 1.52 (fast_cold); 14.84 dB (slow_hot) | met |
| Logic bench failures | 0 | 0 | - | met |
| Logic flow: setup, hold slack | >= 0 ns | 1.64 ns; 0.13 ns | - | met |
| Logic flow: DRC markers | 0 | 0 | - | met |

Under +4 dBm the base tree's odd-mode strap leaves the 10 fC kick's tone
(1.15 uV at tt, 1.2-3 ns) under the floor that reltol 1e-4 leaves in the
segment differences (1-10 uV), so the kick row reads floor against floor;
on earlier networks, without the strap, the pairs' mode rang at
120-458 uV and decayed by 39-41 dB (scratch runs of 2026-12-23). The
agree row: the transistors' OP1dB at tt is 7.06 dBm, the model's 8.26 dBm
(bench `agree`, CI-173991f).

The networks are matched to the extracted core; the schematic alone, with
no wiring capacitance, is not run again for them (5.21 dB at slow_hot on
the former networks, run of 2026-12-22 05:43).

The kick row reads the kicked finger's segment against the other three
in one run (failure note 53). Under drive it reads the solver's own points
on a 0.1 ps grid: on the 1 ps grid of CI-665fe72 the carrier's 39th
harmonic (2847 GHz) folded to 153 GHz and read as a tone that grew
(failure note 60).

Bench `kick_finger` sees one finger against its neighbours, which the
extracted cell cannot (each manifold is one node there): every segment
becomes a hand-written ladder of its fingers on the drawn manifolds
(`spice/pa_seg_ladder.spice`), and segment 1's outer finger is kicked and
read against its centre finger. Idle, the kick falls to the solver's floor
by 3 ns: 87.5 dB at tt and 89.0 dB at fast_cold (CI-173991f, about 80 s
of CPU a corner); with the manifolds' inductance halved and doubled,
86.8-105.3 dB (scratch runs of 2026-12-23 02:44-02:58, before this
round's networks). Under +4 dBm the kick's tone between the fingers is
within 20 dB of the floor that reltol 1e-4 leaves between a kicked run
and its unkicked twin (18.72 dB at tt, the same scratch runs): listed.

The project's own rows (design review, `doc/design_review.rst`), CI-173991f:

| Row | Limit | Figure |
|---|---|---|
| r1_cal_code, r1_cal_err | code 2..29, CAL_ERR low | code 16 at every corner without mismatch; 5..25 over the seeds |
| r2_dac_margin (slow_cold, code 31) | >= 0 V | 0.479 V (the budget's 0.5 V is not reached) |
| mirror_headroom (slow_hot, code 31) | >= 0.25 V | 0.408 V |
| r3_tracking_sigma, reported | - | 1.86 % at the worst corner (fast_cold) over 10 seeds; 1.55 % over 30 seeds at fast_cold |
| r4_mu_sweep, r4_mu_local_sweep (fast_cold; L_emit and L_cbb at 0.5, 1, 2 times) | > 1 | 1.0267, 1.0287 |
| r5_mag, r5_k73 | >= 12 dB; K > 1 | 14.84 dB at slow_hot (K = 3.16), 19.64 dB at tt (K = 1.75); least K 1.52 (fast_cold): the core with match_in and its feed (the bare core has K < 1) |
| r6 (VDDL after VCC; POR_N pulse), tt | 6 %, code 2..29; 40 cycles | 1.04 %, code 16; 28.2 cycles |
| r10_cmp_offset, 10 seeds at tt | sigma <= 0.5 mV | 0.405 mV |
| cmp_iref_headroom (VCC less the pin) | >= 0.4 V | 0.640 V (slow_cold); the pin sits at 1.02-1.26 V |
| cmp_pair_sat, cmp_delay, cmp_trip | >= 50 mV; <= 40 ns; +-0.2 % | 65.1 mV (slow_hot); 36.0 ns (fast_hot); -0.073 % (slow_cold) |
| cmp_vref_settle | <= 0.1 mV at 80 ns | 0.038 mV (slow_hot) |
| cb_block_pm, cb_sink, cb_sink_r, cb_iq_settle | 45 deg; 100 uA; 100 uA; 100 ns | 57.1 deg; 141 uA; 131 uA; 49.3 ns (worst corners) |

## The model

`make model` fits the envelope model (`model/pa_env.sv`) on the extracted
core at each corner (`scripts/model.tcl`): the operating point and S21 at
the calibrated code, S21 at codes +-6 (AM-PM against bias current), the
segments' collector load, the base node's capacitance and feed, the DC
family of the power finger with its base forced behind the ballast (R9),
isothermal and 10 K warmer, and a thermal step. The model then runs each
input power alone from the operating point for 60 ns, in steps of
100 ps. Figures of bench `model` in CI-173991f:

| Corner | OP1dB | Psat | PAE at OP1dB | Gain | OP1dB over 12-13 ns |
|---|---|---|---|---|---|
| tt | 8.26 dBm | 11.87 dBm | 11.95 % | 10.79 dB | 8.85 dBm |
| slow_cold | 7.20 dBm | 10.83 dBm | 9.89 % | 10.66 dB | 8.12 dBm |
| slow_hot | 5.88 dBm | 9.98 dBm | 6.90 % | 8.91 dB | 6.20 dBm |
| fast_cold | 9.52 dBm | 14.12 dBm | 15.01 % | 11.98 dB | 9.72 dBm |
| fast_hot | 8.88 dBm | 13.92 dBm | 12.98 % | 11.26 dB | 9.38 dBm |

Each fit reads the operating point at three codes; where the plain deck
finds none (code 10 at fast_hot), it is run again with `rshunt=1e12`
(failure note 69).

The fit's residuals at tt, as of CI-665fe72 (not read again on this
round's core): AM-PM line 0.06 deg, the thermal coefficient's spread
0.063 mV/K, the anchor's base offset 0.09 mV, the base node's capacitance
spread 0.14 %, the thermal step's time constant 0.6 %.

Against the transistors at tt (bench `agree`: a small-signal point and two
amplitudes 1.5 dB apart around the model's Pin1dB, 13 ns each from the
calibrated operating point, read over 12-13 ns; CI-173991f), the
transistors' OP1dB is 7.06 dBm at Pin -2.99 dBm, 1.21 dB under the model's
settled 8.26 dBm (8.85 dBm over the same 12-13 ns, 1.80 dB away): the
locked row misses and is listed in `signoff/pending`. On the two former
networks the two were 1.57 dB (CI-5d787a0) and 0.14 dB (CI-665fe72)
apart; the fit does not follow the networks searched on the drawn core
(design review T4, not built yet). The check of the
setting (bench `agree_check`, 0.035 dB, run of 2026-12-22 16:55-17:38) was
not run again.

The bias loop's model (`model/bias_loop.sv`, driven by the real pa_cal)
over 1000 seeds at each corner (`make cal-seeds`, 2026-12-22; fitted by
bench `cal_model`):

| Corner | Iq error before, sigma (worst) | after, sigma (worst) | Tracking sigma | Dies past 6 % or in CAL_ERR |
|---|---|---|---|---|
| tt | 3.50 % (17.8 %) | 1.27 % (4.34 %) | 1.16 % | 0 |
| slow_cold | 3.05 % (15.9 %) | 1.11 % (4.31 %) | 0.99 % | 0 |
| slow_hot | 2.81 % (13.6 %) | 1.05 % (3.27 %) | 0.90 % | 0 |
| fast_cold | 5.12 % (26.9 %) | 1.85 % (6.81 %) | 1.75 % | 4 (3 past 6 %, 1 CAL_ERR) |
| fast_hot | 4.54 % (23.5 %) | 1.65 % (5.75 %) | 1.54 % | 0 |

Beside it, 100 transistor seeds of the amplifier held at code 16 (scratch
runs of 2026-12-22) give a tracking sigma of 1.10 % at tt and 1.63 % at
fast_cold, and an Iq sigma before calibration of 3.45 % and 4.92 % (on the
networks of that day); CI-173991f's 10 seeds give 1.27 % and 1.86 %
(r3_tracking_sigma). Each kit capacitor and resistor takes its own
mismatch draw, and the networks now hold three more of them than in
CI-5d787a0, so a seed need not draw the die it drew there: seed 9
ends 5.49 % from the target at slow_hot (code 24), the worst of the 50
seeds that CI runs, and 4.64 % at fast_cold.

## Compression and R8

`make compress` sweeps the extracted amplifier at each corner: 13 ns an
amplitude from the calibrated operating point (KLU, gear, 0.2 ps, reltol
1e-4), 3 dB steps from -7 dBm to saturation, each read over 12-13 ns; the
record is `doc/compress.md` and `doc/compress_CORNER.csv` (runs of
2026-12-22 15:41-17:52), 50-70 min of CPU a corner. **That record predates
this design** (the ground plane, the trees' corrected heights, the
networks searched again, the damper and the base tree's odd-mode strap)
and was not run again; its figures below are the former design's, beside
the model's figures of that time (bench `model`, CI-665fe72):

| Corner | Gain | OP1dB, transistors | OP1dB, model | Psat, transistors | PAE at OP1dB, transistors |
|---|---|---|---|---|---|
| tt | 11.71 dB | 6.81 dBm | 6.96 dBm | 12.00 dBm | 8.2 % |
| slow_cold | 11.93 dB | 6.56 dBm | 7.05 dBm | 10.87 dBm | 8.3 % |
| slow_hot | 9.42 dB | **4.51 dBm** | 6.05 dBm | 9.44 dBm | 5.1 % |
| fast_cold | 13.54 dB | 9.64 dBm | 8.68 dBm | 12.85 dBm | 13.6 % |
| fast_hot | 11.19 dB | 7.57 dBm | 7.84 dBm | 12.30 dBm | 8.8 % |

The transistors miss the OP1dB limit at slow_hot, where the model reads
6.05 dBm, 1.54 dB high: there the cell's current falls a little with drive
(23.8 to 23.1 mA), where at tt it rises by 5 %, and the model holds
neither (failure note 47). The sign-off judges the model, as the
specification asks; the miss stands in `signoff/pending`. Bench `agree`
at slow_hot reads the same 4.51 dBm, and 4.67 dBm with the output DC
block at 0.2 pF in place of 6 pF (scratch runs of 2026-12-22, failure
note 50).

On this design's networks the transistors' OP1dB was read at slow_hot
and at the crossing ss_bcs_hot (runs of 2026-12-23, outside CI); the
sweep at slow_hot was stopped after three points, since KLU found no
operating point there and Sparse costs about 25 min a point:

| Where | Run | Gain | OP1dB, transistors | OP1dB, model |
|---|---|---|---|---|
| slow_hot | bench `agree`, 23:22 (two points around 1 dB of compression) | 8.02 dB | **3.74 dBm** | 5.88 dBm |
| slow_hot, the former networks on the same core (commit 8a01dd2) | bench `agree`, 23:53 | 8.59 dB | 4.00 dBm | 6.10 dBm |
| ss_bcs_hot | bench `compress` of `signoff/crossings.toml`, 23:14 (`doc/compress_crossing/compress.md`) | 4.91 dB | **3.79 dBm** | - |

Both miss 5 dBm and are listed in `signoff/pending`; the networks that
hold the crossing cost 0.26 dB of it at slow_hot. KLU's operating point
fails at slow_hot with either networks. At ss_bcs_hot the
sweep had not saturated by +14 dBm of drive (8.69 dBm out), so it gives
no Psat.

At fast_hot and Psat the CB device's Vce peaks at 2.27 V, past the model
card's vce_max 1.6 V (R8); Vcb peaks at 1.68 V; one CB device's base
current stays forward, 2.64 uA; the vcb rail carries 833 uA through L_cbb
and sags by 103 mV. The seeded kick at Psat decays by 40.0 dB. At +11 dBm,
3 dB past Psat's drive, Pout collapses to 7.9 dBm (failure note 49): the
half-carrier mode of the base tree that bench `overdrive` now reads
(failure note 63).

## Stability against the drawn return, and overdrive

The segment and Qref sit on a solid Metal1 ground plane, each emitter
going into it through its own Metal2 strap and via1; the block's plane
joins the segments over their width. `layout/pa_core.tcl` computes the
return from the drawn straps and vias (Grover, *Inductance Calculations*)
and prints it: **L_emit 0.241 pH a segment** (`pa_core` takes 0.25 pH).
The straps' heights come from the kit's layer stack. At twice that return
mu fell to 0.94 at 78-80 GHz at fast_cold (failure note 59): a 410 ohm
rppd damper behind 63 fF at the base manifold, and networks searched on
the drawn core at the five corners and both crossings of transistors with
passives (`make networks`, `scripts/match_search.py`), hold mu with L_emit
and L_cbb at 0.5 and 2 times their estimates. Figures in the table above.

## Matching networks and the capacitor corner

Every cap_cmim moves by 10 % with the kit's capacitor corner, whatever
the HBT corner, and the core's input is 0.6 + j8.2 ohm at 73 GHz (Q about
13): a lossless L-C network that tunes it stores at least that reactance's
energy in its capacitors, so a 10 % capacitor corner moves the tuning by
at least 0.8 ohm against 0.6 ohm of resistance. With slow HBTs and fast
capacitors (crossing ss_bcs_hot) **the gain misses 6 dB: 4.96 dB at
73 GHz** (row `x_gain_73ghz` of `signoff/crossings.toml`, pending; flatness
1.29 dB and mu 1.027 hold there). The networks were searched at the five
corners and both crossings at once, and give that crossing as much gain
as the other rows leave: S21 >= 8 dB at every locked corner, K >= 1.05
and MAG >= 12.5 dB of the stabilised core (rows `r5_k73`, `r5_mag`; its
only damping at 73 GHz is the loss of match_in's coil and of the feed's
choke), and the load line at the collectors within 3 % at slow_hot (the
model's OP1dB). A search that let those go reached 6.05 dB at the
crossing, with K of the stabilised core at 0.16 at tt and the model's
OP1dB at slow_hot at 5.02 dBm (failure note 67). The networks:

| Network | From the pin | Elements |
|---|---|---|
| `match_in` | RFIN | shunt 93 fF, series 16.0 pH, shunt 0.20 pF, series 0.60 pF to the base manifold; there the stabiliser (1.4 ohm, 400 pH, 2.33 pF) and the damper (410 ohm behind 63 fF) |
| `match_out` | collector manifold | the feed (9.9 pH to 4.6 pF, 98 ohm with 3.0 pF, 100 pH to VCCPA), series 36.3 pH, shunt 0.14 pF, series 107 pH, shunt 63 fF, series 65.4 pH, 3.6 pF to RFOUT |

The load at the collector manifold's centre is 125 - j248 mS at slow_hot
and 116 - j243 mS at ss_bcs_hot (`scripts/match_search.py evaluate`). The
input is left mismatched at the fast corners (S11 about -2 to -3 dB at
73 GHz), which flattens their gain. The networks are lumped models, not
drawn, and their sizes are exact: 3 % on any one capacitor moves the gain
at 73 GHz by up to 0.19 dB and the flatness by up to 0.27 dB, to 2.05 dB
at fast_cold with match_out's first shunt 3 % large (the search's model,
`scripts/match_search.py`, on bench `core_s`).

Under +11 dBm the segment pairs broke into a half-carrier mode on the base
tree; a 10 ohm resistor on a 71.2 pH strap between the base tree's pair
nodes damps it (failure note 63). `make overdrive` runs bench `overdrive`
(+11 dBm available for 15 ns, a 10 fC kick at 1 ns, then no drive for
200 ns; 30-40 min of CPU a corner, outside CI) at fast_hot and fast_cold
and writes `doc/overdrive.md`:

| Corner | Largest odd-mode tone | Its decay, kick to 12-15 ns | Iq back within 2 % after the drive | CPU |
|---|---|---|---|---|
| fast_hot | 14 uV (the kick's own 4.7 uV at 1.2-3 ns; without the strap 0.46 V) | -2.57 dB, read at the solver's floor of about 10 uV | 43 ns | 23 min (KLU) |
| fast_cold | 0.64 mV (the kick, 1.2-3 ns) | 39.72 dB | 60 ns | 43 min (Sparse) |

(`doc/overdrive.md`, runs of 2026-12-23 04:17-05:03 on commit 0453607's
design.) At fast_hot no mode rises above the floor that reltol 1e-4 leaves
under +11 dBm, so the decay figure there measures that floor, not a mode;
the sign-off does not run the bench (listed in `signoff/pending`). Just
after the drive the cell carries 10 mA, its bases pulled down by the
rectified drive, and the bias loop brings it back.

## The logic's flow

`make flow` (and bench `logic_flow`) runs OpenROAD-flow-scripts on
`rtl/pa_cal.sv` at 50 MHz, timed at the kit's slow and fast Liberty corners
with a 5 % derate, then the kit's KLayout filler over the die and the
flow's KLayout DRC. The power grid (`flow/pdn.tcl`) is the kit's with its
TopMetal2 ring 7 um wide, so that the block alone meets the kit's global
TopMetal2 density. Bench `logic_flow` in CI-665fe72:

| Figure | Value |
|---|---|
| Die | 152.6 um square (37.5 um core margin, for fill) |
| Worst setup slack, both corners | 1.64 ns |
| Worst hold slack | 0.13 ns |
| DRC markers | 0 (TopMetal2's global density 27.8 %, against 24.2 % with the kit's ring: scratch runs of `flow/run.sh`, 2026-12-22) |
| Logic power, fast corner | 0.089 mW (OpenSTA's default activity) |

Runs outside CI, recorded here (`make crossings`, 2026-12-23 22:35, the
extracted core): each block's shortest bench, `cal` and `sp` at three
crossings of the specification's ranges. The fourth named crossing, ss with
slow passives at 1.9 V and -20 C, is the locked corner slow_cold. `make
test` judges the `sp` rows there too (`signoff/crossings.toml`: gain at
73 GHz, flatness, mu and its least local minimum).

| Crossing | cal: Iq error, code | sp: gain, flatness, mu local | cmp_start: settle at 80 ns, pin headroom | cb_bias: sink, Iq settle | dac_start: settle | lvl_shift_tr: out with VDDL absent |
|---|---|---|---|---|---|---|
| ff, bcs, 1.9 V, 85 C | 0.08 %, 17 | 9.99 dB, 1.09 dB, 1.150 | 0.0002 mV, 0.88 V | 183 uA, 44.7 ns | 46 ns | 0.04 uV |
| ss, bcs passives, wcs HBT, 1.9 V, 85 C | 1.49 %, 16 | **4.96 dB: the gain misses 6 dB**, 1.29 dB, 1.150 | 0.007 mV, 0.77 V | 164 uA, 34.4 ns | 46 ns | 3.7 nV |
| ff, wcs passives, bcs HBT, 2.1 V, -20 C | 0.71 %, 16 | 15.2 dB, 1.67 dB, 1.143 | **0.53 mV**, 0.95 V | 191 uA, 61.8 ns | 70 ns | 0.07 nV |

Two blocks miss, both listed in `signoff/pending`: the gain with slow HBTs
and fast capacitors (the section on the matching networks above), and the
comparator reference's settling at 80 ns with fast transistors and slow
passives (settled at 90 ns; calibration there still ends within 0.71 %).

CI's time: `.ci/run` prints the wall time of `make test` and the CPU time of
all it ran. CI-173991f, on 8 cores with nothing else running: 30 min 13 s
wall, **122.1 min** of user and 1.4 min of system CPU, under the 150 min
that keeps CI within 120 minutes on 2 cores (CI-5d787a0: 144.7 min).
The rows at the crossings (`make signoff-crossings`, bench `sp` at three
crossings) took 28 s of wall time. KLU's operating point, mended with rshunt
(failure note 65), keeps agree and kick on KLU (18.2 and 15.3 min of
ngspice time in CI-173991f), which on Sparse had cost 39 and 29 min of
ngspice time (the clean-clone run of commit 0453607). Bench `overdrive`
(23-43 min a corner) stays outside CI (`make overdrive`).

## Set-up and the two commands

On a machine of the `chip` kind (ngspice 45, xschem, Magic, KLayout, Icarus
Verilog 13, Tcl 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`):

    make typ     # draw the core, cold start at typical, calibration, S-parameters at the code
    make test    # tcltest suites, the Icarus test of pa_cal, the three sign-off runs, the datasheet, then signoff/pending

`.ci/run` installs what is missing from Debian's packages, makes
`$HOME/.xschem`, and runs `make test`. Among the tcltest suites, `tests/cold_caps.test`
clones the committed tree under a folder with capitals, builds it and
cold-starts it (bench `cal` at tt, then three ways the logic can be lost):
about 45 s of CPU. Other targets:

| Target | What it does |
|---|---|
| `make corners` | every row of the amplifier at the five corners, with the fixed-seed mismatch samples |
| `make core` | draws `pa_cell` and `pa_ref` (`layout/pa_core.tcl`), DRC, LVS, extraction, then `sp`, `cal` and `mag` on the extracted core |
| `make crossings` | each block's shortest bench, `cal` and `sp` between the corners (`signoff/crossings.toml`); outside CI (its `sp` rows also run in `make test`) |
| `make cal` | pa_cal's whole Icarus bench on the bias-loop model (`make cal-bench`: the reset test, the logic's checks, the listed misses), the model's calibration over 1000 seeds at the five corners (`make cal-seeds`, about 2 min), then the OpenROAD flow (`make flow`) |
| `make model` | the model fitted and run at the five corners (bench `model`), its agreement with the transistors at tt (`agree`, about 20 min of CPU) and the check of the transient's setting (`agree_check`, about 35 min) |
| `make compress` | compression sweeps of the extracted amplifier at the five corners, 50-70 min of CPU each, recorded in `doc/compress.md` and `doc/compress_CORNER.csv` (outside CI) |
| `make networks` | the core's S-parameters at the five corners (slow_hot also at code 15) and both crossings of transistors with passives (bench `core_s`), then the matching networks' search (`scripts/match_search.py`), which prints the present networks' figures and the sizes it finds; outside CI, about 20 min of CPU |
| `make overdrive` | bench `overdrive` at fast_hot and fast_cold, recorded in `doc/overdrive.md` (outside CI, 30-40 min of CPU a corner) |
| `make datasheet` | `doc/datasheet.md` and its plots `doc/plots/ds_*.png` from the last sign-off run (`make test` or `make signoff`), the recorded sweeps, the model's seeds and a calibration waveform at tt; `RUN_NAME=...` names the run |

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`), configured by
  `signoff/eband_pa.toml` (the amplifier, which includes the locked
  `signoff/eband_pa.limits.toml`) and `signoff/pa_cell.toml` (DRC, LVS and
  extraction of the drawn core). Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, one thread a run; XSPICE d_cosim
  with Icarus Verilog for the logic inside the cold-start benches.
- xschem, which netlists the leaves (`cells/*.sch`) into `build/xschem`.
- Magic and KLayout (the kit's PCells) for the core's layout.
- Icarus Verilog 13 for the logic and the real-number model; Tcl 8.6 with
  tcltest for the measurement procedures, the fits and their tests.
- OpenROAD-flow-scripts (`$FLOW_HOME`, platform ihp-sg13g2) and the kit's
  KLayout filler for the logic's flow.
- gnuplot (Debian's gnuplot-nox, which `.ci/run` installs) for the
  datasheet's plots.
- Python 3 with NumPy for the networks' search (`make networks`, outside
  CI).

## Tree

```
cells/      xschem leaves: pa_cell, pa_ref, cb_bias, bias_mirror, bias_dac, lvl_shift, cmp
spice/      hand-written levels: eband_pa, pa_core, match_in, match_out, coil, pa_cal_cosim, pa_cal_held;
            pa_seg_ladder (one segment finger by finger, for bench kick_finger)
rtl/        pa_cal.sv and its d_cosim wrapper
layout/     pa_core.tcl (Magic), the kit's PCells (pa_devices.py), core.mk, the plot script
benches/    the decks and Tcl commands of the sign-off, and the blocks' own benches
scripts/    bench.tcl, sparam.tcl, tone.tcl, loop.tcl, drive.tcl, compress.tcl (measurements, with
            tcltest cases); model.tcl and fit_bias.tcl (the model's fits); datasheet.tcl;
            match_search.py (the networks' search); overdrive_doc.tcl (the overdrive record)
model/      pa_env.sv, pa_sweep_tb.sv (the amplifier's envelope model), bias_loop.sv,
            cal_seeds.sv, cal.mk (the bias loop's model under pa_cal)
flow/       the OpenROAD flow of pa_cal: config.mk, constraint.sdc, run.sh, fill.py, figures.tcl
tests/      tcltest suites (all.tcl), the Icarus test of pa_cal, faults/ (planted test bugs)
signoff/    eband_pa.toml, pa_cell.toml, crossings.toml, the locked limits, pending
doc/        datasheet.md (generated), design_review.rst, failures.md, compress.md, overdrive.md, plots/
```
