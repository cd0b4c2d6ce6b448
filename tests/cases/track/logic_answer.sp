* logic supply, clock and reset release off the clock edges
.param vddl=1.2
vsupl vddl 0 1.2
vclk clk_src 0 pulse(0 1.2 0 2n 2n 498n 1u)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 3.25u 0 3.252u 1.2)
rrst rst_src rst_n 100

* code 37 loaded at release, one track edge at 8.25 us
vload load 0 1.2
vcode5 code5 0 1.2
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 1.2
vcode1 code1 0 0
vcode0 code0 0 1.2
vtrack track 0 pwl(0 0 8.25u 0 8.252u 1.2)
vcomp comp 0 0

* gain 2 (00) until 7.5 us, then gain 1 (01)
vgain1 gain1 0 0
vgain0 gain0 0 pwl(0 0 7.5u 0 7.502u 1.2)

xlogic clk rst_n comp track load gain1 gain0 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ cal eq_l strobe done saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl 0 cal_logic

.control
set num_threads=1
save done busy trim5 trim4 trim3 trim2 trim1 trim0 rf_half rf_quarter
tran 5n 13u 0 50n
set filetype=ascii
write logic_answer.raw v(done) v(busy) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(rf_half) v(rf_quarter)
.endc
