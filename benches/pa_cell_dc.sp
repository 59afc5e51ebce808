pa_cell seg_dc: one segment's collector currents at a fixed base drive
* brf and brep driven together through their own ballasts (Rb) from 1.15 V,
* both CB rails at 1.4 V, collectors at vdd through ammeters.
* Prints icout_ma (10 power fingers), icrep_ma (2 replica fingers) and
* rep_ratio = icrep/icout, 0.2 where the drawn replica is alike.
* The drive ramps up from zero: HBT self-heating stalls a cold start.
vcc vcc 0 {vdd}
vbb bb 0 pwl(0 0 200n 1.15)
vrf bb brf 0
vrp bb brep 0
vvcb vcb 0 pwl(0 0 200n 1.4)
vvcbr vcbr 0 pwl(0 0 200n 1.4)
vic vcc cout 0
vir vcc crep 0
xseg brf brep vcb vcbr cout crep 0 pa_cell
.options method=gear reltol=1e-4
.tran 1n 1u
.meas tran icout_ma find par('1e3*i(vic)') at=1u
.meas tran icrep_ma find par('1e3*i(vir)') at=1u
* take the ratio of the two measures: a par() ratio is a B-source that
* overflows at the cold operating point, where both currents are near zero
.meas tran rep_ratio param='icrep_ma/icout_ma'
.end
