* cal_measure: the figures of the cold-start benches (cal and its variants),
* included by each after its stimulus. The deck defines tstop (the run's end)
* and tpor (the last rise of POR_N, from which cal_cycles counts); the rail
* is vlogic and the supply vdd. See benches/cal.sp for the figures.
.csparam tporv={tpor}
.csparam tstopv={tstop}
.csparam vhalf={vlogic/2}
.csparam vddv={vdd}
.csparam vlogv={vlogic}
.control
save i(v.xdut.viq) i(vvcc) i(vvddl) i(v.xdut.virep) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(done) v(cal_err)
run
let iq = i(v.xdut.viq)
let ta = tstopv - 200e-9
* the final levels, read 1 ns before the end (an 'at' on the last point can
* fall outside the run by rounding)
let tfin = tstopv - 1e-9
meas tran iqf avg iq from=$&ta to=$&tstopv
meas tran irepf avg i(v.xdut.virep) from=$&ta to=$&tstopv
let iq_err_pct = 100*abs(iqf - 24.0e-3)/24.0e-3
let track_pct = 100*(iqf/(10*irepf) - 1)
meas tran tdec when v(xdut.d3)=$&vhalf rise=1
let tpre = tdec - 40e-9
meas tran iqpre avg iq from=$&tpre to=$&tdec
let iq_precal_err_pct = 100*abs(iqpre - 24.0e-3)/24.0e-3
let p = -vddv*i(vvcc) - vlogv*i(vvddl)
meas tran pdc avg p from=$&ta to=$&tstopv
let pdc_mw = pdc*1000
let ihi = iqf*1.02
let ilo = iqf*0.98
meas tran thi when iq=$&ihi cross=last
meas tran tlo when iq=$&ilo cross=last
meas tran c4 find v(xdut.d4) at=$&tfin
meas tran c3 find v(xdut.d3) at=$&tfin
meas tran c2 find v(xdut.d2) at=$&tfin
meas tran c1 find v(xdut.d1) at=$&tfin
meas tran c0 find v(xdut.d0) at=$&tfin
let cal_code = 16*(c4 gt vhalf) + 8*(c3 gt vhalf) + 4*(c2 gt vhalf) + 2*(c1 gt vhalf) + (c0 gt vhalf)
meas tran errf find v(cal_err) at=$&tfin
let cal_err_flag = errf gt vhalf
print iq_err_pct iq_precal_err_pct pdc_mw track_pct cal_code cal_err_flag
* DONE last: if it never rises this measure fails, and cal_cycles is not printed
meas tran tdone when v(done)=$&vhalf rise=1
let tset = max(tdone, max(thi, tlo))
let cal_cycles = (tset - tporv)/20e-9
print cal_cycles
.endc
