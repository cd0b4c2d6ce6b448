Level-up shifter unit bench

* supplies
vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vvddl_buf vddl_buf 0 {vddl}

* input through a standard-cell buffer on vddl
vin in_src 0 pulse(0 {vddl} 100n 1n 1n 199n 400n)
xb inbuf in_src vddl_buf 0 sg13g2_buf_2

* device under test, 200 fF on each output
xdut inbuf out outb vddl vdd 0 level_up
cout out 0 200f
coutb outb 0 200f

.control
set num_threads=1
save all
tran 0.1n 900n
let vsup = v(vdd)[0]
let vlow = v(vddl)[0]
let vhalf = vsup/2
let vinhalf = vlow/2

* delays from the buffered input at half vddl to the outputs at half vdd
meas tran t_out_rise trig v(inbuf) val=$&vinhalf rise=2 targ v(out) val=$&vhalf rise=2
meas tran t_out_fall trig v(inbuf) val=$&vinhalf fall=2 targ v(out) val=$&vhalf fall=2
meas tran t_outb_fall trig v(inbuf) val=$&vinhalf rise=2 targ v(outb) val=$&vhalf fall=2
meas tran t_outb_rise trig v(inbuf) val=$&vinhalf fall=2 targ v(outb) val=$&vhalf rise=2
let tpd_rise_ns = 1e9*max(t_out_rise, t_outb_rise)
let tpd_fall_ns = 1e9*max(t_out_fall, t_outb_fall)
echo "tpd_rise_ns = $&tpd_rise_ns"
echo "tpd_fall_ns = $&tpd_fall_ns"

* levels at the end of each half period
meas tran v_out_hi find v(out) at=690n
meas tran v_outb_lo find v(outb) at=690n
meas tran v_out_lo find v(out) at=890n
meas tran v_outb_hi find v(outb) at=890n
let works = (v_out_hi gt 0.9*vsup) and (v_outb_lo lt 0.1*vsup) and (v_out_lo lt 0.1*vsup) and (v_outb_hi gt 0.9*vsup)
echo "works = $&works"

* idle current of the shifter from both supplies, input high and then low
meas tran i_vdd_hi avg i(vvdd) from=650n to=690n
meas tran i_vddl_hi avg i(vvddl) from=650n to=690n
meas tran i_vdd_lo avg i(vvdd) from=850n to=890n
meas tran i_vddl_lo avg i(vvddl) from=850n to=890n
let iidle_na = 1e9*max(abs(i_vdd_hi) + abs(i_vddl_hi), abs(i_vdd_lo) + abs(i_vddl_lo))
echo "iidle_na = $&iidle_na"
.endc
.end
