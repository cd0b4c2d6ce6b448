mace-driver calibration waveforms
.include spice/mace_driver.spice
.include benches/cal_logic.inc

* supplies and reference ramp in 1 us
vsup vdd_src 0 pwl(0 0 1u {vdd})
rsup vdd_src vdd 1
vsupl vddl_src 0 pwl(0 0 1u {vddl})
rsupl vddl_src vddl 1
iref vdd iref pwl(0 0 1u 10u)
rref vdd iref 10meg

* vocm from the ADC through 1 kOhm
vcm vcm_src 0 pwl(0 0 1u 1.2)
rcm vcm_src vocm 1k

* input at vocm, 0.4 V differential step at 61 us
vsp inp_src vcm_src pwl(0 0 61u 0 61.002u 0.2)
vsn inn_src vcm_src pwl(0 0 61u 0 61.002u -0.2)
rsp inp_src inp 50
rsn inn_src inn 50

* 1 MHz clock and reset release off the clock edges
vclk clk_src 0 pulse(0 {vddl} 0 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 6.25u 0 6.252u {vddl})
rrst rst_src rst_n 100

* gain select from the parameter gain (1, 2 or 4)
.param gain=2
vgain1 gain1 0 {vddl*(gain>3)}
vgain0 gain0 0 {vddl*(gain<2)}

* logic and driver
xlogic clk rst_n comp low low gain1 gain0 low low low low low low trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe done
+ saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl 0 cal_logic
vlow low 0 0
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver
cadc_p outp 0 2p
cadc_n outn 0 2p

.options method=gear maxord=2
.control
set num_threads=1
save vdd vddl vocm rst_n trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe comp done saturated outp outn
tran 5n 65u 0 20n
echo "progress: transient done"

* offset with calibration idle, as in the driver bench
let vd = v(outp)-v(outn)
meas tran vd_idle avg vd from=58u to=61u
let offset_mv = abs(vd_idle)/2*1e3
print offset_mv

* waveforms on a 5 ns grid for datasheet_curves.py, in this column order
linearize
set wr_singlescale
wrdata calibration_wave.txt vdd vddl vocm rst_n trim5 trim4 trim3 trim2 trim1 trim0 cal eq_l strobe comp done saturated outp outn
.endc
.end
