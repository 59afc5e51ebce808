* eband_pa top level
*
* The self-calibrating 71-76 GHz class-A cascode power amplifier (IHP SG13G2).
* Ports:
*   rfin rfout  RF in and out, 50 ohm
*   vcc         1.9-2.1 V supply of the bias blocks and the replica
*   vccpa       the power cell's own supply (the choke), so that Iq is metered outside
*   vddl        the logic's 1.2 V rail; vss ground
*   iref        the bench's reference current, 25.0 uA sourced into this pin
*   clk         50 MHz; por_n the supervisor's power-good (VCC >= 1.9 V, VDDL up)
*   done        calibration done, amplifier on; cal_err search ended at a range end
* Modes: DONE drives a sixth lvl_shift, whose out is EN and outb SEARCH. EN
* raises the power fingers' CB rail vcb (run); SEARCH raises the replica's
* rail vcbr (off, search, error). Every base feed stays connected.
* Leaves (xschem): pa_cell, pa_ref, cb_bias, bias_mirror, bias_dac,
* lvl_shift, cmp. Hand-written: pa_core, match_in, match_out, coil. The
* logic pa_cal_a is the bench's choice: the RTL through d_cosim
* (pa_cal_cosim.spice) or a held code (pa_cal_held.spice).
.include coil.spice
.include pa_core.spice
.include match_in.spice
.include match_out.spice
.subckt eband_pa rfin rfout vcc vccpa vddl vss iref clk por_n done cal_err l_cbb=8p l_emit=0.25p
* L_cbb: cb_bias's AC ground to the core's CB rail centre, a 20 um
* TopMetal1 strap 40 um wide over the ground plane at 0.4 pH/um. L_emit is
* passed to pa_core. Both are parameters so that a bench can sweep them.
xmin rfin brf vss match_in
xcore brf brep vcb vcbr cout crep qb qc vss pa_core lemit={l_emit}
xmout cout rfout vccpa vss match_out
* rails and their modes
xcb vcc en search vcbx vcbr vss cb_bias
lcbb vcbx vcb {l_cbb}
xen vddl vcc done en search vss lvl_shift
* bias loop, DAC, comparator, logic
xbm vcc qc qb brf brep vss bias_mirror
xdac vcc vddl ibias d4 d3 d2 d1 d0 qc vss bias_dac
xcmp vcc vddl iref crep ibias cmpo vss cmp
xcal clk por_n cmpo d4 d3 d2 d1 d0 done cal_err vddl vss pa_cal_a
.ends eband_pa
