bias_dac output compliance: code 31, idac swept from 0.3 V to VCC
* Design review R2: a DC run at slow_cold, code 31, printing the DAC's compliance
* margin. All five bits high (the inputs are held, so the level shifters have no
* latch to resolve and a DC sweep is valid). Ibias is the comparator's 25 uA.
* compliance_v: the highest v(idac) up to which I(idac) stays within 0.5 % of
*               I(idac = 0.5 V) over the whole span 0.5 V .. compliance_v
* headroom_v:   vdd - compliance_v (must be at most 0.6 V)
* idac_05_ua:   I(idac) at 0.5 V, code 31

Vcc vcc 0 {vdd}
Vddl vddl 0 {vlogic}
Ib ibias 0 25u
Vd4 d4 0 {vlogic}
Vd3 d3 0 {vlogic}
Vd2 d2 0 {vlogic}
Vd1 d1 0 {vlogic}
Vd0 d0 0 {vlogic}
Vidac idac 0 0.5
X1 vcc vddl ibias d4 d3 d2 d1 d0 idac 0 bias_dac

.dc Vidac 0.3 {vdd} 0.002

.control
run
let io = i(Vidac)
let vi = v(idac)
let vs = v(vcc)
meas dc i05 find io at=0.5
let dev = abs(io/i05 - 1)
* walk up from 0.5 V to the first point outside the 0.5 % band
let comp = 0.5
let n = length(io)
let k = 0
let done = 0
while k < n
  if done = 0
    if vi[k] >= 0.5
      if dev[k] > 0.005
        let done = 1
      else
        let comp = vi[k]
      end
    end
  end
  let k = k + 1
end
let head = vs[0] - comp
let i05u = i05*1e6
echo "compliance_v = $&comp"
echo "headroom_v = $&head"
echo "idac_05_ua = $&i05u"
.endc
.end
