* OTA core with CMFB
.include ota.spice
.include cmfb.spice

* The CMFB output (cmc_fb) and the first-stage load gates (cmc) are separate pins, so that
* the common-mode loop can be broken outside the drawn cell. mace_driver joins them.
.subckt ota_core gate_p gate_n outp outn vocm trimp trimn cmc cmc_fb eq eqb vbp vbpc vdd vss
xota gate_p gate_n outp outn cmc trimp trimn eq eqb vbp vbpc vdd vss ota
xcmfb outp outn vocm cmc_fb vbp vbpc vdd vss cmfb
.ends ota_core
