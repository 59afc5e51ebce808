cmp_offset: comparator leaf alone - input-referred offset for one mismatch draw
* The sign-off tool supplies models (with their mismatch sections), temperature, the seed
* and the cell netlist (cmp). One seed a run.
* VCC ramps 0 -> vdd in 200 ns; Irep rises 2.30 -> 2.55 mA and falls back over 2.5 us
* each way; the trip is the mean of the up and down crossings (cancels the ramp lag).
* offset_mv = Rs*(Irep_trip - Irep_trip_nominal), referred to the comparator input; it
* holds every mismatch term of the trip: input pair, loads, the IREF copy, Rs and Rref.

Vcc   vcc 0 pwl(0 0 200n {vdd})
Vddl  vddl 0 {vlogic}
Vhi   hi 0 {vdd}
Iref  hi iref 25u
Vib   ibias 0 {vdd-0.9}
Birep crep 0 I = v(ramp)
xcmp  vcc vddl iref crep ibias out 0 cmp
Cl    out 0 10f
Vramp ramp 0 pwl(0 0 250n 0 400n 2.30m 1u 2.30m 3.5u 2.55m 6u 2.30m)
Boutn outn 0 V = v(out)/{vlogic}

.option method=gear reltol=1e-4
.save v(vcc) v(crep) v(outn) v(ramp)

.control
set num_threads=1
tran 1n 6u
meas tran tup   when v(outn)=0.5 rise=1 td=1u
meas tran tdn   when v(outn)=0.5 fall=1 td=3.5u
meas tran iup   find v(ramp) at=tup
meas tran idn   find v(ramp) at=tdn
meas tran vcup  find v(crep) at=tup
meas tran vcdn  find v(crep) at=tdn
meas tran vccv  find v(vcc) at=900n
let itrip = (iup + idn)/2
let rsm = ((vccv - vcup) + (vccv - vcdn))/(iup + idn)
* Irep_trip_nominal: cmp_offset at tt without the mismatch sections (nominal run of this deck)
let itrip_nom = 2.416939e-3
let ithr = 2.4e-3*1.007
let offset_mv = 1e3*rsm*(itrip - itrip_nom)
let trip_err_pct = 100*(itrip/ithr - 1)
echo
print offset_mv
print trip_err_pct
.endc
.end
