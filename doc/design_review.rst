Design review table
===================

Each finding of the two design reviews of the plan, with its severity, the
test or run that shows it closed, and its status. Severity: *high* would
ship a part that fails a binding row or does not work; *medium* costs
margin or hides a fault; *low* is a measurement or documentation fault.
Rows of ``signoff/eband_pa.toml`` that are not locked are the project's
own. Figures are from the CI run named in the README's table (CIRUN: both
sign-off runs inside ``make test``), on the extracted core, unless another
run is named.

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
     - closed: R1_FIG
   * - R2
     - No DAC headroom at slow_cold
     - high
     - row ``r2_dac_margin`` (bench ``dac_margin``, slow_cold, code 31)
     - closed: R2_FIG; the budget's 0.5 V is not reached
   * - R3
     - The tracking budget was one sigma at tt
     - high
     - ``iq_after_cal_mismatch`` (locked, 10 seeds, five corners),
       ``iq_after_cal_30`` (30 seeds at fast_cold), ``r3_tracking_sigma``
     - closed: R3_FIG
   * - R4
     - The base ballast damps nothing from 1 to 200 GHz
     - high
     - ``mu_min`` and ``mu_local`` (bench ``sp``), ``r4_mu_sweep`` (bench
       ``sp_sweep``: L_cbb and L_emit at 0.5, 1, 1.5 times, fast_cold)
     - closed: R4_FIG
   * - R5
     - The gain budget closed at 5.5 dB before extraction
     - high
     - ``r5_mag`` (bench ``mag``, tt and slow_hot), ``gain_73ghz``
     - closed on the extracted core: R5_FIG
   * - R6
     - Nothing tied the search to VCC
     - high
     - ``r6_vcc_first_*`` (bench ``cal_vcc_first``), ``r6_por_pulse_*``
       (bench ``cal_por_pulse``), ``brownout_*`` (bench ``brownout``)
     - closed at tt: R6_FIG
   * - R7
     - A search ending on a range end raised DONE silently
     - high
     - the Icarus test (bench ``logic_bench``) with targets at and past both
       range ends; the planted fault ``tests/faults/cal_err_dropped.patch``
       (the range-end check removed) must fail ``logic_bench``
     - closed: 0 failures; the fault is caught (CIRUN)
   * - R8
     - CB breakdown and avalanche under drive
     - high
     - push-pull rails (``cb_sink``, ``cb_sink_r`` >= 100 uA); the
       transient at fast_hot and Psat waits for ``make compress``
     - open (``signoff/pending``: review_r8)
   * - R9
     - The model's AM-AM came from a DC transfer that sees Rb
     - high
     - ``make model``
     - open (``signoff/pending``: review_r9)
   * - R10
     - Comparator offset had no size behind it
     - medium
     - ``r10_cmp_offset`` (bench ``cmp_offset``, 10 seeds at tt)
     - closed: R10_FIG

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
     - closed: MIRROR_FIG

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
     - closed: S1_FIG
   * - S2
     - Nothing enabled the amplifier
     - high
     - operating modes; ``iq_off_peak``, ``iq_on_peak`` at the five corners;
       ``brownout_off``
     - closed: S2_FIG
   * - S3
     - Tracking missed at held-out seeds
     - high
     - Nr = 8, Rb for x >= 2.5 at fast_cold; ``iq_after_cal_30``
     - closed: S3_FIG
   * - S4
     - The comparator's input pair at the edge of saturation
     - medium
     - ``cmp_pair_sat`` at the five corners; ``r10_cmp_offset``
     - closed: S4_FIG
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
     - closed: S6_FIG
   * - S7
     - cb_bias rang
     - high
     - ``cb_loop_pm`` (bench ``loop``, whole amplifier, search and run
       mode) and ``cb_block_pm`` (bench ``cb_loop``)
     - closed: S7_FIG
   * - S8
     - A search that started late aborted the co-simulation
     - high
     - ``startup_slow_ramp`` (bench ``startup``, 10 us ramp) at five
       corners; ``brownout_iq``
     - closed: S8_FIG (failure notes 22 and 31)
   * - S9
     - An odd mode under drive
     - high
     - ``kick_decay`` (bench ``kick``, tt and fast_cold, idle and +4 dBm)
     - S9_STATUS
   * - S10
     - The load line, and the gain it costs
     - high
     - networks searched on the extracted core at five corners with the
       collector manifold in; ``gain_73ghz`` at slow_hot
     - closed for gain: S10_FIG; OP1dB waits for the model (pending: op1db)
   * - S11
     - Large-signal figures depend on the Newton tolerance
     - medium
     - the kick bench runs gear, 0.2 ps, reltol 1e-4; the agree bench's
       check run waits for ``make model``
     - open for the agree bench (pending: model_vs_transient)
   * - S12
     - Switching a base feed moves the loop's second pole
     - high
     - no base feed switches; ``bias_loop_pm`` in search (reset and final
       code) and run mode
     - closed: S12_FIG
   * - S13
     - Enabling by the base feed brings back the surge
     - high
     - ``iq_on_peak`` at the five corners
     - closed: S13_FIG
   * - S14
     - A held-code "before" measurement would break the calibration time
     - medium
     - ``iq_before_cal`` from the replica at the reset code, in the same
       transient; ``cal_time``
     - closed: S14_FIG
   * - S15
     - The enabled rail must stay inside its regulator's loop
     - high
     - each rail regulated after its switch (``cb_bias``); ``cal_time``,
       ``iq_on_peak``, ``cb_iq_settle``
     - closed: S15_FIG
