* Bench fixture: supplies, reference, vocm, ADC load and the logic outputs at a fixed code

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

* logic outputs through standard cells, trim code from the deck's parameter code
vlogic5 logic5 0 {vddl*(floor(code/32)-2*floor(code/64))}
vlogic4 logic4 0 {vddl*(floor(code/16)-2*floor(code/32))}
vlogic3 logic3 0 {vddl*(floor(code/8)-2*floor(code/16))}
vlogic2 logic2 0 {vddl*(floor(code/4)-2*floor(code/8))}
vlogic1 logic1 0 {vddl*(floor(code/2)-2*floor(code/4))}
vlogic0 logic0 0 {vddl*(code-2*floor(code/2))}
xb5 trim5 logic5 vddl 0 sg13g2_buf_2
xb4 trim4 logic4 vddl 0 sg13g2_buf_2
xb3 trim3 logic3 vddl 0 sg13g2_buf_2
xb2 trim2 logic2 vddl 0 sg13g2_buf_2
xb1 trim1 logic1 vddl 0 sg13g2_buf_2
xb0 trim0 logic0 vddl 0 sg13g2_buf_2
xbc cal 0 vddl 0 sg13g2_buf_2
xbe eq 0 vddl 0 sg13g2_buf_2
xbs strobe 0 vddl 0 sg13g2_buf_2

* gain select from the deck's parameter gain (1, 2 or 4), decoded as the logic does with cal low
vlrf_half lrf_half 0 pwl(0 {vddl*(gain<3)})
vlrf_quarter lrf_quarter 0 pwl(0 {vddl*(gain<2)})
xbrh rf_half lrf_half vddl 0 sg13g2_buf_2
xbrq rf_quarter lrf_quarter vddl 0 sg13g2_buf_2

* rounding element dumped, sources for benches that steer it
vlround_n lround_n 0 0
vlround_p lround_p 0 0
vlhalf_n lhalf_n 0 0
vlhalf_p lhalf_p 0 0
xbrn round_n lround_n vddl 0 sg13g2_buf_2
xbrp round_p lround_p vddl 0 sg13g2_buf_2
xbhn half_n lhalf_n vddl 0 sg13g2_buf_2
xbhp half_p lhalf_p vddl 0 sg13g2_buf_2
