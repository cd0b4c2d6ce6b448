* Loop gain, cut at the OTA gates
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 u=1

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* driver with the loop cut between the switches and the gates
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0
+ ret_p ret_n gate_p gate_n cmc cmc mace_driver_loops

* Tian probe, differential: voltage run u=1, current run u=0
vzp gate_p ret_p dc 0 ac {0.5*u}
vzn gate_n ret_n dc 0 ac {-0.5*u}
izp 0 gate_p dc 0 ac {0.5*(1-u)}
izn 0 gate_n dc 0 ac {-0.5*(1-u)}

.control
set num_threads=1
ac dec 40 1k 1g
alterparam u=0
reset
ac dec 40 1k 1g

* probe data for loop_gain.py
let vret = ac1.v(ret_p)-ac1.v(ret_n)
let vinj = ac1.v(gate_p)-ac1.v(gate_n)
let iret = ac2.i(vzp)-ac2.i(vzn)
wrdata loop_probe.txt vret vinj iret
.endc
