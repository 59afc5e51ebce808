* pa_cal_a through d_cosim
*
* The calibration logic pa_cal, run inside ngspice by XSPICE d_cosim
* with Icarus Verilog (ivlng) on the compiled wrapper pa_cal_cosim.
*
* Build the simulation file first (from the project root):
*   iverilog -g2012 -s pa_cal_cosim -o build/pa_cal.vvp rtl/pa_cal_cosim.sv rtl/pa_cal.sv
* The deck opens it as pa_cal.vvp in ngspice's working directory:
* bench::cold_start (scripts/bench.tcl) copies it into the run folder, and
* bench::ngspice runs ngspice there.
*
* Ports: the architecture's pa_cal (clk por_n cmp -> code[4:0] done cal_err)
* plus the 1.2 V logic rail vddl and its ground vss. Takes the parameter
* {vlogic}, the nominal logic rail of the corner (1.08 / 1.2 / 1.32 V).
*
* Every XSPICE delay is set here: bridges and d_cosim default to 1 ns, which
* is 5 % of the 20 ns clock period and would shift the benches' edge timing.

.subckt pa_cal_a clk por_n cmp d4 d3 d2 d1 d0 done cal_err vddl vss

* Analog to digital, referred to vss. Thresholds at 35 % and 65 % of the
* nominal rail: a CMOS input's guaranteed low and high levels.
abr_in [%vd(por_n vss) %vd(cmp vss) %vd(clk vss)] [dpor dcmp dclk] pa_cal_in
.model pa_cal_in adc_bridge in_low={0.35*vlogic} in_high={0.65*vlogic}
+ rise_delay=50p fall_delay=50p

* The logic. d_cosim maps its node lists on the wrapper's two vectors from
* the most significant bit: ins = {por_n, cmp, clk},
* outs = {cal_err, done, code[4:0]}. delay: 50 ps, a gate's clock-to-output.
* sim_args is a bare lowercase file name because ngspice lowercases a model
* card's strings: an absolute path under a folder with capitals does not
* open, and the run goes on without its logic (vvp opens the name relative
* to the working directory).
acal [dpor dcmp dclk] [derr ddone dq4 dq3 dq2 dq1 dq0] pa_cal_rtl
.model pa_cal_rtl d_cosim simulation="ivlng" sim_args=["pa_cal.vvp"]
+ delay=50p

* Digital to a 0..1 level (ground-referred internal nodes), 50 ps edges.
abr_out [derr ddone dq4 dq3 dq2 dq1 dq0] [lerr ldone l4 l3 l2 l1 l0] pa_cal_out
.model pa_cal_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=50p t_fall=50p input_load=1f

* Output stages: level times the rail, so an output never rises above VDDL
* and is 0 while VDDL is absent. 100 ohm and 5 fF: a 0.5 ps pole that keeps
* the B sources off a hard node without slowing the 50 ps edges.
bo4 n4 vss v = v(l4) * v(vddl, vss)
ro4 n4 d4 100
co4 d4 vss 5f
bo3 n3 vss v = v(l3) * v(vddl, vss)
ro3 n3 d3 100
co3 d3 vss 5f
bo2 n2 vss v = v(l2) * v(vddl, vss)
ro2 n2 d2 100
co2 d2 vss 5f
bo1 n1 vss v = v(l1) * v(vddl, vss)
ro1 n1 d1 100
co1 d1 vss 5f
bo0 n0 vss v = v(l0) * v(vddl, vss)
ro0 n0 d0 100
co0 d0 vss 5f
bodn ndn vss v = v(ldone) * v(vddl, vss)
rodn ndn done 100
codn done vss 5f
boer ner vss v = v(lerr) * v(vddl, vss)
roer ner cal_err 100
coer cal_err vss 5f

.ends pa_cal_a
