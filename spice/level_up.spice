* Level shifter vddl to vdd
.subckt level_up in out outb vddl vdd vss

* invert input on vddl
xmi_n inb in vss vss sg13_lv_nmos w=1u l=0.13u      ; lv device, only sees vddl, fast at 1.08 V
xmi_p inb in vddl vddl sg13_lv_pmos w=2u l=0.13u    ; twice the nmos width for a centred threshold

* cross-coupled latch
xmd_nb nb in vss vss sg13_hv_nmos w=4u l=0.45u      ; gate at vddl only, must overpower the pmos at ss -20 C
xmd_na na inb vss vss sg13_hv_nmos w=4u l=0.45u     ; same as its pair
xmx_nb nb na vdd vdd sg13_hv_pmos w=0.5u l=1u       ; long and narrow so the 1.08 V pull-down wins
xmx_na na nb vdd vdd sg13_hv_pmos w=0.5u l=1u       ; same as its pair

* output inverters on vdd
xmo_n out nb vss vss sg13_hv_nmos w=3u l=0.45u      ; 200 fF load in about 1 ns
xmo_p out nb vdd vdd sg13_hv_pmos w=6u l=0.4u       ; twice the nmos width for equal edges
xmob_n outb na vss vss sg13_hv_nmos w=3u l=0.45u    ; same as out
xmob_p outb na vdd vdd sg13_hv_pmos w=6u l=0.4u     ; same as out

* wiring
cw_inb inb vss 2f      ; short local net
cw_na na vss 2f        ; short local net
cw_nb nb vss 2f        ; short local net
.ends
