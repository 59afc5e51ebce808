# eband_pa: a self-calibrating 71-76 GHz class-A cascode power amplifier (IHP SG13G2)

eband_pa is a single-stage class-A cascode power amplifier for the 71-76 GHz
band of a point-to-point backhaul link chip, in IHP SG13G2. It sets its own
bias at power-up: a 5-bit bias DAC trims the current of Qref, a copy of one
power finger; a PMOS mirror loop copies Qref's base drive onto the power
fingers and four replica fingers; a continuous-time comparator holds the
replica's current against the bench's 25 uA reference; a SAR search in
SystemVerilog picks the code and raises DONE (or CAL_ERR at a range end).

This is the first cut (issue 2): every block exists as transistors, the whole
amplifier calibrates itself from a cold start, and every transistor row of
the specification has a bench. Nothing is drawn yet: every figure below is
from the schematic with estimated wire loads and manifold inductances.

## Block diagram

```
 VCC ─ viq (Iq meter) ─ match_out: LFEED, choke LCH, decoupling, L2, C2, CDC ─ RFOUT
                                         │ cout (H-tree)
 RFIN ─ match_in: CDC, C1, L1, C1B, L1B ─┼─ brf (H-tree) ─ 4 x pa_cell segment:
          stabiliser RST-LST-CST ────────┘     10 power + 1 replica finger, each
                                               Rb ‖ Cb ─ CE npn13G2 ─ CB npn13G2
                  vcb ─ L_cbb ─ cb_bias (push-pull, AC ground)   │ crep (replica)
 bias_mirror: RF (Rfeed) from vb to brf; RFC to Qref              ▼
   MN1 (gate = qc) ─ MP2/MP3 mirror ─ vb ─ RPD      cmp: Rs, Rref, IREF mirror,
 pa_ref: Qref (finger copy, same Rb ‖ Cb), collector qc   CT comparator ─ CMP
 bias_dac: 56 + code units of 8.33 uA ─▶ qc  ◀── lvl_shift x5 ◀── CODE[4:0]
 pa_cal (SAR, 1.2 V, 50 MHz, POR_N) ◀── CMP;  ──▶ DONE, CAL_ERR
```

Ports that differ from the architecture (revision 2), and why:
- `pa_cell` is one segment, ports `brf vcb cout crep vss`, and Qref is its own
  leaf `pa_ref` (`qb qc vss`). The second review (case 1) showed that one
  44-finger cell with ideal manifolds hides the manifold inductance; the
  hand-written `pa_core` joins four segments and Qref with an H-tree of
  estimated inductances on the base, collector and CB-rail manifolds.
- `bias_mirror` is `vcc qc qb vbias vss`: the DAC sources into `qc` directly
  (no `idac` port), since the follower helper and its level shift gave way to
  an hv NMOS whose gate is Qref's collector driving an hv PMOS mirror (second
  review, case 3); `vbias` is Rfeed's end at the manifold.
- `eband_pa` takes the parameters `l_cbb` and `l_emit` (the interconnect
  estimates) so that a bench can sweep them; its logic view is the bench's
  choice: `pa_cal_cosim.spice` (the RTL through d_cosim) or
  `pa_cal_held.spice` (a held code, for .op and .sp).

## Results

Figures from one run, named **CI-3b724e7** below: `.ci/run` on a clean clone of
commit 3b724e7, 2026-12-21 23:05 UTC, `make test` 397 s on 8 cores; its
`signoff run signoff/eband_pa.toml` ended **SIGNOFF OPEN** (everything that
failed stands in `signoff/pending`). Every figure is on the schematic (the
core is not drawn: no extraction yet); "worst" is over the five corners
(tt; slow_cold, slow_hot: ss, wcs, 1.9 V; fast_cold, fast_hot: ff, bcs, 2.1 V;
-20 / 27 / 85 C).

| Row | Limit | tt | Worst (corner) | Status | Run |
|---|---|---|---|---|---|
| Small-signal gain at 73 GHz | >= 6 dB | 8.79 dB | 6.80 dB (slow_hot) | met (schematic) | CI-3b724e7, bench sp |
| Gain variation 71-76 GHz | <= 2 dB | 1.27 dB | 1.71 dB (fast_cold) | met (schematic) | CI-3b724e7, bench sp |
| Stability factor mu, 1-200 GHz | > 1 | 1.004 | 1.003 (fast_cold) | met (schematic), thin margin | CI-3b724e7, bench sp |
| Iq after calibration | within 6 % | 0.15 % | 0.26 % (fast_hot) | met (schematic) | CI-3b724e7, bench cal |
| Iq after calibration, 10 seeds at every corner | within 6 % | 2.79 % (worst seed) | 3.77 % (fast_cold, seed 8) | met (schematic) | CI-3b724e7, bench cal |
| Iq before calibration (reset code), reported | none | 0.21 % | 0.24 % (fast_hot); 10.8 % worst seed (fast_cold) | reported | CI-3b724e7, bench cal |
| Calibration done, Iq within 2 % | <= 40 cycles | 25.8 | 25.8 (tt) | met (schematic) | CI-3b724e7, bench cal |
| DC power, both rails, at typical | <= 60 mW | 55.6 mW | - | met | CI-3b724e7, bench cal |
| OP1dB at 73 GHz (model) | >= 5 dBm | - | - | not built (pending) | - |
| Model against stepped transient | within 1 dB | - | - | not built (pending) | - |
| Saturated output power (stretch) | >= 8 dBm | - | - | not built (pending) | - |
| PAE at OP1dB (stretch) | >= 10 % | - | - | not built (pending) | - |
| Logic bench failures | 0 | 0 (2234 checks) | - | met | CI-3b724e7, bench logic_bench |
| Logic flow: setup, hold slack; DRC | >= 0 ns; 0 | - | - | not built (pending) | - |

Replica-to-cell tracking sigma over the 10 seeds (row `r3_tracking_sigma`,
CI-3b724e7): tt 1.24 %, slow_cold 1.12 %, slow_hot 0.88 %, fast_cold 1.86 %,
fast_hot 1.47 %. The final code is 16 at every corner without mismatch
(row `r1_cal_code`). The project's own rows (design review) are in
`docs/review.md`; two miss: `r4_mu_sweep` (0.948) and `r10_cmp_offset`
(0.665 mV).

## Set-up and the two commands

On a machine of the `chip` kind (ngspice 45, xschem, Icarus Verilog 13, Tcl
8.6 with tcllib, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`):

    make typ     # cold start at typical, calibration, S-parameters at the code
    make test    # tcltest suites, the Icarus test of pa_cal, signoff run, then signoff/pending

`.ci/run` installs what is missing from Debian's packages, makes
`$HOME/.xschem`, and runs `make test`. `make corners` runs every row at the
five corners (with the fixed-seed mismatch samples); `make core`, `make cal`,
`make model`, `make compress` and `make datasheet` are not built yet and stop
with that word (see `signoff/pending`).

## Tools the project needs

- `signoff`, the project's sign-off command (`signoff help`), configured by
  `signoff/eband_pa.toml`, which includes the locked
  `signoff/eband_pa.limits.toml`. Its last line is the verdict, and only
  **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that
  failed stands in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, one thread a run; XSPICE d_cosim
  with Icarus Verilog for the logic inside the analog benches.
- xschem, which netlists the leaves (`cells/*.sch`) into `build/xschem`.
- Icarus Verilog 13 and Yosys (read_slang) for the logic.
- Tcl 8.6 with tcltest for the measurement procs and their tests; Python 3
  for the schematic generators of `cmp`, `bias_dac` and `lvl_shift`.

## Tree

```
cells/      xschem leaves: pa_cell (segment; generated by scripts/gen_pa_cell.tcl), pa_ref,
            (the box symbols of pa_cell, pa_ref, cb_bias and bias_mirror: scripts/gen_sym.tcl)
            cb_bias, bias_mirror, bias_dac and lvl_shift (scripts/gen_*.py), cmp (scripts/gen_sch.py)
spice/      hand-written levels: eband_pa, pa_core, match_in, match_out, coil, pa_cal_cosim, pa_cal_held
rtl/        pa_cal.sv and its d_cosim wrapper
benches/    the decks and Tcl commands of signoff/eband_pa.toml, and the blocks' own benches
scripts/    sparam.tcl (S-parameter figures), sp_figures.tcl, the schematic generators
tests/      tcltest suites (all.tcl), the Icarus test of pa_cal, the d_cosim smoke test
signoff/    eband_pa.toml, the locked limits, pending
docs/       failures.md, review.md
```
