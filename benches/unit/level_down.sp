Level-down shifter unit bench

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddl_load vddl_load 0 {vddl}

* input at vdd level, 2 ns edges, 100 ohm source as from the comparator inverter
vin in_src 0 pulse(0 {vdd} 100n 2n 2n 198n 400n)
rin in_src in 100

* device under test, loaded by a standard-cell input and wire
xdut in out vddl 0 level_down
xload loadout out vddl_load 0 sg13g2_buf_2
cw_out out 0 5f

.control
set num_threads=1
save all
tran 0.1n 900n
let vsup = v(vdd)[0]
let vlow = v(vddl)[0]
let vhalf = vsup/2
let vouthalf = vlow/2

* delays from the input at half vddl, near the first inverter threshold, to the output at half vddl
meas tran t_rise trig v(in) val=$&vouthalf rise=2 targ v(out) val=$&vouthalf rise=2
meas tran t_fall trig v(in) val=$&vouthalf fall=2 targ v(out) val=$&vouthalf fall=2
let tpd_rise_ns = 1e9*t_rise
let tpd_fall_ns = 1e9*t_fall
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"

* levels at the end of each half period
meas tran v_hi find v(out) at=690n
meas tran v_lo find v(out) at=890n
let works = (v_hi gt 0.9*vlow) and (v_lo lt 0.1*vlow)
echo "works = $&works"

* idle current from vddl, input high and then low
meas tran i_hi avg i(vvddl) from=650n to=690n
meas tran i_lo avg i(vvddl) from=850n to=890n
let iidle_na = 1e9*max(abs(i_hi), abs(i_lo))
echo "iidle_na = $&iidle_na"
.endc
.end
