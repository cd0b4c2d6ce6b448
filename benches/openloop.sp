mace-driver open-loop gain, DC loop closed through 1 MH
.include spice/mace_driver.spice
.include benches/fixture.inc
.param ripple=0 code=32 gain=2

* input at vocm through 50 ohm
rsp vcm_src inp 50
rsn vcm_src inn 50

* driver with the gates fed from the test source
xdut inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl 0
+ ret_p ret_n gate_p gate_n cmc cmc mace_driver_loops

* DC feedback through the inductors, AC drive through the capacitors
lfp ret_p gate_p 1meg
lfn ret_n gate_n 1meg
vtest tp tn dc 0 ac 1
vtcm tn vcm_src dc 0
ctp tp gate_p 1
ctn tn gate_n 1

.control
set num_threads=1
ac dec 40 10 1g

* gain data for loop_gain.py
let gain = (v(outp)-v(outn))/(v(gate_p)-v(gate_n))
wrdata openloop_gain.txt gain
.endc
.end
