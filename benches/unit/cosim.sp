Calibration logic co-simulation, unit bench
.include ../cal_logic.inc

* Supply and stimulus
vsupply supply 0 {vddl}
rsupply supply vddl 1
csupply vddl 0 100p $ holds vddl through the buffer edges
vclock clock_source 0 pulse(0 {vddl} 0 2n 2n 498n 1u)
rclock clock_source clk 100
vreset reset_source 0 pwl(0 0 6.25u 0 6.252u {vddl})
rreset reset_source rst_n 100

* Stand in for the OTA and comparator
* The residual is taken to cross zero between codes 37 and 38, so comp stays
* high up to code 37 and the search must end on 37. The RC gives comp a finite edge.
btrim trim_code 0 v = u(v(trim5) - vddl/2)*32 + u(v(trim4) - vddl/2)*16 + u(v(trim3) - vddl/2)*8
+ + u(v(trim2) - vddl/2)*4 + u(v(trim1) - vddl/2)*2 + u(v(trim0) - vddl/2)
bcomp comp_source 0 v = vddl * u(37.5 - v(trim_code))
rcomp comp_source comp 1k $ 1 ns edge with ccomp
ccomp comp 0 1p

* Gain select from the parameter gain (1, 2 or 4)
.param gain=2
vgain1 gain1 0 {vddl*(gain>3)}
vgain0 gain0 0 {vddl*(gain<2)}

* Logic under test
* The eq output is wired to net eq_ctl, because ngspice reads eq as an operator.
xlogic clk rst_n comp low low gain1 gain0 low low low low low low trim5 trim4 trim3 trim2 trim1 trim0 cal eq_ctl strobe
+ done saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl 0 cal_logic
vlow low 0 0

* Load the outputs
* Each output carries 5 fF, about a trim DAC switch gate and its routing.
cload5 trim5 0 5f
cload4 trim4 0 5f
cload3 trim3 0 5f
cload2 trim2 0 5f
cload1 trim1 0 5f
cload0 trim0 0 5f
cloadcal cal 0 5f
cloadeq eq_ctl 0 5f
cloadstrobe strobe 0 5f
cloaddone done 0 5f
cloadsaturated saturated 0 5f
cloadbusy busy 0 5f
cloadround_n round_n 0 5f
cloadround_p round_p 0 5f
cloadhalf_n half_n 0 5f
cloadhalf_p half_p 0 5f

.control
set num_threads=1
save supply clk rst_n comp trim_code cal eq_ctl strobe done saturated
tran 5n 65u 0 20n
echo "progress: transient done"

* Read the result
meas tran supply_level find v(supply) at=1u
let half = supply_level / 2
meas tran code_final find v(trim_code) at=64u
meas tran saturated_level find v(saturated) at=64u
meas tran done_time when v(done)=half rise=1
let code = floor(code_final + 0.5)
let saturated = saturated_level gt half
let done_us = done_time * 1e6
echo "code = $&code"
echo "done_us = $&done_us"
echo "saturated = $&saturated"

* Count the eq and strobe pulses
let eq_level = v(eq_ctl) gt half
let strobe_level = v(strobe) gt half
let points = length(eq_level)
let eq_step = eq_level[1,points-1] - eq_level[0,points-2]
let strobe_step = strobe_level[1,points-1] - strobe_level[0,points-2]
let eq_pulses = floor(mean(eq_step gt 0.5) * (points - 1) + 0.5)
let strobe_pulses = floor(mean(strobe_step gt 0.5) * (points - 1) + 0.5)
echo "eq_pulses = $&eq_pulses"
echo "strobe_pulses = $&strobe_pulses"

* Check the timing of the first bit
meas tran eq_rise when v(eq_ctl)=half rise=1
meas tran eq_fall when v(eq_ctl)=half fall=1
meas tran strobe_rise when v(strobe)=half rise=1
meas tran strobe_fall when v(strobe)=half fall=1
meas tran last_strobe_fall when v(strobe)=half fall=6
meas tran clock_fall when v(clk)=half fall=1 from=strobe_rise
let eq_high_us = (eq_fall - eq_rise) * 1e6
let strobe_high_us = (strobe_fall - strobe_rise) * 1e6
let strobe_after_eq_us = (strobe_rise - eq_rise) * 1e6
let strobe_fall_skew_ns = (strobe_fall - clock_fall) * 1e9
echo "eq_high_us = $&eq_high_us"
echo "strobe_high_us = $&strobe_high_us"
echo "strobe_after_eq_us = $&strobe_after_eq_us"
echo "strobe_fall_skew_ns = $&strobe_fall_skew_ns"

let width_ok = abs(eq_high_us - 2) lt 0.05 and abs(strobe_high_us - 0.5) lt 0.05
let spacing_ok = abs(strobe_after_eq_us - 7) lt 0.05 and last_strobe_fall lt done_time
let sequence_ok = eq_pulses eq 6 and strobe_pulses eq 6 and width_ok and spacing_ok
echo "sequence_ok = $&sequence_ok"
.endc
.end
