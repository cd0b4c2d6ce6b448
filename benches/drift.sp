mace-driver offset drift after a trim at 27 C
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 gain=2

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0 mace_driver

.control
set num_threads=1
option temp=27

* logic level for the code sources
op
let vl = v(vddl)
set logic_high = "$&vl"

* search the code at 27 C, MSB first, keeping a bit while the output stays positive
* Results are kept in shell variables, because every op starts a new plot. The code
* sources are altered in place, because alterparam needs a reset, which parses the
* whole netlist again and took most of a run's time.
set found = 0
foreach weight 32 16 8 4 2 1
  let trial = $found+$weight
  set code = "$&trial"
  foreach bit 0 1 2 3 4 5
    let level = $logic_high*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
    set level = "$&level"
    alter vlogic$bit dc = $level
  end
  op
  let vd = v(outp)-v(outn)
  if vd gt 0
    set found = $code
  end
end

* round to the nearer of the two codes around the crossing
set code = $found
foreach bit 0 1 2 3 4 5
  let level = $logic_high*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
  set level = "$&level"
  alter vlogic$bit dc = $level
end
op
let vd = v(outp)-v(outn)
set below = "$&vd"
set above = "$&vd"
if $found lt 63
  let next = $found+1
  set code = "$&next"
  foreach bit 0 1 2 3 4 5
    let level = $logic_high*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
    set level = "$&level"
    alter vlogic$bit dc = $level
  end
  op
  let vd = v(outp)-v(outn)
  set above = "$&vd"
end
let step = abs(($below)-($above))/2*1e3
set step_mv = "$&step"
let nearer = $found+(abs($above) lt abs($below))
set found = "$&nearer"

* offset at the trimmed code over temperature
* The temperature is changed without a reset, which would restore the corner's temperature.
set code = $found
foreach bit 0 1 2 3 4 5
  let level = $logic_high*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
  set level = "$&level"
  alter vlogic$bit dc = $level
end
op
let vd = v(outp)-v(outn)
set offset_27 = "$&vd"
option temp=-20
op
let vd = v(outp)-v(outn)
set offset_cold = "$&vd"
option temp=85
op
let vd = v(outp)-v(outn)
set offset_hot = "$&vd"

* offsets at the driver input for drift.py
let offset_27c_mv = abs($offset_27)/2*1e3
let code_27c = $found
let step_mv = $step_mv
print code_27c step_mv offset_27c_mv
let half_27 = $offset_27/2
let half_cold = $offset_cold/2
let half_hot = $offset_hot/2
echo "$&half_27 $&half_cold $&half_hot" > drift_offsets.txt
.endc
.end
