driven pad: known Pout for tests/compress.test
* The driven run's source, load, setting and output of scripts/drive.tcl
* around a matched T pad of loss K = 2 in 50 ohm (series arms 50/3, shunt
* arm 200/3): a 1 V peak source of 50 ohm makes 2.5 mW available
* (3.9794 dBm), all of it delivered, and rfout takes a quarter of it,
* -2.0412 dBm. Writes drive_pad.txt into the folder it runs in.
vrf rfsrc 0 sin(0 1 73e9)
rsrc rfsrc rfin 50
r1 rfin mid {50/3}
r2 mid rfout {50/3}
r3 mid 0 {200/3}
rload rfout 0 50
.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(rfout)
tran 1p 3n 0 0.2p
rusage all
linearize
set wr_singlescale
set wr_vecnames
wrdata drive_pad.txt v(rfout)
.endc
.end
