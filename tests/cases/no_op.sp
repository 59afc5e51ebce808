no operating point: a log for tests/compress.test
* The current 1 + v^2 into 1 ohm asks v = 1 + v^2, which has no real root:
* Newton, gmin stepping, source stepping and ngspice's transient op all
* fail, under KLU and under Sparse, in a few milliseconds.
b1 0 x i = 1 + v(x)*v(x)
r1 x 0 1
c1 x 0 1p
.option method=gear klu
.control
tran 1p 20p
rusage all
.endc
.end
