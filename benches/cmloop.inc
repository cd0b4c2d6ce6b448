* CMFB loop gain, cut between cmc_fb and cmc
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 u=1

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* driver with the CM loop cut between the core's pins
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0
+ gate_p gate_n gate_p gate_n ret cmc mace_driver_loops

* Tian probe: voltage run u=1, current run u=0
vz cmc ret dc 0 ac {u}
iz 0 cmc dc 0 ac {1-u}

.control
set num_threads=1

* common-mode error at the operating point
op
let cm_error_mv = ((v(outp)+v(outn))/2-v(vocm))*1e3
print cm_error_mv

ac dec 40 1k 1g
alterparam u=0
reset
ac dec 40 1k 1g

* probe data for loop_gain.py
let vret = ac1.v(ret)
let vinj = ac1.v(cmc)
let iret = ac2.i(vz)
wrdata cmloop_probe.txt vret vinj iret
.endc
