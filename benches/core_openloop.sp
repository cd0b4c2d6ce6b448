ota_core open-loop gain with full load
.include spice/ota_core.spice
.include spice/bias.spice
.include spice/trim_dac.spice
.include spice/comparator.spice
.param code=32

* supplies, vocm and reference
vsup vdd_src 0 dc {vdd}
rsup vdd_src vdd 1
vcm vcm_src 0 dc 1.2
rcm vcm_src vocm 1k
iref vdd iref dc 10u
rref vdd iref 10meg
xbias iref vbp vbpc vbdac vdd 0 bias

* trim DAC at mid-scale with the rounding element dumped
xdac vdd 0 0 0 0 0 0 vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 vdd 0 vdd trimp trimn vbdac vdd 0 trim_dac

* feedback network from a 50 ohm source at vocm
rsp vcm_src inp 50
rsn vcm_src inn 50
xrin_p inp sum_p 0 rppd w=2u l=57u b=0
xrin_n inn sum_n 0 rppd w=2u l=57u b=0
xrf_p sum_p outn 0 rppd w=2u l=115.1u b=0
xrf_n sum_n outp 0 rppd w=2u l=115.1u b=0

* core, eq open, CM loop joined
xdut gate_p gate_n outp outn vocm trimp trimn cmc cmc 0 vdd vbp vbpc vdd 0 ota_core

* ADC and comparator on the outputs, comparator clock low
cadc_p outp 0 2p
cadc_n outn 0 2p
xcmp outp outn 0 comp_out vdd 0 comparator

* DC feedback through the inductors, AC drive through the capacitors
lfp sum_p gate_p 1meg
lfn sum_n gate_n 1meg
vtest tp tn dc 0 ac 1
vtcm tn vcm_src dc 0
ctp tp gate_p 1
ctn tn gate_n 1

.control
set num_threads=1
ac dec 40 10 1g

* gain data for loop_gain.py
let gain = (v(outp)-v(outn))/(v(gate_p)-v(gate_n))
wrdata core_openloop_gain.txt gain
.endc
.end
