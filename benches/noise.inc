* Input-referred noise, 1 kHz to 1 MHz
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32

* differential source, 50 ohm each side
vin ind vcm_src dc 0 ac 1
rsp ind inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1

* closed-loop gain at 1 kHz, from the source to the outputs
ac lin 1 1k 1k
let gain = mag(v(outp)-v(outn))
print gain

noise v(outp,outn) vin dec 40 1k 1meg
setplot noise2
let noise_uvrms = inoise_total*1e6
let out_uvrms = onoise_total*1e6
print noise_uvrms out_uvrms
.endc
