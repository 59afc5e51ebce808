a held amplifier in miniature, for drive::sparse_op in tests/compress.test
* Its bias rail xdut.brf divides the 2 V rail vccpa in two: 1 V, and the
* rail delivers 1 mA.
vvccpa vccpa 0 2
.subckt amp vccpa
r1 vccpa brf 1k
r2 brf 0 1k
.ends
xdut vccpa amp
@NODESET@
.option method=gear reltol=1e-4 @SOLVER@
.control
set num_threads=1
tran 1p 10p
rusage all
.endc
.end
