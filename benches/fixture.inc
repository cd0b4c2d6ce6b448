* Bench fixture: supplies, reference, vocm, ADC load and the logic held in reset

* supplies, 1 ohm each
vsup vdd_src 0 dc {vdd} ac {ripple}
rsup vdd_src vdd 1
vsupl vddl_src 0 dc {vddl}
rsupl vddl_src vddl 1

* vocm from the ADC, 1 kOhm
vcm vcm_src 0 dc 1.2
rcm vcm_src vocm 1k

* 10 uA reference with its shunt
iref vdd iref dc 10u
rref vdd iref 10meg

* ADC sampling capacitors
cadc_p outp 0 2p
cadc_n outn 0 2p

* logic outputs at the reset code 100000
xb5 trim5 vddl vddl 0 sg13g2_buf_2
xb4 trim4 0 vddl 0 sg13g2_buf_2
xb3 trim3 0 vddl 0 sg13g2_buf_2
xb2 trim2 0 vddl 0 sg13g2_buf_2
xb1 trim1 0 vddl 0 sg13g2_buf_2
xb0 trim0 0 vddl 0 sg13g2_buf_2
xbc cal 0 vddl 0 sg13g2_buf_2
xbe eq 0 vddl 0 sg13g2_buf_2
xbs strobe 0 vddl 0 sg13g2_buf_2
