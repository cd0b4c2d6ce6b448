Gain network around an ideal amplifier

.param half=0 quarter=0 vid=0.2

* Supply and output common mode
vsupply vdd 0 dc {vdd}
vvocm vocm 0 dc 1.2

* Ideal differential amplifier, output common mode held at vocm
eoutp outp vocm sum_p sum_n 5e5      ; 1e6 differential, 5 ppm of gain error at gain 4
eoutn vocm outn sum_p sum_n 5e5

* Differential input around vocm, 50 ohm each side
vinp inp_source 0 dc {1.2 + vid / 2}
vinn inn_source 0 dc {1.2 - vid / 2}
rinp inp_source inp 50
rinn inn_source inn 50

* Branch enables, set by the parameters half and quarter
vcal cal 0 dc 0
vcalb calb 0 dc {vdd}
vhalf rf_half 0 dc {vdd * half}
vhalfb rf_halfb 0 dc {vdd * (1 - half)}
vquarter rf_quarter 0 dc {vdd * quarter}
vquarterb rf_quarterb 0 dc {vdd * (1 - quarter)}

xnetwork inp inn outp outn sum_p sum_n cal calb rf_half rf_halfb rf_quarter rf_quarterb vdd 0 gain_network

.control
set num_threads=1

* Gain 1: all four branches
alterparam half = 1
alterparam quarter = 1
reset
op
let gain_g1 = (v(outp) - v(outn)) / (v(inp_source) - v(inn_source))
echo "gain_g1 = $&gain_g1"

* Gain 2: branches a and b
alterparam quarter = 0
reset
op
let gain_g2 = (v(outp) - v(outn)) / (v(inp_source) - v(inn_source))
echo "gain_g2 = $&gain_g2"

* Gain 4: branch a
alterparam half = 0
reset
op
let gain_g4 = (v(outp) - v(outn)) / (v(inp_source) - v(inn_source))
echo "gain_g4 = $&gain_g4"
.endc
.end
