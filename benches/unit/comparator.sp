Comparator unit bench

* supplies
vvdd vdd 0 {vdd}

* strobe as in calibration, 100 ohm source
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk 100

* inputs: -1 mV, +1 mV, -1 mV, +1.5 V, -1.5 V, +1 mV, then a ramp from -16 mV to +16 mV
.param vcm=1.2
vinp inp_src 0 pwl(0 {vcm-0.5m} 1.2u {vcm-0.5m} 1.202u {vcm+0.5m} 2.2u {vcm+0.5m} 2.202u {vcm-0.5m}
+ 3.2u {vcm-0.5m} 3.202u {vcm+0.75} 4.2u {vcm+0.75} 4.202u {vcm-0.75} 5.2u {vcm-0.75} 5.202u {vcm+0.5m}
+ 6.2u {vcm+0.5m} 6.202u {vcm-8m} 46.2u {vcm+8m}) ac 1
vinn inn_src 0 pwl(0 {vcm+0.5m} 1.2u {vcm+0.5m} 1.202u {vcm-0.5m} 2.2u {vcm-0.5m} 2.202u {vcm+0.5m}
+ 3.2u {vcm+0.5m} 3.202u {vcm-0.75} 4.2u {vcm-0.75} 4.202u {vcm+0.75} 5.2u {vcm+0.75} 5.202u {vcm-0.5m}
+ 6.2u {vcm-0.5m} 6.202u {vcm+8m} 46.2u {vcm-8m})

* driver outputs, 100 ohm and 2 pF each
rinp inp_src inp 100
rinn inn_src inn 100
cinp inp 0 2p
cinn inn 0 2p
vmp inp inp_pin 0
vmn inn inn_pin 0

* device under test and its load, a level_down input
xdut inp_pin inn_pin clk out vdd 0 comparator
xload_n load_mid out 0 0 sg13_hv_nmos w=1u l=0.45u
xload_p load_mid out vddl_load vddl_load sg13_hv_pmos w=2u l=0.4u
vvddl vddl_load 0 {vddl}
cw_out out 0 5f

.control
set num_threads=1
save all
tran 0.2n 46.2u

* decisions as out levels, sampled 10 ns before the end of each evaluation
let vsup = v(vdd)[0]
let vhalf = vsup/2
set vsupply = $&vsup
meas tran v_c1 find v(out) at=1.99u
meas tran v_c2 find v(out) at=2.99u
meas tran v_c3 find v(out) at=3.99u
meas tran v_c4 find v(out) at=4.99u
meas tran v_c5 find v(out) at=5.99u
let decision_pos = v_c1 gt vhalf
let decision_neg = v_c2 gt vhalf
let decision_large = (v_c3 gt vhalf) and (v_c4 lt vhalf) and (v_c5 gt vhalf)
echo "decision_pos = $&decision_pos"
echo "decision_neg = $&decision_neg"
echo "decision_large = $&decision_large"

* decision time, clk rise to out at half supply
meas tran t_rise trig v(clk) val=$&vhalf rise=2 targ v(out) val=$&vhalf rise=1 td=1.4u
meas tran t_fall trig v(clk) val=$&vhalf rise=3 targ v(out) val=$&vhalf fall=1 td=2.4u
let tdecide_ns = 1e9*max(t_rise, t_fall)
echo "tdecide_ns = $&tdecide_ns"

* hold through precharge, sampled at the end of each precharge
meas tran v_h1 find v(out) at=2.49u
meas tran v_h2 find v(out) at=3.49u
meas tran v_h3 find v(out) at=4.49u
meas tran v_h4 find v(out) at=5.49u
meas tran vmax_h2 max v(out) from=3.0u to=3.49u
meas tran vmin_h1 min v(out) from=2.0u to=2.49u
let hold_ok = (v_h1 gt 0.9*vsup) and (v_h2 lt 0.1*vsup) and (v_h3 gt 0.9*vsup) and (v_h4 lt 0.1*vsup) and (vmin_h1 gt 0.9*vsup) and (vmax_h2 lt 0.1*vsup)
echo "hold_ok = $&hold_ok"

* differential kickback during the 1 mV evaluations
let kick = v(inp) - v(inn) - v(inp_src) + v(inn_src)
meas tran kick_max max kick from=1.49u to=2.0u
meas tran kick_min min kick from=1.49u to=2.0u
let kickback_mv = 1e3*max(kick_max, -kick_min)
echo "kickback_mv = $&kickback_mv"

* offset from the ramp, the input at which out first goes high
meas tran t_flip when v(out)=$&vhalf rise=1 td=6.3u
let offset_mv = 1e3*(-16m + 32m*(t_flip - 6.202u)/40u)
echo "offset_mv = $&offset_mv"

* supply current idle, clk low and static
meas tran i_idle avg i(vvdd) from=1.40u to=1.48u
let iidle_ua = abs(i_idle)*1e6
echo "iidle_ua = $&iidle_ua"

* input capacitance, clk low and then clk held high
ac lin 1 1meg 1meg
let cin_idle_ff = 1e15*abs(imag(i(vmp)))/(2*pi*1meg)
echo "cin_idle_ff = $&cin_idle_ff"
alter @vclk[pulse] = [ $vsupply $vsupply 0 2n 2n 1u 2u ]
ac lin 1 1meg 1meg
let cin_eval_ff = 1e15*abs(imag(i(vmp)))/(2*pi*1meg)
echo "cin_eval_ff = $&cin_eval_ff"
.endc
.end
