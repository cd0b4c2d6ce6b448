Trim DAC major carry

.param code=0 rn=0 rp=0 hn=0 hp=0

* Supply
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 1

* Unit current servo
* The DAC is judged alone, without the bias block, so vbdac is servoed until the 63 units
* deliver 63 times the design's unit current of 0.137 uA into trimp and trimn together.
.param iunit=0.137u
htotal total 0 poly(2) vtrimp vtrimn 0 1e6 1e6
bservo vbdac 0 v = v(vdd) - 1 + 10 * (v(total) - 63 * iunit * 1e6)
xdac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rn rnb rp rpb hn hnb hp hpb trimp trimn vbdac vdd 0 trim_dac

* OTA first-stage nodes held at 0.8 V
vtrimp trimp 0 0.8
vtrimn trimn 0 0.8

* Code inputs, set by the parameter code
vd0 d0_source 0 dc {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1_source 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2_source 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3_source 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4_source 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5_source 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
vd0b d0b_source 0 dc {vdd*(1-(floor(code/1)-2*floor(code/2)))}
vd1b d1b_source 0 dc {vdd*(1-(floor(code/2)-2*floor(code/4)))}
vd2b d2b_source 0 dc {vdd*(1-(floor(code/4)-2*floor(code/8)))}
vd3b d3b_source 0 dc {vdd*(1-(floor(code/8)-2*floor(code/16)))}
vd4b d4b_source 0 dc {vdd*(1-(floor(code/16)-2*floor(code/32)))}
vd5b d5b_source 0 dc {vdd*(1-(floor(code/32)-2*floor(code/64)))}
rd0 d0_source d0 500
rd1 d1_source d1 500
rd2 d2_source d2 500
rd3 d3_source d3 500
rd4 d4_source d4 500
rd5 d5_source d5 500
rd0b d0b_source d0b 500
rd1b d1b_source d1b 500
rd2b d2b_source d2b 500
rd3b d3b_source d3b 500
rd4b d4b_source d4b 500
rd5b d5b_source d5b 500

* Rounding element, set by the parameters rn, rp, hn and hp
vrn rn_source 0 dc {vdd*rn}
vrnb rnb_source 0 dc {vdd*(1-rn)}
vrp rp_source 0 dc {vdd*rp}
vrpb rpb_source 0 dc {vdd*(1-rp)}
vhn hn_source 0 dc {vdd*hn}
vhnb hnb_source 0 dc {vdd*(1-hn)}
vhp hp_source 0 dc {vdd*hp}
vhpb hpb_source 0 dc {vdd*(1-hp)}
rrn rn_source rn 500
rrnb rnb_source rnb 500
rrp rp_source rp 500
rrpb rpb_source rpb 500
rhn hn_source hn 500
rhnb hnb_source hnb 500
rhp hp_source hp 500
rhpb hpb_source hpb 500

.control
set num_threads=1

* Differential current at the rails and across the major carry
let codes = vector(4)
let codes[1] = 31
let codes[2] = 32
let codes[3] = 63
let idiff = vector(4)
let index = 0
dowhile index lt 4
  let code_now = codes[index]
  set code_value = $&code_now
  alterparam code = $code_value
  reset
  op
  let idiff[index] = i(vtrimp) - i(vtrimn)
  let index = index + 1
end

* Carry step over two unit currents, the average step: 1.0 for a perfect DAC
let step_ua = (idiff[3] - idiff[0]) / 63 * 1e6
let carry_ratio = (idiff[2] - idiff[1]) / (step_ua * 1e-6)
echo "step_ua = $&step_ua"
echo "carry_ratio = $&carry_ratio"
.endc
.end
