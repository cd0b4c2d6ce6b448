* THD at 1.6 Vpp differential output and 200 kHz
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 fsig=200k apk={0.4/gain}

* balanced sine for 1.6 Vpp differential at the output, 50 ohm each side
vsp inp_src vcm_src dc 0 sin(0 {apk} {fsig})
vsn inn_src vcm_src dc 0 sin(0 {-apk} {fsig})
rsp inp_src inp 50
rsn inn_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.options method=gear maxord=2
.control
set num_threads=1
save v(outp) v(outn)
tran 2n 15u 0 2n

* waveform for thd_fft.py, which keeps the last two periods
let vd = v(outp)-v(outn)
linearize vd
wrdata thd_wave.txt vd
meas tran vout_pp pp vd from=5u to=15u
print vout_pp
.endc
