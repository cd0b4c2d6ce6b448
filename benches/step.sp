mace-driver trim step at the DAC's major carry
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=31

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe comp vdd vddl 0 mace_driver

.control
set num_threads=1

* output offset at codes 31 and 32
* The step between them is the MSB's carry, where the DAC's mismatch gives the widest step.
op
let vd = v(outp)-v(outn)
set below = "$&vd"
alterparam code = 32
reset
op
let vd = v(outp)-v(outn)
set above = "$&vd"

* step at the driver input, gain 2
let step_mv = abs(($above)-($below))/2*1e3
print step_mv
.endc
.end
