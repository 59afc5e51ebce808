* cold-start rig
*
* What the cold-start benches (cal and its variants) share: the amplifier
* with the logic through d_cosim, RF idle (both ports in 50 ohm), IREF from
* an hv PMOS mirror on VCC, CLK 50 MHz from t = 0, and the transient to
* tstop. Each bench adds its supplies vvcc (bias blocks) and vvccpa (the
* cell's own pin, which meters Iq), vvddl, its POR_N source vpor, and the
* parameters tstop and tpor (POR_N's last rise), then includes
* cal_measure.spice for the figures.
.include $ROOT/spice/pa_cal_cosim.spice
.include $ROOT/spice/eband_pa.spice
* reference: 25.0 uA through an hv PMOS mirror on VCC, its supply current
* metered apart (out of the IP's power)
vref_sup vcc vrs 0
.include $ROOT/benches/iref_src.spice
* CLK: a sine from 0 to vlogic, squared by pa_cal's input bridge; a pulse
* source's corners each restart the time step (failure notes)
vclk clk 0 sin({vlogic/2} {vlogic/2} 50meg 0 0 -90)
rin rfin 0 50
rout rfout 0 50
xdut rfin rfout vcc vccpa vddl 0 iref clk por_n done cal_err eband_pa
* start every node at 0 V, as the supplies do (failure notes)
.tran 0.5n {tstop} uic
