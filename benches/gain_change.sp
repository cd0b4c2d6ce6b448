mace-driver settling after a gain change from 2 to 4 and back
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 gain=2 vin=0.2
.csparam logic_high={vddl}
.csparam vin_set={vin}

* differential input of vin, 50 ohm each side
vsp inp_src vcm_src dc {vin/2}
vsn inn_src vcm_src dc {-vin/2}
rsp inp_src inp 50
rsn inn_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.options method=gear maxord=2
.control
set num_threads=1

* open branch b at 2 us for gain 4, close it again at 6 us
let high = logic_high
set high = "$&high"
alter @vlrf_half[pwl] = [ 0 $high 2u $high 2.002u 0 6u 0 6.002u $high ]
save outp outn
tran 2n 10u 0 10n

* last exit from 0.5 mV input-referred around each settled output
let vd = v(outp)-v(outn)
meas tran vd_gain4 avg vd from=5.5u to=5.99u
meas tran vd_gain2 avg vd from=9.5u to=10u
let error_up = abs(vd-vd_gain4)
let error_down = abs(vd-vd_gain2)
meas tran exit_up when error_up=2m cross=last from=2u to=5.99u
meas tran exit_down when error_down=1m cross=last from=6u to=10u
let settle_up_us = (exit_up-2u)*1e6
let settle_down_us = (exit_down-6u)*1e6
let gain_after_up = vd_gain4/vin_set
let gain_after_down = vd_gain2/vin_set
print settle_up_us settle_down_us gain_after_up gain_after_down
.endc
.end
