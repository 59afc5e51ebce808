cmp_offset: comparator leaf alone - input-referred offset for one mismatch draw
* The sign-off tool supplies models (with their mismatch sections), temperature, the seed
* and the cell netlist (cmp). One seed a run.
* IREF comes from a reference on VCC: an hv PMOS mirror (outside the IP), its diode fed by
* an ideal 25.0 uA sink, its output metered into the pin. The mirror draws its own mismatch,
* so the trip is taken as a ratio to the IREF that it delivers.
* VCC ramps 0 -> vdd in 200 ns; Irep rises 4.60 -> 5.10 mA and falls back over 2.5 us
* each way; the trip is the mean of the up and down crossings (cancels the ramp lag).
* offset_mv = Rs*IREF*(k - k_nominal), k = Irep_trip/IREF, referred to the comparator
* input; it holds every mismatch term of the trip: input pair, loads, the IREF copy, the
* pin amplifier, Rs and Rref.

Vcc   vcc 0 pwl(0 0 200n {vdd})
Vddl  vddl 0 {vlogic}
* IREF: hv PMOS mirror on VCC, diode and copy, the copy metered into the pin
Isnk  prd 0 25.0u
XMRD  prd prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
XMRO  pro prd vcc vcc sg13_hv_pmos w=20u l=2u ng=2 m=1
Vmi   pro iref 0
Vib   ibias 0 {vdd-0.9}
Birep crep 0 I = v(ramp)
xcmp  vcc vddl iref crep ibias out 0 cmp
Cl    out 0 10f
Vramp ramp 0 pwl(0 0 250n 0 400n 4.60m 1u 4.60m 3.5u 5.10m 6u 4.60m)
Boutn outn 0 V = v(out)/{vlogic}

.option method=gear reltol=1e-4
.save v(vcc) v(crep) v(outn) v(ramp) i(Vmi)

.control
set num_threads=1
tran 1n 6u
meas tran tup   when v(outn)=0.5 rise=1 td=1u
meas tran tdn   when v(outn)=0.5 fall=1 td=3.5u
meas tran iup   find v(ramp) at=tup
meas tran idn   find v(ramp) at=tdn
meas tran vcup  find v(crep) at=tup
meas tran vcdn  find v(crep) at=tdn
meas tran irup  find i(Vmi) at=tup
meas tran irdn  find i(Vmi) at=tdn
meas tran vccv  find v(vcc) at=900n
let itrip = (iup + idn)/2
let irefm = (irup + irdn)/2
let ktrip = itrip/irefm
let rsm = ((vccv - vcup) + (vccv - vcdn))/(iup + idn)
* k_nominal: cmp_offset at tt without the mismatch sections (nominal run of this deck)
let ktrip_nom = 193.3003
let offset_mv = 1e3*rsm*irefm*(ktrip - ktrip_nom)
* against the design's threshold, 2 Rref/Rs = 2*24*(4 + 1/36) = 193.33
let trip_err_pct = 100*(ktrip/193.3333 - 1)
echo
print offset_mv
print trip_err_pct
print ktrip
.endc
.end
