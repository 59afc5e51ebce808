eband_pa cal: cold start, RF idle, calibration logic acting
* The whole amplifier from a cold start at the corner's supply and logic
* rail. VCC ramps 0 -> {vdd} in 200 ns; VDDL = {vlogic} from the start;
* IREF = 25.0 uA into iref; CLK 50 MHz from the start (a sine); POR_N rises at t1v9,
* when VCC reaches 1.9 V (the ramp's end where vdd is 1.9 V). The run lasts
* 2.2 us after t1v9. Iq is the power cell's collector current through the
* choke (the meter viq in eband_pa), without the replica or Qref.
* Prints:
*   iq_err_pct        100*|Iq_final - 24.0 mA|/24.0 mA, Iq_final the mean over the last 200 ns
*   iq_precal_err_pct the same for Iq at the reset code: the mean over the 40 ns before the
*                     first decision (code[3] rises first at the first decision, whichever
*                     way it went: pa_cal)
*   cal_cycles        (t_settled - t1v9)/20 ns; t_settled the later of DONE's rise and Iq's
*                     last entry into +-2 % of Iq_final. No value if DONE never rises.
*   pdc_mw            mean over the last 200 ns of vdd*I(VCC) + vlogic*I(VDDL)
*   track_pct         100*(Iq_final/(10*Irep_final) - 1): replica-to-cell tracking (N/Nr = 10)
*   cal_code          the final code; cal_err_flag the final CAL_ERR level (0/1)
.param t1v9={vdd > 1.9 ? 200n*1.9/vdd : 200n}
.param tstop={t1v9 + 2.2u}
.param tpor={t1v9}
vvcc vcc 0 pwl(0 0 200n {vdd})
vvddl vddl 0 {vlogic}
vpor por_n 0 pwl(0 0 {t1v9} 0 {t1v9+100p} {vlogic})
.include $ROOT/benches/cal_rig.spice
.include $ROOT/benches/cal_measure.spice
.end
