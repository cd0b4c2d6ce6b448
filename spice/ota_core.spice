* OTA core with CMFB
.include ota.spice
.include cmfb.spice

.subckt ota_core gate_p gate_n outp outn vocm trimp trimn eq eqb vbp vbpc vdd vss
xota gate_p gate_n outp outn cmc trimp trimn eq eqb vbp vbpc vdd vss ota
xcmfb outp outn vocm cmc vbp vbpc vdd vss cmfb
cw_cmc cmc vss 30f                                            ; route from the CMFB to the load gates
.ends ota_core
