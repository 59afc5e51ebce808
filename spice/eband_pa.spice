* eband_pa: the self-calibrating 71-76 GHz class-A cascode power amplifier,
* hand-written top level (IHP SG13G2). Ports:
*   rfin rfout  RF in and out, 50 ohm
*   vcc         1.9-2.1 V supply; vddl the logic's 1.2 V rail
*   vss         ground
*   iref        the bench's reference current, 25.0 uA sourced into this pin
*   clk         50 MHz; por_n the supervisor's power-good (VCC >= 1.9 V, VDDL up)
*   done        calibration done, amplifier biased; cal_err search ended at a range end
* Leaves (xschem, netlisted into build/xschem): pa_cell (segment), pa_ref (Qref),
* cb_bias, bias_mirror, bias_dac with lvl_shift, cmp. Hand-written: pa_core,
* match_in, match_out, coil. The logic pa_cal_a is the bench's choice: the
* RTL through d_cosim (pa_cal_cosim.spice) or a held code (pa_cal_held.spice).
.include coil.spice
.include pa_core.spice
.include match_in.spice
.include match_out.spice
.subckt eband_pa rfin rfout vcc vddl vss iref clk por_n done cal_err l_cbb=8p l_emit=1p
* interconnect estimates (architecture, "Cells and ports"):
* L_cbb = 8 pH: cb_bias's AC-ground capacitor to the core's CB rail centre,
*   a 20 um TopMetal1 strap 40 um wide over the ground plane at 0.4 pH/um;
*   the core's own H-tree on the rail (pa_core) comes after it.
* L_emit = 1 pH a segment, passed to pa_core (its comment gives the source).
* Both are parameters of the top, so that a bench can sweep them (R4).
xmin rfin brf vss match_in
xcore brf vcb cout crepc qb qc vss pa_core lemit={l_emit}
* VIREP meters the replica's current (for the tracking figure)
virep crep crepc 0
* VIQ meters the power cell's collector current through the choke (Iq); the
* replica and Qref are fed apart (crep through cmp's Rs, qc from the DAC).
viq vcc vccq 0
xmout cout rfout vccq vss match_out
xcb vcc vcbr vss cb_bias
lcbb vcbr vcb {l_cbb}
xbm vcc qc qb brf vss bias_mirror
xdac vcc vddl ibias d4 d3 d2 d1 d0 qc vss bias_dac
xcmp vcc vddl iref crep ibias cmpo vss cmp
xcal clk por_n cmpo d4 d3 d2 d1 d0 done cal_err vddl vss pa_cal_a
.ends eband_pa
