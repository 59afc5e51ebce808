# eband_pa

eband_pa is a single-stage class-A cascode power amplifier for the 71-76 GHz
band of a point-to-point backhaul link chip, in IHP SG13G2. It sets its own
bias at power-up: a 5-bit bias DAC trims the current of Qref, a copy of one
power finger; a PMOS mirror loop copies Qref's base drive onto the forty
power fingers and onto eight replica fingers; a continuous-time comparator
holds the replica's current against your 25 uA reference; a SAR search in
SystemVerilog picks the code, raises DONE, and DONE turns the amplifier on.
The power core (`pa_cell`, `pa_ref`) is drawn, and every row below is judged
on its extracted netlist.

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

Figures from one run, named **CI-6e4d409** below: `.ci/run` on a clean clone
of commit 6e4d409 with an empty HOME, 2026-12-22 14:49-15:13. Its `signoff
run signoff/pa_cell.toml` ended **SIGNOFF PASS** (DRC, LVS and extraction of
the drawn core). Its `signoff run signoff/eband_pa.toml` ended **SIGNOFF
OPEN**: every item passed but the rows listed in `signoff/pending` (the
kick row at fast_cold, and the model, agree and flow rows, whose benches
were not in that run), and both planted faults were caught. Only SIGNOFF
PASS is a sign-off. Every row is on
the extracted `pa_cell` and `pa_ref`; the H-trees are the drawn straps'
inductances from a microstrip formula. "Worst" is over the five corners (tt;
slow_cold, slow_hot: ss, wcs, 1.9 V; fast_cold, fast_hot: ff, bcs, 2.1 V;
-20 / 27 / 85 C).

| Row | Limit | tt | Worst (corner) | Status |
|---|---|---|---|---|
| Small-signal gain at 73 GHz | >= 6 dB | 11.53 dB | 9.42 dB (slow_hot) | met |
| Gain variation 71-76 GHz | <= 2 dB | 0.81 dB | 0.81 dB (tt) | met |
| Stability factor mu, 1-200 GHz | > 1 | 1.026 | 1.026 (slow_cold) | met |
| mu, least local minimum above 2 GHz (own row) | > 1 | 1.109 | 1.105 (slow_hot) | met |
| Iq after calibration | within 6 % | 1.04 % | 1.22 % (slow_hot) | met |
| Iq after calibration, 10 seeds at every corner | within 6 % | 1.60 % (seed 3) | 1.87 % (fast_hot, seed 4) | met |
| Iq after calibration, 30 seeds at fast_cold (own row) | within 6 % | - | 4.25 % (seed 14) | met |
| Iq before calibration (reset code), reported | none | 1.02 % | 1.38 % (slow_hot); 8.66 % worst seed (fast_cold) | reported |
| Calibration done, Iq within 2 % | <= 40 cycles | 28.2 | 28.2 (tt) | met |
| DC power, both rails, at typical | <= 60 mW | 51.2 mW | - | met |
| Bias-loop phase margin, search and run mode | >= 45 deg | 86.9 deg | 54.7 deg (fast_cold, run) | met |
| CB-rail regulator phase margin, whole amplifier | >= 45 deg | 59.6 deg | 57.2 deg (fast_hot) | met |
| Iq after calibration, 10 us supply ramp | within 6 % | 1.04 % | 1.22 % (slow_hot) | met |
| Cell's peak current while DONE is low (own row) | <= 0.5 mA | 0.145 mA | 0.153 mA (slow_cold) | met |
| Cell's peak in the 200 ns after DONE (own row) | <= 1.1 x final | 1.005 | 1.006 (fast_cold seed 22) | met |
| Brown-out: Iq after the new search; cell while POR_N low (own rows, tt) | 6 %; 0.5 mA | 1.04 %; 0.140 mA | - | met |
| Kick decay, idle and +4 dBm (own row, tt and fast_cold) | >= 20 dB | 54.6 dB | 9.43 dB (fast_cold, +4 dBm) | **missed** (pending) |
| OP1dB at 73 GHz (model) | >= 5 dBm | - | - | not built (pending) |
| Model against stepped transient | within 1 dB | - | - | not built (pending) |
| Saturated output power; PAE at OP1dB (stretch) | >= 8 dBm; >= 10 % | - | - | not built (pending) |
| Logic bench failures | 0 | 0 (2234 checks) | - | met |
| Logic flow: setup, hold slack; DRC | >= 0 ns; 0 | - | - | not built (pending) |

The networks are matched to the extracted core: on the schematic alone,
which carries no wiring capacitance once the layout exists, the same
networks give 5.21 dB at slow_hot (`signoff sim ... sp --corner slow_hot
--schematic`, run of 2026-12-22 05:43), against 9.42 dB extracted.

The project's own rows (design review, `doc/design_review.rst`), CI-6e4d409:

| Row | Limit | Figure |
|---|---|---|
| r1_cal_code, r1_cal_err | code 2..29, CAL_ERR low | code 16 at every corner without mismatch; 9..23 over the seeds |
| r2_dac_margin (slow_cold, code 31) | >= 0 V | 0.479 V (the budget's 0.5 V is not reached) |
| mirror_headroom (slow_hot, code 31) | >= 0.25 V | 0.408 V |
| r3_tracking_sigma, reported | - | tt 0.75 %, slow_cold 0.64 %, slow_hot 0.45 %, fast_cold 1.12 %, fast_hot 0.99 % |
| r4_mu_sweep (fast_cold) | > 1 | 1.027 |
| r5_mag | >= 12 dB | 22.6 dB (MSG, K = 0.51) at slow_hot |
| r6 (VDDL after VCC; POR_N pulse), tt | 6 %, code 2..29; 40 cycles | 1.04 %, code 16; 28.2 cycles |
| r10_cmp_offset, 10 seeds at tt | sigma <= 0.5 mV | 0.405 mV |
| cmp_iref_headroom (VCC less the pin) | >= 0.4 V | 0.640 V (slow_cold); the pin sits at 1.02-1.26 V |
| cmp_pair_sat, cmp_delay, cmp_trip | >= 50 mV; <= 40 ns; +-0.2 % | 65.1 mV (slow_hot); 36.0 ns (fast_hot); -0.073 % (slow_cold) |
| cmp_vref_settle | <= 0.1 mV at 80 ns | 0.038 mV (slow_hot) |
| cb_block_pm, cb_sink, cb_sink_r, cb_iq_settle | 45 deg; 100 uA; 100 uA; 100 ns | 57.3 deg; 141 uA; 131 uA; 49.2 ns (worst corners) |

Runs outside CI, recorded here (`make crossings`, 2026-12-22 04:33, the
extracted core): each block's shortest bench, `cal` and `sp` at three
crossings of the specification's ranges. The fourth named crossing, ss with
slow passives at 1.9 V and -20 C, is the locked corner slow_cold.

| Crossing | cal: Iq error, code | sp: gain, flatness, mu local | cmp_start: settle at 80 ns, pin headroom | cb_bias: sink, Iq settle | dac_start: settle | lvl_shift_tr: out with VDDL absent |
|---|---|---|---|---|---|---|
| ff, bcs, 1.9 V, 85 C | 0.08 %, 17 | 10.8 dB, 0.52 dB, 1.112 | 0.0002 mV, 0.88 V | 183 uA, 44.5 ns | 46 ns | 0.04 uV |
| ss, bcs passives, wcs HBT, 1.9 V, 85 C | 1.49 %, 16 | 6.28 dB, 0.10 dB, 1.112 | 0.007 mV, 0.77 V | 163 uA, 34.3 ns | 46 ns | 3.7 nV |
| ff, wcs passives, bcs HBT, 2.1 V, -20 C | 0.72 %, 16 | 15.2 dB, **2.46 dB**, 1.034 | **0.53 mV**, 0.95 V | 191 uA, 61.5 ns | 70 ns | 0.07 nV |

Two blocks miss at the last crossing and are listed in `signoff/pending`:
the gain variation (the networks were searched at the five locked corners)
and the comparator reference's settling at 80 ns (settled at 90 ns;
calibration there still ends within 0.72 %).

CI's time: `.ci/run` prints the wall time of `make test` and the CPU time of
all it ran. CI-6e4d409, on 8 cores with other simulations beside it: 23 min
40 s wall, 79.6 min of user and 0.6 min of system CPU; the kick's driven
runs (KLU, about 6 min each) set the wall time.

## Set-up and the two commands

On a machine of the `chip` kind (ngspice 45, xschem, Magic, KLayout, Icarus
Verilog 13, Tcl 8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`):

    make typ     # draw the core, cold start at typical, calibration, S-parameters at the code
    make test    # tcltest suites, the Icarus test of pa_cal, both sign-off runs, then signoff/pending

`.ci/run` installs what is missing from Debian's packages, makes
`$HOME/.xschem`, and runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make corners` | every row of the amplifier at the five corners, with the fixed-seed mismatch samples |
| `make core` | draws `pa_cell` and `pa_ref` (`layout/pa_core.tcl`), DRC, LVS, extraction, then `sp`, `cal` and `mag` on the extracted core |
| `make crossings` | each block's shortest bench, `cal` and `sp` between the corners (`signoff/crossings.toml`); outside CI |
| `make cal`, `make model`, `make compress`, `make datasheet` | not built yet: each stops with that word (`signoff/pending`) |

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
- Icarus Verilog 13 for the logic; Tcl 8.6 with tcltest for the
  measurement procedures and their tests.

## Tree

```
cells/      xschem leaves: pa_cell, pa_ref, cb_bias, bias_mirror, bias_dac, lvl_shift, cmp
spice/      hand-written levels: eband_pa, pa_core, match_in, match_out, coil, pa_cal_cosim, pa_cal_held
rtl/        pa_cal.sv and its d_cosim wrapper
layout/     pa_core.tcl (Magic), the kit's PCells (pa_devices.py), core.mk, the plot script
benches/    the decks and Tcl commands of the sign-off, and the blocks' own benches
scripts/    bench.tcl, sparam.tcl, tone.tcl, loop.tcl (measurements, each with tcltest cases)
tests/      tcltest suites (all.tcl), the Icarus test of pa_cal, faults/ (planted test bugs)
signoff/    eband_pa.toml, pa_cell.toml, crossings.toml, the locked limits, pending
doc/        design_review.rst, failures.md, plots/
```
