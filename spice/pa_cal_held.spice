* pa_cal_a at a held code
*
* The calibration logic's outputs held, for the small-signal and DC benches
* that run at the code a cal transient found (an XSPICE d_cosim instance has
* no operating point of its own). Same ports as pa_cal_cosim.spice. Takes
* the global parameters held_b4 .. held_b0 (each 0 or 1) and held_done
* (1: run mode; 0: search mode), which the bench sets, and the rail from
* vddl. CAL_ERR is low.
.subckt pa_cal_a clk por_n cmp d4 d3 d2 d1 d0 done cal_err vddl vss
bd4 d4 vss v = {held_b4} * v(vddl, vss)
bd3 d3 vss v = {held_b3} * v(vddl, vss)
bd2 d2 vss v = {held_b2} * v(vddl, vss)
bd1 d1 vss v = {held_b1} * v(vddl, vss)
bd0 d0 vss v = {held_b0} * v(vddl, vss)
bdone done vss v = {held_done} * v(vddl, vss)
rerr cal_err vss 1k
.ends pa_cal_a
