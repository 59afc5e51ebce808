Design review table
===================

Each finding of the two design reviews of the plan, with its severity, the
test or run that shows it closed, and its status. Severity: *high* would
ship a part that fails a binding row or does not work; *medium* costs
margin or hides a fault; *low* is a measurement or documentation fault.
Rows of ``signoff/eband_pa.toml`` that are not locked are the project's
own. Figures are from CI-173991f (both sign-off runs inside ``make
test``), on the extracted core, where a row names no other run.

First review (R1-R10)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - R1
     - The DAC could not reach the target: Qref had no ballast
     - high
     - rows ``r1_cal_code`` (final code 2..29) and ``r1_cal_err`` on bench
       ``cal`` at the five corners; ``iq_before_cal`` reports the reset-code
       error
     - closed: final code 16 at the five corners, 5..25 over the seeds, CAL_ERR low; reset-code error 0.52-1.35 % (CI-173991f)
   * - R2
     - No DAC headroom at slow_cold
     - high
     - row ``r2_dac_margin`` (bench ``dac_margin``, slow_cold, code 31)
     - closed: 0.479 V at slow_cold; the budget's 0.5 V is not reached
   * - R3
     - The tracking budget was one sigma at tt
     - high
     - ``iq_after_cal_mismatch`` (locked, 10 seeds, five corners),
       ``iq_after_cal_30`` (30 seeds at fast_cold), ``r3_tracking_sigma``;
       the bias loop's model over 1000 seeds (bench ``cal_model``, rows
       ``model_track_sigma``, ``model_iq_sigma``)
     - closed for the rows: worst of 50 seeds 5.49 % (slow_hot, seed 9); 30 seeds at fast_cold 4.64 % (seed 9) (CI-173991f). The budget is not: the model's tracking sigma is 1.75 % at fast_cold against 1.6 % (1.63 % on 100 transistor seeds), and 3 of its 1000 dies there end past 6 % (pending: model_track_sigma)
   * - R4
     - The base ballast damps nothing from 1 to 200 GHz
     - high
     - ``mu_min`` and ``mu_local`` (bench ``sp``), ``r4_mu_sweep`` and
       ``r4_mu_local_sweep`` (bench ``sp_sweep``: L_cbb and L_emit at 0.5, 1
       and 2 times their drawn estimates, fast_cold)
     - closed: mu_min 1.027, mu_local 1.141 (worst corners); sweep at fast_cold 1.0267 least, 1.0287 least local, with L_emit and L_cbb at 0.5-2 times (CI-173991f)
   * - R5
     - The gain budget closed at 5.5 dB before extraction
     - high
     - ``r5_mag`` (bench ``mag``, tt and slow_hot), ``gain_73ghz``
     - closed on the extracted core: the stabilised core's MAG 14.84 dB at slow_hot (K = 3.16), 19.64 dB at tt (K = 1.75); gain_73ghz 8.11 dB at slow_hot (CI-173991f) (see T8)
   * - R6
     - Nothing tied the search to VCC
     - high
     - ``r6_vcc_first_*`` (bench ``cal_vcc_first``), ``r6_por_pulse_*``
       (bench ``cal_por_pulse``), ``brownout_*`` (bench ``brownout``)
     - closed at tt: VDDL after VCC 1.04 %, code 16; POR_N pulse 28.2 cycles; brown-out 1.04 %, cell at 0.117 mA while POR_N is low
   * - R7
     - A search ending on a range end raised DONE silently
     - high
     - the Icarus test (bench ``logic_bench``) with targets at and past both
       range ends; the planted fault ``tests/faults/cal_err_dropped.patch``
       (the range-end check removed) must fail ``logic_bench``
     - closed in the logic: 0 failures; the planted fault caught in
       CI-6e4d409
   * - R8
     - CB breakdown and avalanche under drive
     - high
     - push-pull rails (``cb_sink``, ``cb_sink_r`` >= 100 uA); the
       compression sweep at fast_hot and Psat (``make compress``, run of
       2026-12-22, ``doc/compress.md``)
     - closed: at Psat the CB base current stays forward (2.64 uA) and the rail's sink holds vcb within 103 mV, with Vcb peaking at 1.68 V (``make compress``, 2026-12-22, on the networks before these; not run again). The CB device's Vce still peaks at 2.27 V, past the model card's vce_max 1.6 V: reported, not designed out, and listed in ``signoff/pending`` (review_r8_vce)
   * - R9
     - The model's AM-AM came from a DC transfer that sees Rb
     - high
     - ``make model``: the DC family with the bases forced behind the
       ballast, the slow bias and thermal states; ``model_vs_transient``
       (bench ``agree``) with the cell's current against drive beside the
       model's
     - open: the model's settled OP1dB lies 1.21 dB from the transistors' at tt (``model_vs_transient``, 0.14 dB on the networks of CI-665fe72; pending), and bench ``agree`` prints the cell's mean current against drive beside the model's. The model's bias dynamics stay listed in ``signoff/pending`` (model_slow_state): over 12-13 ns it reads 1.80 dB higher, and its current falls with drive where the transistors' rises (failure note 47)
   * - R10
     - Comparator offset had no size behind it
     - medium
     - ``r10_cmp_offset`` (bench ``cmp_offset``, 10 seeds at tt)
     - closed: sigma 0.405 mV over 10 seeds at tt

Second review of the first plan (three cases)
---------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - 1
     - The core's manifolds had no inductance
     - high
     - four segments on H-trees whose inductances now come from the drawn
       straps (``layout/pa_core.tcl`` prints them); every RF row on that
       netlist with the extracted segments
     - closed; the trees' mutual inductance needs an EM run (pending:
       pa_core_block)
   * - 2
     - A constant coil resistance added false damping below the band
     - medium
     - ``coil``'s R-L ladder; every ``sp`` run uses it
     - closed
   * - 3
     - The follower helper needed its gate above VCC at slow_cold
     - high
     - ``bias_mirror`` (hv NMOS into a PMOS mirror); ``r2_dac_margin``,
       ``mirror_headroom`` (slow_hot)
     - closed: DAC margin 0.479 V (slow_cold), mirror headroom 0.408 V (slow_hot)

Second round (S1-S15)
---------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - S1
     - The IREF pin sat above VCC
     - high
     - every bench feeds IREF from an hv PMOS mirror on VCC
       (``benches/iref_src.spice``); ``cmp_iref_headroom`` at the five
       corners; ``cmp_vref_settle``
     - closed: pin 1.02-1.26 V, headroom 0.640 V at slow_cold; reference within 0.038 mV at 80 ns
   * - S2
     - Nothing enabled the amplifier
     - high
     - operating modes; ``iq_off_peak``, ``iq_on_peak`` at the five corners;
       ``brownout_off``
     - closed: peak 0.128 mA while DONE is low (slow_cold), 0.117 mA in a brown-out
   * - S3
     - Tracking missed at held-out seeds
     - high
     - Nr = 8, Rb for x >= 2.5 at fast_cold; ``iq_after_cal_30``
     - closed: 30 seeds at fast_cold, worst 4.64 % (seed 9)
   * - S4
     - The comparator's input pair at the edge of saturation
     - medium
     - ``cmp_pair_sat`` at the five corners; ``r10_cmp_offset``
     - closed: 65.1 mV at slow_hot; offset sigma 0.405 mV
   * - S5
     - Ideal elements inside the IP
     - medium
     - ``rsil`` in both networks; the meters left the top (``vccpa``; the
       replica's current from device probes)
     - closed (``spice/eband_pa.spice`` holds no source or ideal R; the
       estimated inductances of interconnect stay)
   * - S6
     - mu_min read the band edge
     - low
     - ``mu_local`` (bench ``sp``), tcltest cases sparam-3.5 to 3.8
     - closed: least local minimum 1.141 (slow_hot)
   * - S7
     - cb_bias rang
     - high
     - ``cb_loop_pm`` (bench ``loop``, whole amplifier, search and run
       mode) and ``cb_block_pm`` (bench ``cb_loop``)
     - closed: 57.0 deg at fast_hot (whole amplifier), 57.1 deg on the block
   * - S8
     - A search that started late aborted the co-simulation
     - high
     - ``startup_slow_ramp`` (bench ``startup``, 10 us ramp) at five
       corners; ``brownout_iq``
     - closed: Iq 0.47-1.22 % after the 10 us ramp at the five corners; brown-out 1.04 % (failure notes 22 and 31)
   * - S9
     - An odd mode under drive
     - high
     - ``kick_decay`` (bench ``kick``, tt and fast_cold, idle and +4 dBm);
       bench ``overdrive`` at +11 dBm (``make overdrive``)
     - open: the growing 153 GHz tone of CI-665fe72 was an alias (T6); read
       on 0.1 ps the pairs' 36.5 GHz mode decayed by 39-41 dB under +4 dBm
       on the first networks of this round (scratch runs of 2026-12-23).
       With the base tree's odd-mode strap (T5) the 10 fC kick's tone under
       +4 dBm stays under the solver's floor at reltol 1e-4, and the row
       reads floor against floor (-7.61 dB at tt, 4.70 dB at fast_cold under +4 dBm; 108.3 and 117.3 dB idle, CI-173991f); listed in ``signoff/pending``
   * - S10
     - The load line, and the gain it costs
     - high
     - networks searched on the extracted core at five corners with the
       collector manifold in; ``gain_73ghz`` at slow_hot
     - open: gain closed (8.11 dB at slow_hot); the model's OP1dB is 5.88 dBm at slow_hot, but the transistors give 3.74 dBm there, under the 5 dBm limit (bench ``agree`` at slow_hot, run of 2026-12-23 23:22; 4.51 dBm on the networks of ``doc/compress.md``; pending: op1db_slow_hot_transistors)
   * - S11
     - Large-signal figures depend on the Newton tolerance
     - medium
     - every driven bench runs gear, 0.2 ps, reltol 1e-4; bench
       ``agree_check`` (``make model``) runs the amplitude nearest
       compression at 0.1 ps and reltol 1e-5
     - closed: 0.035 dB over 12-13 ns at Pin -3.47 dBm, the model's Pin1dB (bench ``agree_check``, run of 2026-12-22 16:55-17:38); each amplitude runs 13 ns
   * - S12
     - Switching a base feed moves the loop's second pole
     - high
     - no base feed switches; ``bias_loop_pm`` in search (reset and final
       code) and run mode
     - closed: 54.5 deg at fast_cold, 86.1 deg at tt
   * - S13
     - Enabling by the base feed brings back the surge
     - high
     - ``iq_on_peak`` at the five corners
     - closed: peak 1.005 x final (fast_cold)
   * - S14
     - A held-code "before" measurement would break the calibration time
     - medium
     - ``iq_before_cal`` from the replica at the reset code, in the same
       transient; ``cal_time``
     - closed: reset-code error reported at every corner and seed; 28.2 cycles
   * - S15
     - The enabled rail must stay inside its regulator's loop
     - high
     - each rail regulated after its switch (``cb_bias``); ``cal_time``,
       ``iq_on_peak``, ``cb_iq_settle``
     - closed: 28.2 cycles (tt); the cell within 2 % 49.3 ns after EN on the block (slow_cold)

Third round (T1-T13)
--------------------

Figures from CI-173991f unless a run is named; the project's records are
``doc/overdrive.md`` (``make overdrive``) and the networks' search
(``make networks``).

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - T1
     - The emitters return through a strip, and stability rests on an
       emitter inductance the layout cannot give
     - high
     - the ground plane drawn under the segment and Qref, each emitter
       through its own strap and via1 (``layout/pa_core.tcl`` prints
       L_emit from the drawn return); ``mu_min`` and ``mu_local`` at five
       corners; ``r4_mu_sweep`` and ``r4_mu_local_sweep`` with L_emit and
       L_cbb at 0.5, 1 and 2 times their drawn estimates
     - closed: L_emit 0.241 pH a segment drawn (0.25 pH used); mu_min 1.027 and mu_local 1.141 at the five corners; the sweep at 0.5-2 times 1.0267 least, 1.0287 least local, with the damper at the manifold and the networks searched again (failure notes 58, 59, 61, 62)
   * - T2
     - Iq misses 6 % at a draw that CI does not run
     - high
     - 100 seeds at fast_cold, the tracking split
     - open: not built in this round (``signoff/pending``)
   * - T3
     - OP1dB misses on the transistors at slow_hot
     - high
     - ``op1db_tr_slow_hot`` (bench ``agree`` at slow_hot)
     - open: not built in this round (``signoff/pending``)
   * - T4
     - ``agree`` compares a settled model with unsettled transistors
     - high
     - ``model_vs_transient`` on the same window; own row at slow_hot
     - open: not built in this round (``signoff/pending``)
   * - T5
     - A half-carrier odd mode squegs under overdrive
     - high
     - bench ``overdrive`` (+11 dBm for 15 ns, then no drive) at fast_hot
       and fast_cold, ``make overdrive``, record ``doc/overdrive.md``;
       outside CI (30-40 min of CPU a corner)
     - met in the record (``doc/overdrive.md``, runs of 2026-12-23 04:17-05:03): with 10 ohm on a 71.2 pH strap between the base tree's pair nodes the half-carrier mode (0.46 V without it) does not rise above the solver's floor at fast_hot (14 uV), and at fast_cold the kick decays by 39.7 dB; Iq is back within 2 % 43 ns (fast_hot) and 60 ns (fast_cold) after the drive. Not judged by the sign-off (listed: overdrive_rows)
   * - T6
     - The kick row's miss is an alias of the carrier
     - high
     - ``kick_decay`` (bench ``kick``, tt and fast_cold); ``tests/tone.test``
       cases tone-4.1 to tone-4.6 (the 39th harmonic on a 1 ps grid, a real
       tone beside it, a real tone at its alias read on 0.1 ps)
     - closed: the driven kick is read on the solver's points resampled to
       0.1 ps; the alias is gone (failure note 60); the row now reads the solver's floor under drive (see S9), listed
   * - T7
     - The kick cannot see one finger against its neighbours
     - medium
     - ``kick_finger_decay`` (bench ``kick_finger``, tt and fast_cold,
       idle): every segment the ladder of ``spice/pa_seg_ladder.spice``,
       finger 0 kicked and read against finger 5
     - closed idle: 87.5 dB at tt and 89.0 dB at fast_cold (CI-173991f). Under +4 dBm the reading is bound by the
       solver's floor at reltol 1e-4 (18.72 dB at tt, a kicked run
       against its unkicked twin, scratch run of 2026-12-23, before this
       round's networks); listed in ``signoff/pending``
   * - T8
     - ``r5_mag`` cannot fail where K < 1
     - medium
     - ``r5_mag`` (bench ``mag``): the core with match_in and the
       collector's feed; ``mag73_db`` only where K > 1 and abs(delta) < 1;
       ``r5_k73`` at five corners
     - closed: K 1.52-3.16, MAG 14.84 dB at slow_hot and 19.64 dB at tt (CI-173991f); the bare core has K < 1 at all five corners
       (``k73_core``)
   * - T9
     - The logic bench passes with the synchroniser removed
     - medium
     - a case whose comparator flips between sample and decision
     - open: not built in this round (``signoff/pending``)
   * - T10
     - Measurements without known-answer tests
     - medium
     - ``tests/``
     - open for ``scripts/model.tcl`` and ``mu_local_min``; ``tone::read``
       and the tone reading have cases tone-4.1 to 4.6
   * - T11
     - The logic is lost in a path with capitals
     - medium
     - ``tests/cold_caps.test`` (in ``make test``): a clone under
       ``CapsTest/`` cold-starts with its logic (bench ``cal``, tt); the
       former absolute path, a logic that never drives the code and a
       missing ``pa_cal.vvp`` each fail the bench
     - closed: 5 cases pass (CI-173991f)
   * - T12
     - Documents and typed constants drift
     - low
     - reading
     - open: not built in this round (``signoff/pending``)
   * - T13
     - The DAC's mismatch is not simulated
     - medium
     - ``iq_after_cal_mismatch`` with each unit its own instance
     - open (``signoff/pending``: mismatch_dac_bits)

Review of revision 4 (U1-U5)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - U1
     - One x cannot give both a small base sink and tight tracking
     - high
     - the tracking split; ``op1db_tr_slow_hot``
     - open: not built in this round
   * - U2
     - The DAC's range covers too little of the spread before calibration
     - high
     - ``iq_before_cal`` sigma at fast_cold; the model's 1000 seeds
     - open: not built in this round
   * - U3
     - The sigma budget left out the systematic offset
     - high
     - ``iq_after_cal`` without mismatch; the 100-seed record
     - open: not built in this round
   * - U4
     - The new benches did not fit in CI
     - medium
     - CI's summed CPU in each closing note; ``overdrive`` runs its
       recovery at a 1 ps maximum step and stays outside CI
     - CI-173991f: 122.1 min of user CPU, under 150; overdrive outside CI (23-43 min a corner)
   * - U5
     - The gain budget was still kept on the schematic
     - medium
     - ``gain_73ghz`` at slow_hot, on the extracted core, >= 8 dB kept
     - closed: 8.11 dB at slow_hot on the extracted core with the drawn plane, the trees at the kit's heights, the damper, the odd-mode strap and the networks searched with the crossings (CI-173991f)

Crossings of the corners (X1)
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 36 30

   * - #
     - Finding
     - Severity
     - Test or run
     - Status
   * - X1
     - Gain collapses with slow HBTs and fast capacitors
     - high
     - ``x_gain_73ghz``, ``x_gain_flatness``, ``x_mu_min`` (``signoff/crossings.toml``, in make test)
     - open: 4.96 dB against 6 after three attempts (failure note 67)
