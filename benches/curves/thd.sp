mace-driver THD against frequency and amplitude
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 gain=2 fsig=200k apk=0.2

* Time step
* 2500 points a period as in the 200 kHz bench, but no coarser than 500 points a period
* and no finer than 2 ns, so that the 5 MHz and 20 kHz runs cost about what 200 kHz does.
.param period={1/fsig}
.param tstep={min(period/500, max(2n, period/2500))}

* balanced sine, apk at each input, so 8 apk Vpp differential at the output
vsp inp_src vcm_src dc 0 sin(0 {apk} {fsig})
vsn inn_src vcm_src dc 0 sin(0 {-apk} {fsig})
rsp inp_src inp 50
rsn inn_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

* 5 us to settle, then the two periods that the FFT keeps
.tran {tstep} {5u+2*period} 0 {tstep}

.options method=gear maxord=2
.control
set num_threads=1
save v(outp) v(outn)
run

* waveform for thd_fft.py
let vd = v(outp)-v(outn)
linearize vd
wrdata thd_wave.txt vd
meas tran vout_pp pp vd from=5u
print vout_pp
.endc
.end
