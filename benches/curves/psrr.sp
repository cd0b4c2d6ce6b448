mace-driver differential PSRR against frequency
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=1 code=32 gain=2

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1
ac dec 20 1k 100meg

* ripple to the input, through the gain of 2
let rejection = 2*v(vdd_src)/(v(outp)-v(outn))
wrdata psrr_curve.txt rejection

let rejection_db = db(rejection)
meas ac psrr_1mhz_db find rejection_db at=1e6
meas ac psrr_10mhz_db find rejection_db at=1e7
print psrr_1mhz_db psrr_10mhz_db
.endc
.end
