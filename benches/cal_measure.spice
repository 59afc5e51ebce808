* cold-start figures
*
* Included by the cold-start decks after their stimulus; benches/cold.tcl
* runs them and fills in {REPLICA_SAVE} and {REPLICA_SUM}, the replica's
* collector-current probes of the netlist simulated. The deck defines
* tstop (the run's end), tpor (the last rise of POR_N, from which
* cal_cycles counts), nrise (which rise of DONE ends the search judged) and
* toff (where the window of iq_off_peak_ma starts); the rail is vlogic and
* the supply vdd.
* Iq is the cell's current from its own pin vccpa. The replica's current is
* the sum of its eight CB collectors (device probes: no meter in the IP).
* Prints:
*   logic_reset       1 when the logic drove its reset code 10000, 0 when it did not run
*   iq_err_pct        100*|Iq_final - 24.0 mA|/24.0 mA, Iq_final the mean over the last 200 ns
*   iq_dev_pct        the same, signed (for a sigma over the seeds)
*   iq_precal_err_pct the same for (N/Nr)*Irep = 5*Irep at the reset code, the mean over
*                     the 40 ns before the first decision (code[3] rises first there)
*   cal_cycles        (t_settled - tpor)/20 ns; t_settled the later of DONE's rise and Iq's
*                     last entry into +-2 % of Iq_final. No value if DONE never rises.
*   pdc_mw            mean over the last 200 ns of vdd*(I(VCC) + I(VCCPA)) + vlogic*I(VDDL)
*   track_pct         100*(Iq_final/(5*Irep) - 1), Irep the replica's current in the last
*                     step of the search, scaled to the final code by the DAC's (56 + code)
*   iq_off_peak_ma    the cell's peak current from toff until DONE rises
*   iq_on_peak_ratio  the cell's peak current in the 200 ns after DONE, over Iq_final
*   cal_code          the final code; cal_err_flag the final CAL_ERR level (0/1)
.csparam tporv={tpor}
.csparam tstopv={tstop}
.csparam nrisev={nrise}
.csparam toffv={toff}
.csparam vhalf={vlogic/2}
.csparam vddv={vdd}
.csparam vlogv={vlogic}
.control
set num_threads=1
* keep SPICE's truncation-error tolerance: d_cosim would lower trtol to 1,
* and the cell's off state (CE saturated, cascode off) then crawls in 10 ps
* steps (failure notes)
set xtrtol=7
* junction conductance floor 1e-10 S (ngspice's default 1e-12): the off
* power fingers carry femtoamperes at -20 C, and a search that started
* after a 10 us ramp stopped there with 'timestep too small' (failure notes)
option gmin=1e-10
save i(vvccpa) i(vvcc) i(vvddl) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(done) v(cal_err) {REPLICA_SAVE}
run
* the logic's own mark: the reset code 10000 (bit 4 high while POR_N is
* low and while the bias settles); without the logic the code stays 00000
meas tran d4max max v(xdut.d4)
let logic_reset = d4max gt vhalf
print logic_reset
let iq = -i(vvccpa)
let irep = {REPLICA_SUM}
let ta = tstopv - 200e-9
* read final levels 1 ns before the end (an 'at' on the last point can fall
* outside the run by rounding)
let tfin = tstopv - 1e-9
meas tran iqf avg iq from=$&ta to=$&tstopv
let iq_err_pct = 100*abs(iqf - 24.0e-3)/24.0e-3
let iq_dev_pct = 100*(iqf - 24.0e-3)/24.0e-3
* reset code: the 40 ns before the first decision
meas tran tdec when v(xdut.d3)=$&vhalf rise=$&nrisev
let tpre = tdec - 40e-9
meas tran irpre avg irep from=$&tpre to=$&tdec
let iq_precal_err_pct = 100*abs(5*irpre - 24.0e-3)/24.0e-3
* power of both rails
let p = -vddv*(i(vvcc) + i(vvccpa)) - vlogv*i(vvddl)
meas tran pdc avg p from=$&ta to=$&tstopv
let pdc_mw = pdc*1000
* final code and flags
meas tran c4 find v(xdut.d4) at=$&tfin
meas tran c3 find v(xdut.d3) at=$&tfin
meas tran c2 find v(xdut.d2) at=$&tfin
meas tran c1 find v(xdut.d1) at=$&tfin
meas tran c0 find v(xdut.d0) at=$&tfin
let cal_code = 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
meas tran errf find v(cal_err) at=$&tfin
let cal_err_flag = errf gt vhalf
print iq_err_pct iq_dev_pct iq_precal_err_pct pdc_mw cal_code cal_err_flag
* DONE and what follows it: if DONE never rises these fail, and nothing
* below is printed
meas tran tdone when v(done)=$&vhalf rise=$&nrisev
meas tran iq_off_peak max iq from=$&toffv to=$&tdone
let iq_off_peak_ma = 1000*iq_off_peak
let ton = tdone + 200e-9
meas tran iq_on_peak max iq from=$&tdone to=$&ton
let iq_on_peak_ratio = iq_on_peak/iqf
* tracking: the replica in the last step (bit 0 under test, code | 1)
let tb0 = tdone - 20e-9
let tb1 = tdone - 2e-9
meas tran irb0 avg irep from=$&tb0 to=$&tb1
let track_pct = 100*(iqf/(5*irb0*(56 + cal_code)/(56 + cal_code + 1 - (c0 gt vhalf))) - 1)
* settled: the last time Iq stood outside +-2 % of its final value
let out2 = abs(iq - iqf) gt 0.02*iqf
let tlast = vecmax(time*out2)
let tset = max(tdone, tlast)
let cal_cycles = (tset - tporv)/20e-9
print iq_off_peak_ma iq_on_peak_ratio track_pct cal_cycles
.endc
