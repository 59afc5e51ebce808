ideal 6.02 dB T attenuator between 50 ohm ports: known S-parameters for tests/sparam.test
* A T pad of loss K = 2 in Z0 = 50 ohm: series arms Z0*(K-1)/(K+1) = 50/3,
* shunt arm 2*Z0*K/(K^2-1) = 200/3. Then S11 = S22 = 0, S21 = S12 = 1/K = 0.5:
* gain -6.0206 dB at every frequency, flatness 0, mu = 1/|S12*S21| = 4.
* Swept 1 to 200 GHz in 0.1 GHz steps: 1991 points, 51 of them in 71-76 GHz.
* Writes atten_s.txt in the current folder, in the form sparam::read takes.
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
r1 in mid {50/3}
r2 mid out {50/3}
r3 mid 0 {200/3}
.control
sp lin 1991 1e9 200e9
set wr_singlescale
set wr_vecnames
wrdata atten_s.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
