* StrongARM comparator with SR latch
.subckt comparator inp inn clk out vdd vss

* tail and input pair
xmt tail clk vss vss sg13_hv_nmos w=4u l=0.45u      ; triode switch, leaves the pair most of the headroom at 0.9 V cm
xmi_p xp inp tail vss sg13_hv_nmos w=5u l=1u        ; matching, 7 mV um / sqrt(5 um2) per device, under 30 fF input while evaluating
xmi_n xn inn tail vss sg13_hv_nmos w=5u l=1u        ; same as its pair

* regenerative latch
xml_np op on xp vss sg13_hv_nmos w=1u l=0.45u       ; small for fast regeneration, offset divided by the pair gain
xml_nn on op xn vss sg13_hv_nmos w=1u l=0.45u       ; same as its pair
xml_pp op on vdd vdd sg13_hv_pmos w=1u l=0.4u       ; small for fast regeneration
xml_pn on op vdd vdd sg13_hv_pmos w=1u l=0.4u       ; same as its pair

* precharge while clk is low
xmc_op op clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; resets to vdd within the 0.5 us precharge
xmc_on on clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; same as op
xmc_xp xp clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; clears the memory on the pair drains
xmc_xn xn clk vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; same as xp

* buffer op and on
xmb_np opb op vss vss sg13_hv_nmos w=1u l=0.45u     ; equal load on op and on whatever the held state
xmb_pp opb op vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; weak, low threshold rides out the common-mode dip
xmb_nn onb on vss vss sg13_hv_nmos w=1u l=0.45u     ; same as op
xmb_pn onb on vdd vdd sg13_hv_pmos w=0.5u l=0.4u    ; same as op

* NOR latch, holds the decision while clk is low
* The latch has no reset, so its qb pull-up is made wider to set its state while vdd ramps.
* A balanced latch resolved by mismatch near 1 V of vdd and stalled the transient solver.
xmqb_n1 qb opb vss vss sg13_hv_nmos w=0.5u l=0.45u  ; minimum logic device
xmqb_n2 qb q vss vss sg13_hv_nmos w=0.5u l=0.45u    ; same
xmqb_p1 qb opb sa vdd sg13_hv_pmos w=2u l=0.4u      ; twice the q side, so qb powers up high without mismatch
xmqb_p2 sa q vdd vdd sg13_hv_pmos w=2u l=0.4u       ; same as xmqb_p1
xmq_n1 q onb vss vss sg13_hv_nmos w=0.5u l=0.45u    ; mirror of the qb gate
xmq_n2 q qb vss vss sg13_hv_nmos w=0.5u l=0.45u     ; same
xmq_p1 q onb sb vdd sg13_hv_pmos w=1u l=0.4u        ; same
xmq_p2 sb qb vdd vdd sg13_hv_pmos w=1u l=0.4u       ; same

* power-up state of the latch
* MOS capacitors couple qb to vdd and q to vss while vdd ramps, so the latch does not have to
* regenerate into its state near 1 V of vdd, where a nearly balanced sample stalled the solver.
* Each sits near depletion once the latch holds qb high, and both stay off the StrongARM nodes.
xmcap_qb vdd qb vdd vdd sg13_hv_pmos w=2u l=1u      ; about 4 fF while qb lags vdd, twice the node
xmcap_q vss q vss vss sg13_hv_nmos w=2u l=1u        ; holds q low while vdd ramps

* output inverter
xmo_n out qb vss vss sg13_hv_nmos w=1u l=0.45u      ; drives the level_down input and wire
xmo_p out qb vdd vdd sg13_hv_pmos w=2u l=0.4u       ; twice the nmos width for equal edges

* wiring
cw_tail tail vss 2f    ; short local net
cw_xp xp vss 1f        ; short local net, kept equal on both sides
cw_xn xn vss 1f        ; same as xp
cw_op op vss 2f        ; short local net, kept equal on both sides
cw_on on vss 2f        ; same as op
cw_opb opb vss 1f      ; short local net
cw_onb onb vss 1f      ; same as opb
cw_sa sa vss 1f        ; stack node
cw_sb sb vss 1f        ; stack node
cw_q q vss 2f          ; short local net
cw_qb qb vss 2f        ; short local net
.ends
