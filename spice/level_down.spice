* Level shifter vdd to vddl
.subckt level_down in out vddl vss

* first inverter, gates at vdd level
xm1_n mid in vss vss sg13_hv_nmos w=1u l=0.45u      ; thick oxide takes the 3.6 V gate
xm1_p mid in vddl vddl sg13_hv_pmos w=2u l=0.4u     ; only 1.08 V of drive at ss, so wider

* second inverter
xm2_n out mid vss vss sg13_hv_nmos w=1u l=0.45u     ; drives a few standard-cell inputs
xm2_p out mid vddl vddl sg13_hv_pmos w=2u l=0.4u    ; matched to the nmos at vddl

* wiring
cw_mid mid vss 2f      ; short local net
.ends
