Trim DAC unit bench

.param period=250n code=0 rn=0 rp=0 hn=0 hp=0

* Supply and reference
vsupply vdd_source 0 dc {vdd}
rsupply vdd_source vdd 1
iref vdd iref dc 10u
rref_shunt vdd iref 10meg

xbias iref vbp vbpc vbdac vdd 0 bias
xdac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rn rnb rp rpb hn hnb hp hpb trimp trimn vbdac vdd 0 trim_dac

* OTA first-stage nodes held at 0.8 V
vtrimp trimp 0 0.8
vtrimn trimn 0 0.8

* Code inputs
* The DC values follow the parameter code for the operating points. In the transient the
* pulses count up one code a period, each bit k toggling every 2^k periods.
vd0 d0_source 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pulse(0 {vdd} {1*period-1n} 2n 2n {1*period-2n} {2*period})
vd1 d1_source 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pulse(0 {vdd} {2*period-1n} 2n 2n {2*period-2n} {4*period})
vd2 d2_source 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pulse(0 {vdd} {4*period-1n} 2n 2n {4*period-2n} {8*period})
vd3 d3_source 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pulse(0 {vdd} {8*period-1n} 2n 2n {8*period-2n} {16*period})
vd4 d4_source 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pulse(0 {vdd} {16*period-1n} 2n 2n {16*period-2n} {32*period})
vd5 d5_source 0 dc {vdd*(floor(code/32)-2*floor(code/64))} pulse(0 {vdd} {32*period-1n} 2n 2n {32*period-2n} {64*period})
vd0b d0b_source 0 dc {vdd*(1-(floor(code/1)-2*floor(code/2)))} pulse({vdd} 0 {1*period-1n} 2n 2n {1*period-2n} {2*period})
vd1b d1b_source 0 dc {vdd*(1-(floor(code/2)-2*floor(code/4)))} pulse({vdd} 0 {2*period-1n} 2n 2n {2*period-2n} {4*period})
vd2b d2b_source 0 dc {vdd*(1-(floor(code/4)-2*floor(code/8)))} pulse({vdd} 0 {4*period-1n} 2n 2n {4*period-2n} {8*period})
vd3b d3b_source 0 dc {vdd*(1-(floor(code/8)-2*floor(code/16)))} pulse({vdd} 0 {8*period-1n} 2n 2n {8*period-2n} {16*period})
vd4b d4b_source 0 dc {vdd*(1-(floor(code/16)-2*floor(code/32)))} pulse({vdd} 0 {16*period-1n} 2n 2n {16*period-2n} {32*period})
vd5b d5b_source 0 dc {vdd*(1-(floor(code/32)-2*floor(code/64)))} pulse({vdd} 0 {32*period-1n} 2n 2n {32*period-2n} {64*period})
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

* Step through all 64 codes
let idiff = vector(64)
let isum = vector(64)
let index = 0
dowhile index lt 64
  set code_value = $&index
  alterparam code = $code_value
  reset
  op
  let idiff[index] = i(vtrimp) - i(vtrimn)
  let isum[index] = i(vtrimp) + i(vtrimn)
  let index = index + 1
end

* Steer the rounding element at code 31
* Each current is the change at its node against the element dumped.
alterparam code = 31
reset
op
set trimn_dumped = $&i(vtrimn)
set trimp_dumped = $&i(vtrimp)
alterparam rn = 1
reset
op
let round_ua = (i(vtrimn) - $trimn_dumped) * 1e6
set round_value = $&round_ua
alterparam hn = 1
reset
op
let track_n_ua = (i(vtrimn) - $trimn_dumped) * 1e6
set track_n_value = $&track_n_ua
alterparam rn = 0
alterparam hn = 0
alterparam rp = 1
alterparam hp = 1
reset
op
let track_p_ua = (i(vtrimp) - $trimp_dumped) * 1e6
set track_p_value = $&track_p_ua
alterparam rp = 0
alterparam hp = 0
alterparam code = 0
reset

* Report the transfer
let idiff_c0_ua = idiff[0] * 1e6
let idiff_c63_ua = idiff[63] * 1e6
let step_ua = (idiff[63] - idiff[0]) / 63 * 1e6
let iu_ua = step_ua / 2
let isum_ua = isum[31] * 1e6
let isum_spread_na = (vecmax(isum) - vecmin(isum)) * 1e9
let dnl_max_lsb = 0
let inl_max_lsb = 0
let index = 1
dowhile index lt 64
  let dnl = abs((idiff[index] - idiff[index - 1]) / (step_ua * 1e-6) - 1)
  let inl = abs((idiff[index] - idiff[0]) / (step_ua * 1e-6) - index)
  if dnl gt dnl_max_lsb
    let dnl_max_lsb = dnl
  end
  if inl gt inl_max_lsb
    let inl_max_lsb = inl
  end
  let index = index + 1
end
let dnl_31_32_lsb = (idiff[32] - idiff[31]) / (step_ua * 1e-6) - 1
let dnl_15_16_lsb = (idiff[16] - idiff[15]) / (step_ua * 1e-6) - 1
* The major carry over two unit currents, the average step: 1.0 for a perfect DAC
let carry_ratio = (idiff[32] - idiff[31]) / (step_ua * 1e-6)
echo "idiff_c0_ua = $&idiff_c0_ua"
echo "idiff_c63_ua = $&idiff_c63_ua"
echo "step_ua = $&step_ua"
echo "iu_ua = $&iu_ua"
echo "isum_ua = $&isum_ua"
echo "isum_spread_na = $&isum_spread_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "dnl_31_32_lsb = $&dnl_31_32_lsb"
echo "dnl_15_16_lsb = $&dnl_15_16_lsb"
echo "carry_ratio = $&carry_ratio"
echo "inl_max_lsb = $&inl_max_lsb"
echo "round_ua = $round_value"
echo "track_n_ua = $track_n_value"
echo "track_p_ua = $track_p_value"
let track_units = $track_n_value / iu_ua
echo "track_units = $&track_units"

* Sweep the output node at code 0, where all 63 units flow into trimn
dc vtrimn 0.3 2.0 0.1
let itrimn_dc = i(vtrimn)
let ifs_0v3_ua = itrimn_dc[0] * 1e6
let ifs_0v8_ua = itrimn_dc[5] * 1e6
let ifs_2v0_ua = itrimn_dc[17] * 1e6
let ifs_change_pct = (ifs_0v3_ua - ifs_2v0_ua) / ifs_0v8_ua * 100
echo "ifs_0v3_ua = $&ifs_0v3_ua"
echo "ifs_2v0_ua = $&ifs_2v0_ua"
echo "ifs_change_pct = $&ifs_change_pct"

* Count up through the codes and integrate the glitch charge at the 31 to 32 carry
* The charge is taken against an ideal step at the carry, over 20 ns before and 100 ns after.
tran 0.1n 8.1u 7.98u 0.1n
linearize i(vtrimp) i(vtrimn)
let carry = 200
let itrimp = i(vtrimp)
let itrimn = i(vtrimn)
let before_p = itrimp[0]
let before_n = itrimn[0]
let after_p = itrimp[length(itrimp) - 1]
let after_n = itrimn[length(itrimn) - 1]
let ideal_p = before_p + (after_p - before_p) * (time ge time[carry])
let ideal_n = before_n + (after_n - before_n) * (time ge time[carry])
let glitch_p_fc = mean(itrimp - ideal_p) * length(itrimp) * 0.1e-9 * 1e15
let glitch_n_fc = mean(itrimn - ideal_n) * length(itrimn) * 0.1e-9 * 1e15
let spike_p_ua = vecmax(abs(itrimp - ideal_p)) * 1e6
echo "glitch_p_fc = $&glitch_p_fc"
echo "glitch_n_fc = $&glitch_n_fc"
echo "spike_p_ua = $&spike_p_ua"
.endc
.end
