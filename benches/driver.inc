* Power-up, calibration and gain
.include spice/mace_driver.spice
.include benches/cal_logic.inc
.param vocm_delay=0 offset_ua=0 vin_cal=0

* supplies and reference ramp in 1 us
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vsupl vddl_src 0 pwl(0 0 1u {vddl})
rsupl vddl_src vddl 1
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* vocm from the ADC through 1 kOhm
vcm vcm_src 0 pwl(0 0 1u 1.2) td={vocm_delay}
rcm vcm_src vocm 1k

* input at vocm, 0.4 V differential step at 61 us
* Review cases hold vin_cal differential from the start until 57.5 us, after done.
vsp inp_src vcm_src pwl(0 {vin_cal/2} 57.5u {vin_cal/2} 57.502u 0 61u 0 61.002u 0.2)
vsn inn_src vcm_src pwl(0 {-vin_cal/2} 57.5u {-vin_cal/2} 57.502u 0 61u 0 61.002u -0.2)
rsp inp_src inp 50
rsn inn_src inn 50

* 1 MHz clock and reset release off the clock edges
* Edges of 20 ns start the time step after each corner of the pulse ten times larger than 2 ns would.
vclk clk_src 0 pulse(0 {vddl} 0 20n 20n 480n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 6.25u 0 6.252u {vddl})
rrst rst_src rst_n 100

* gain select from the parameter gain (1, 2 or 4)
.csparam gain_set={gain}
vgain1 gain1 0 {vddl*(gain>3)}
vgain0 gain0 0 {vddl*(gain<2)}

* logic and driver
xlogic clk rst_n comp low low gain1 gain0 low low low low low low trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe done
+ saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl 0 cal_logic
vlow low 0 0
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver
cadc_p outp 0 2p
cadc_n outn 0 2p

* review cases only: offset as a current into a first-stage node, zero in sign-off
ioffset 0 xdut.xopen.trimp dc {offset_ua*1e-6}

.options method=gear maxord=2
* A 1 TOhm shunt on every node carries the kit's PSP models through the supply ramp, where
* fast mismatch sample 3 stopped at 0.26 us with a timestep too small and no node recorded.
.options rshunt=1e12
.control
set num_threads=1

* The trtol of 7, which XSPICE's A devices would otherwise force to 1, the 100 ns maximum step and
* the clock's 20 ns edges cut the run's time points by a third. make tolerance-compare reruns every
* sample with trtol 1, 50 ns and 2 ns and holds each strobe voltage within 1 mV and the code the
* same. Run it after every netlist change, because a netlist change redraws every sample's mismatch.
* A reltol looser than signoff's 1e-4 stopped in the supply ramp on some samples.
* The 1 ns print step starts the run with a finer first step, which carries typical sample 13
* through the supply ramp, where 5 ns stopped at 0.19 us with a timestep too small.
set xtrtol=7
save outp outn vocm vdd vdd_src vddl vddl_src trim5 trim4 trim3 trim2 trim1 trim0 done saturated cal strobe
tran 1n 62.05u 0 100n
echo "progress: transient done"

* output offset and gain at the driver input
let vd = v(outp)-v(outn)
meas tran vd_reset avg vd from=5u to=6.2u
meas tran vd_idle avg vd from=58u to=61u
meas tran vd_step find vd at=62u
let offset_untrimmed_mv = abs(vd_reset)/gain_set*1e3
let offset_mv = abs(vd_idle)/gain_set*1e3
let gain = (vd_step-vd_idle)/0.4

* signed differential output as each of the six strobes rises
meas tran vddl_level find v(vddl) at=58u
let half = vddl_level/2
set half = "$&half"
meas tran strobe_at_1 when v(strobe)=$half rise=1
meas tran strobe_at_2 when v(strobe)=$half rise=2
meas tran strobe_at_3 when v(strobe)=$half rise=3
meas tran strobe_at_4 when v(strobe)=$half rise=4
meas tran strobe_at_5 when v(strobe)=$half rise=5
meas tran strobe_at_6 when v(strobe)=$half rise=6
set at = "$&strobe_at_1"
meas tran strobe_1_v find vd at=$at
set at = "$&strobe_at_2"
meas tran strobe_2_v find vd at=$at
set at = "$&strobe_at_3"
meas tran strobe_3_v find vd at=$at
set at = "$&strobe_at_4"
meas tran strobe_4_v find vd at=$at
set at = "$&strobe_at_5"
meas tran strobe_5_v find vd at=$at
set at = "$&strobe_at_6"
meas tran strobe_6_v find vd at=$at
let strobe_1_mv = strobe_1_v*1e3
let strobe_2_mv = strobe_2_v*1e3
let strobe_3_mv = strobe_3_v*1e3
let strobe_4_mv = strobe_4_v*1e3
let strobe_5_mv = strobe_5_v*1e3
let strobe_6_mv = strobe_6_v*1e3

* power from both supplies, calibration idle
let pwr = v(vdd_src)*(v(vdd_src)-v(vdd))+v(vddl_src)*(v(vddl_src)-v(vddl))
meas tran power_w avg pwr from=58u to=61u
let power_mw = power_w*1e3

* final code and flags
meas tran t5 find v(trim5) at=58u
meas tran t4 find v(trim4) at=58u
meas tran t3 find v(trim3) at=58u
meas tran t2 find v(trim2) at=58u
meas tran t1 find v(trim1) at=58u
meas tran t0 find v(trim0) at=58u
let code = 32*(t5 gt $half)+16*(t4 gt $half)+8*(t3 gt $half)+4*(t2 gt $half)+2*(t1 gt $half)+(t0 gt $half)
meas tran sat_level find v(saturated) at=58u
meas tran done_level find v(done) at=58u
let saturated_flag = sat_level gt $half
let done_flag = done_level gt $half

* common-mode error for startup.py
let cm_error = (v(outp)+v(outn))/2-v(vocm)
wrdata driver_cm.txt cm_error

print gain offset_untrimmed_mv offset_mv power_mw code saturated_flag done_flag
print strobe_1_mv strobe_2_mv strobe_3_mv strobe_4_mv strobe_5_mv strobe_6_mv
.endc
