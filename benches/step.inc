* Trim step and tracking deadband at the DAC's major carry
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=31
.csparam gain_set={gain}

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

* DC path for the rounding element's dump nodes
* With both rounding sources in trimn or both in trimp, the dump nodes carry no current and sit
* between off switches. Gmin stepping then converges down to gmin and fails on a singular matrix
* in its last pass without it, and ngspice falls back to a transient op. A 1 Tohm shunt on every
* node (one gmin) holds them, where a nodeset does not, because it acts only in the first
* iterations. The simulated DAC netlist names its inner nets by Magic, so the shunt reaches them
* without naming them.
.options rshunt=1e12

.control
set num_threads=1

* output offset at codes 31 and 32
* The step between them is the MSB's carry, where the DAC's mismatch gives the widest step.
op
let vd = v(outp)-v(outn)
set below = "$&vd"
let vl = v(vddl)
set logic_high = "$&vl"

* tracking rounding current into trimn and then into trimp, at code 31
alter vlround_n dc = $logic_high
alter vlhalf_n dc = $logic_high
op
let vd = v(outp)-v(outn)
set track_n = "$&vd"
alter vlround_n dc = 0
alter vlhalf_n dc = 0
alter vlround_p dc = $logic_high
alter vlhalf_p dc = $logic_high
op
let vd = v(outp)-v(outn)
set track_p = "$&vd"
alter vlround_p dc = 0
alter vlhalf_p dc = 0

alterparam code = 32
reset
op
let vd = v(outp)-v(outn)
set above = "$&vd"

* step at the driver input, through the nominal gain, and the tracking deadband in carry steps
let step_mv = abs(($above)-($below))/gain_set*1e3
let deadband_steps = abs(($track_n)-($track_p))/abs(($above)-($below))
print step_mv deadband_steps
.endc
