# Review table

Each finding of the design review of the plan (architecture revision 1, R1-R10)
and each case of the second review of the plan, with the test or run that shows
it closed, and its status. Rows of `signoff/eband_pa.toml` named `r1_...` to
`r10_...` are the project's own (not locked). Figures are from the CI run
named in the README's table (`signoff run signoff/eband_pa.toml` inside
`make test`), unless a run is named beside them. Everything is judged on the
schematic: the core is not drawn yet.

## Design review (R1-R10)

| # | Finding | Test or run | Figure | Status |
|---|---|---|---|---|
| R1 | The DAC could not reach the target: Qref had no ballast | Qref (`pa_ref`) is a finger copy with the same Rb and Cb, fed through Rfeed's copy; rows `r1_cal_code` (final code within 2..29) and `r1_cal_err` on bench `cal` at the five corners; `iq_before_cal` reports the reset-code error | final code 16 at all five corners; CAL_ERR low; reset-code error 0.03-0.24 % (CI-3b724e7) | closed at the five corners (schematic) |
| R2 | No DAC headroom at slow_cold | the helper's Vbe left the DAC's path (an hv NMOS on Qref's collector drives a PMOS mirror); row `r2_dac_margin` on bench `dac_margin` at slow_cold, code 31: the highest output voltage at which the DAC holds its current within 0.5 %, less the loop's v(qc); `cal` at slow_cold ends mid-range | margin 0.503 V at slow_cold: v(qc) 0.906 V, the DAC holds its current to 1.409 V (CI-3b724e7) | closed (schematic) |
| R3 | The tracking budget was one sigma at tt | Nr = 4 replica fingers, one a segment, x = IB*Rb/Vt = 2.8 at fast_hot (Rb about 150 kohm of rppd); rows `iq_after_cal_mismatch` (locked, 10 seeds at five corners) and `r3_tracking_sigma` (sigma of Iq/(10 Irep) - 1 over the seeds, reported) on bench `cal` | worst of 50 samples 3.77 % (fast_cold, seed 8); tracking sigma tt 1.24 %, slow_cold 1.12 %, slow_hot 0.88 %, fast_cold 1.86 %, fast_hot 1.47 % (CI-3b724e7) | closed on the schematic (limit 6 %) |
| R4 | The base ballast damps nothing from 1 to 200 GHz | the stabiliser trap in `match_in` (RST-LST-CST, 5.2 GHz) and the damping branch across the supply decoupling in `match_out`; locked row `mu_min` (bench `sp`) at five corners, and row `r4_mu_sweep` (bench `sp_sweep`: L_cbb and L_emit at 0.5, 1, 1.5 times their estimates, fast_cold) | mu_min 1.003 at fast_cold (bench sp); sweep 0.948 (L_cbb 4 pH, L_emit 0.5 pH), 0.958-0.963 with L_emit 1.5 pH (CI-3b724e7) | open: the sweep misses (signoff/pending) |
| R5 | The gain budget closed at 5.5 dB before extraction | row `r5_mag` on bench `mag`: the core's MAG (MSG where K < 1) at 73 GHz at tt and slow_hot; locked row `gain_73ghz` at five corners | MSG 18.8 dB at tt (K = 0.54), MAG 16.0 dB at slow_hot (K = 1.04); gain_73ghz 6.80 dB at slow_hot (CI-3b724e7) | closed on the schematic; extraction pending (no layout) |
| R6 | Nothing tied the search to VCC | POR_N is the supervisor's power-good; rows `r6_vcc_first_iq`, `r6_vcc_first_code` (bench `cal_vcc_first`: VDDL rises 100 ns after VCC is up) and `r6_por_pulse_iq`, `r6_por_pulse_cycles` (bench `cal_por_pulse`: POR_N low for 40 ns in mid-search) at tt; bench `cal` itself has VDDL first; the level shifters hold out = 0 while VDDL is absent (bench `lvl_shift_tr`, its designer's runs) | VCC first: Iq 0.15 %, code 16; POR_N pulse: Iq 0.15 %, 25.9 cycles from the second rise (CI-3b724e7) | closed at tt |
| R7 | A search ending on a range end raised DONE silently | `pa_cal` raises CAL_ERR and keeps DONE low on a final 00000 or 11111; the Icarus test `tests/pa_cal_tb.sv` (bench `logic_bench`) has targets at and beyond both range ends | logic_bench failures = 0 (2234 checks) | closed in the logic; the planted fault is pending |
| R8 | CB breakdown and avalanche under drive | push-pull `cb_bias` (MP sources, MN sinks a standing 0.2 mA); its AC ground has no series R, the damping in a parallel R-C branch | - | not built yet: `make compress` (signoff/pending) |
| R9 | The model's AM-AM came from a DC transfer that sees Rb | - | - | not built yet: `make model` (signoff/pending) |
| R10 | Comparator offset had no size behind it | input pair 200/3 um (600 um^2 each, above the 400 um^2 of the finding); row `r10_cmp_offset` on bench `cmp_offset`: sigma of the input-referred offset over 10 seeds at tt | sigma 0.665 mV over 10 seeds at tt (CI-3b724e7) | open: 1 mV at 2 sigma is missed (signoff/pending) |

## Second review of the plan

The three cases were read against the plan and checked by the shortest run
that shows each. Each held for the plan, and each is fixed in this first cut.

| Case | What held | Fix | Run that shows it | Status |
|---|---|---|---|---|
| 1. The core's manifolds had no inductance | Yes: a 44-finger row with a centre feed put the outer fingers 36 pH further out; the core's MAG at 73 GHz fell from 19 dB to 7 dB and K rose to 11.7 (scratch runs of the core's S-parameters) | four segments (`pa_cell`, 10 power + 1 replica finger) in a 2 x 2 block joined in `pa_core` by an H-tree of estimated inductances on the base, collector and CB-rail manifolds, with L_emit per segment; every RF row is judged on that netlist | bench `mag`: MSG 18.8 dB at tt; bench `sp` at five corners | fixed (schematic with estimates; the EM run of the drawn core is pending) |
| 2. Constant coil resistance added false damping below the band | Yes: a 100 pH coil had Q = 1 at 5 GHz instead of about 5 | `coil`: an R-L ladder gives R73*sqrt(f/73 GHz) from 1 to 73 GHz (0.12, 0.26, 0.56, 1.00 times R73 at 1, 5, 20, 73 GHz), and R73 at DC for the supply drop | scratch check of the coil alone; every `sp` run uses it | fixed |
| 3. The follower helper needed its gate above VCC at slow_cold | Yes: at 1.9 V an npn follower's base would need about 1.9 V for VBIAS near 1.1 V | `bias_mirror`: an hv NMOS whose gate is Qref's collector drives an hv PMOS mirror that sources vb; loop compensated (CC 50 pF with RZ at qc, returned to VCC) | row `r2_dac_margin`; bench `cal` at five corners (Iq within 0.26 % at every corner and 3.77 % over every seed (CI-3b724e7)) | fixed |
