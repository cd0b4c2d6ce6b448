Calibration switches unit bench

* supplies
vvdd vdd 0 {vdd}
vvocm vocm 0 1.2

* controls through 1 kohm, set by the control block
vcal cal_src 0 0
vcalb calb_src 0 {vdd}
veq eq_src 0 {vdd}
veqb eqb_src 0 0
rcal cal_src cal 1k
rcalb calb_src calb 1k
req eq_src eq 1k
reqb eqb_src eqb 1k

* summing nodes held, 10 uA test current into the gate and output nodes
vsum_p sum_p 0 1.2 ac 1
vsum_n sum_n 0 1.2
itest_p 0 gate_p 10u
itest_n 0 gate_n 0
voutp outp_src 0 1.2 ac 1
vmeas outp_src outp 0
itest_eq 0 outn 10u

* device under test
xdut sum_p sum_n gate_p gate_n vocm outp outn cal calb eq eqb vdd 0 cal_switches

* second copy for charge injection, summing nodes 5 kohm to vocm as the feedback network, 200 fF gate load
vcal_t cal_t_src 0 pulse(0 {vdd} 50n 1n 1n 199n 400n)
vcalb_t calb_t_src 0 pulse({vdd} 0 50n 1n 1n 199n 400n)
rcal_t cal_t_src cal_t 200
rcalb_t calb_t_src calb_t 200
rsum_tp vocm sum_tp 5k
rsum_tn vocm sum_tn 5k
csum_tp sum_tp 0 100f
csum_tn sum_tn 0 100f
cgate_tp gate_tp 0 200f
cgate_tn gate_tn 0 200f
xinj sum_tp sum_tn gate_tp gate_tn vocm out_tp out_tn cal_t calb_t 0 vdd vdd 0 cal_switches
rout_tp out_tp 0 1meg
rout_tn out_tn 0 1meg

.control
set num_threads=1
op
let vsup = v(vdd)
set vsupply = $&vsup

* series switch over the summing-node range, cal low
dc vsum_p 0.9 1.5 0.05
let ron_s = (v(gate_p) - v(sum_p))/10u
let ron_series_ohm = ron_s[6]
let ron_series_max_ohm = maximum(ron_s)
echo "ron_series_ohm = $&ron_series_ohm"
echo "ron_series_max_ohm = $&ron_series_max_ohm"

* equalizing switch over the whole output range, eq high
dc voutp 0 $vsupply 0.05
let ron_e = (v(outn) - v(outp))/10u
let ron_eq_max_ohm = maximum(ron_e)
echo "ron_eq_max_ohm = $&ron_eq_max_ohm"
op
let ron_eq_ohm = (v(outn) - v(outp))/10u
echo "ron_eq_ohm = $&ron_eq_ohm"

* shorting switch and open series switch, cal high and eq low
alter vcal $vsupply
alter vcalb 0
alter veq 0
alter veqb $vsupply
op
let ron_short_ohm = (v(gate_p) - v(vocm))/10u
echo "ron_short_ohm = $&ron_short_ohm"
alter vsum_p 1.5
alter itest_p 0
op
let roff_series_gohm = 1e-9*(v(sum_p) - v(gate_p))/abs(i(vsum_p))
echo "roff_series_gohm = $&roff_series_gohm"
let ileak_pa = 1e12*abs(i(vsum_p))
echo "ileak_sum_pa = $&ileak_pa"

* load on each output with the equalizing switch open, and on each summing node with the series switch closed
alter itest_eq 0
alter vsum_p 1.2
alter vcal 0
alter vcalb $vsupply
ac lin 1 1meg 1meg
let cload_out_ff = 1e15*abs(imag(i(vmeas)))/(2*pi*1meg)
echo "cload_out_ff = $&cload_out_ff"
let csum_ff = 1e15*abs(imag(i(vsum_p)))/(2*pi*1meg)
echo "csum_ff = $&csum_ff"

* charge injection on the gate nodes at the cal edges
tran 0.1n 450n
let gerr = v(gate_tp) - 1.2
meas tran g_open_max max gerr from=50n to=150n
meas tran g_open_min min gerr from=50n to=150n
meas tran g_close_max max gerr from=250n to=350n
meas tran g_close_min min gerr from=250n to=350n
meas tran g_settled find gerr at=440n
let inj_peak_mv = 1e3*max(max(g_open_max, -g_open_min), max(g_close_max, -g_close_min))
let inj_settled_uv = 1e6*abs(g_settled)
echo "inj_peak_mv = $&inj_peak_mv"
echo "inj_settled_uv = $&inj_settled_uv"
.endc
.end
