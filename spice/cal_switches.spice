* Calibration switches around the OTA
.subckt cal_switches sum_p sum_n gate_p gate_n vocm outp outn cal calb eq eqb vdd vss

* series switches, closed while cal is low
xss_np sum_p calb gate_p vss sg13_hv_nmos w=12u l=0.45u ; about 330 ohm at 1.2 V and ss 85 C, the nmos carries most of it
xss_pp sum_p cal gate_p vdd sg13_hv_pmos w=8u l=0.4u    ; helps at the 1.5 V top of the range, partly cancels nmos charge
xss_nn sum_n calb gate_n vss sg13_hv_nmos w=12u l=0.45u ; same as p side
xss_pn sum_n cal gate_n vdd sg13_hv_pmos w=8u l=0.4u    ; same as p side

* shorting switches to vocm, closed while cal is high
xsh_np gate_p cal vocm vss sg13_hv_nmos w=2u l=0.45u    ; only settles the gate to vocm, small for low injection
xsh_pp gate_p calb vocm vdd sg13_hv_pmos w=2u l=0.4u    ; pairs with the nmos across the 0.9 to 1.5 V range
xsh_nn gate_n cal vocm vss sg13_hv_nmos w=2u l=0.45u    ; same as p side
xsh_pn gate_n calb vocm vdd sg13_hv_pmos w=2u l=0.4u    ; same as p side

* output equalizing switch, closed while eq is high
xeq_n outp eq outn vss sg13_hv_nmos w=6u l=0.45u        ; conducts from 0 to about 1.6 V
xeq_p outp eqb outn vdd sg13_hv_pmos w=18u l=0.4u       ; wide, the weak body-biased pmos carries 1.6 V to vdd
.ends
