pa_cal cosim smoke test: the SAR inside ngspice against a behavioural comparator
* Runs pa_cal through d_cosim (spice/pa_cal_cosim.spice) for 1 us: 50 MHz
* clock, VDDL = 1.2 V, POR_N rising at 100 ns, a comparator that is high when
* the code exceeds 11.3. Expect the search to end on 11 with DONE high.
* Run it in a folder holding a copy of build/pa_cal.vvp, which the logic
* opens by its bare name (spice/pa_cal_cosim.spice); $ROOT is the project
* root. Prints smoke_code, smoke_done and smoke_cycles (rising clock
* edges from the rise of POR_N to the rise of DONE; the design gives 26).

.param vlogic=1.2
.param tclk=20n
.include $ROOT/spice/pa_cal_cosim.spice

vvss vss 0 0
vvddl vddl 0 {vlogic}
* Rising edges at 10 ns + k*20 ns: POR_N at 100 ns falls mid-cycle.
vclk clk 0 pulse(0 {vlogic} 10n 50p 50p {tclk/2-50p} {tclk})
vpor por_n 0 pwl(0 0 100n 0 100.1n {vlogic})

* Behavioural comparator: the code's value from d4..d0, high above 11.3.
* 1 kohm and 1 pF: a 1 ns response, well inside the 2-cycle settling.
bcode code 0 v = (16*v(d4) + 8*v(d3) + 4*v(d2) + 2*v(d1) + v(d0)) / {vlogic}
bcmp ncmp 0 v = {vlogic} * u(v(code) - 11.3)
rcmp ncmp cmp 1k
ccmp cmp 0 1p

xcal clk por_n cmp d4 d3 d2 d1 d0 done cal_err vddl vss pa_cal_a

.control
* 50 ps steps resolve the 50 ps bridge edges. Not 20 ps: with this 20 ns
* clock, ngspice-45's d_cosim stalls at 960 ns (the same time point retried
* for ever) when the largest step is exactly 20 ps.
tran 50p 1u
meas tran t_por when v(por_n)=0.6 rise=1
meas tran t_done when v(done)=0.6 rise=1
let n_end = length(code) - 1
let smoke_code = floor(code[n_end] + 0.5)
* (gt, not >: in a control line > redirects the output to a file)
let smoke_done = v(done)[n_end] gt 0.6
* POR_N rises mid-cycle and DONE lags its edge by < 1 ns: the count of
* rising edges in (t_por, t_done] is the ratio rounded up.
let smoke_cycles = ceil((t_done - t_por) / 20n)
echo "smoke_code = $&smoke_code"
echo "smoke_done = $&smoke_done"
echo "smoke_cycles = $&smoke_cycles"
.endc
.end
