bias_dac output compliance: code 31, idac stepped from 0.5 V to VCC
* Design review R2: a run at every corner, code 31, printing the DAC's compliance
* margin. All five bits high. The level shifters are latches, so this is a
* transient, not a DC sweep (a DC sweep found a false operating point with 17 mA
* through the switches at the fast corners): VCC ramps 0 -> vdd in 200 ns with the
* bits already held, and ibias is sunk by 25.0 uA (the comparator's copy) from t = 0.
* idac is held at 0.5 V until 2 us, then raised in 10 mV steps, one every 300 ns
* (each step a 30 ns ramp), and I(idac) is read in the last 30 ns of each step. A
* continuous sweep is no good: the cascodes' drain-gate charge reaches the 25 uA
* reference, and 0.5 V/us read 0.17 V low. 300 ns is more than 10 settling time
* constants of the reference. The result is conservative by at most one step.
* compliance_v: the highest v(idac) up to which I(idac) stays within 0.5 % of
*               I(idac = 0.5 V) over the whole span 0.5 V .. compliance_v
* headroom_v:   vdd - compliance_v (must be at most 0.6 V)
* idac_05_ua:   I(idac) at 0.5 V, code 31 (at 1.9 us, before the sweep)

Vcc vcc 0 pwl(0 0 200n {vdd})
Vddl vddl 0 {vlogic}
Ib ibias 0 25u
Vd4 d4 0 {vlogic}
Vd3 d3 0 {vlogic}
Vd2 d2 0 {vlogic}
Vd1 d1 0 {vlogic}
Vd0 d0 0 {vlogic}
* staircase: u counts the steps; the ramp within a step keeps v(idac) continuous
Bstep idacs 0 V = 0.5 + 0.01*(floor(max(time-2u, 0)/300n) + min(1, 10*(max(time-2u, 0)/300n - floor(max(time-2u, 0)/300n))))
Vidac idac idacs 0
X1 vcc vddl ibias d4 d3 d2 d1 d0 idac 0 bias_dac

.option method=gear reltol=1e-5 abstol=1e-12
.save i(Vidac) v(idac) v(vcc)
.csparam vddc={vdd}
.csparam tstop={2u + 300n*(vdd - 0.5)/0.01 + 300n}
.control
set num_threads=1
tran 5n $&tstop
meas tran i05 find i(Vidac) at=1.9u
let io = i(Vidac)
let vi = v(idac)
let vs = v(vcc)
let tm = time
let dev = abs(io/i05 - 1)
let ph = (tm - 2e-6)/300e-9 - floor((tm - 2e-6)/300e-9)
* walk up from the start of the steps to the first reading outside the 0.5 % band
* phase within a step: read only its last 10 %
let comp = 0.5
let n = length(io)
let k = 0
let done = 0
while k < n
  if done = 0
    if (tm[k] ge 2e-6) and (ph[k] ge 0.9)
      if dev[k] gt 0.005
        let done = 1
      else
        let comp = vi[k]
      end
    end
  end
  let k = k + 1
end
let head = vddc - comp
let i05u = i05*1e6
echo "compliance_v = $&comp"
echo "headroom_v = $&head"
echo "idac_05_ua = $&i05u"
.endc
.end
