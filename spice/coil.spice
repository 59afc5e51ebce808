* coil: matching-network coil
*
* A lumped matching-network coil of Q 15 at 73 GHz (hand-written model).
* In band the series resistance is R73 = 2*pi*73 GHz*L/15 (specification,
* "The matching networks"). Below the band a real coil's resistance falls with
* skin depth, roughly as the square root of frequency, so a constant R73 would
* add damping that is not there and flatter mu at 1-30 GHz (second review,
* case 2). Here:
*   - an R-L ladder gives Re Z = R73*sqrt(f/73 GHz) within about 10 % from
*     1 to 73 GHz, and R73 at 73 GHz: 0.10 R73 always, 0.15 R73 above 3 GHz,
*     0.25 R73 above 12 GHz, 0.66 R73 above 40 GHz (each Rk parallel Lk with
*     Rk/(2 pi Lk) at that corner);
*   - RDC parallel CDC adds 0.90 R73 at DC only (corner 30 MHz), so the DC
*     drop is that of R73, as the specification's coil has.
* The ladder's inductances add 0.42 L below 3 GHz and 2 % at 73 GHz.
.subckt coil a b l=100p
.param r73={2*3.14159265*73e9*l/15}
lmain a n1 {l}
r0 n1 n2 {0.10*r73}
r1 n2 n3 {0.15*r73}
l1 n2 n3 {0.15*r73/(2*3.14159265*3e9)}
r2 n3 n4 {0.25*r73}
l2 n3 n4 {0.25*r73/(2*3.14159265*12e9)}
r3 n4 n5 {0.66*r73}
l3 n4 n5 {0.66*r73/(2*3.14159265*40e9)}
rdc n5 b {0.90*r73}
cdc n5 b {1/(2*3.14159265*0.03e9*0.90*r73)}
.ends coil
