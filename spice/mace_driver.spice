* mace-driver analog top
.include ota_core.spice
.include bias.spice
.include trim_dac.spice
.include comparator.spice
.include level_up.spice
.include level_down.spice
.include cal_switches.spice
.include gain_network.spice

.subckt mace_driver inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl vss
xopen inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl vss
+ gate_p gate_n gate_p gate_n cmc cmc mace_driver_loops
.ends mace_driver

* Driver with its loops brought out
* The switch side of each OTA gate (switch_p, switch_n) and the CMFB output (cmc_fb) are
* ports apart from the core's gates and load gates, so that the loop benches can cut there.
.subckt mace_driver_loops inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl vss
+ switch_p switch_n gate_p gate_n cmc_fb cmc
xperiph inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl vss
+ switch_p switch_n trimp trimn eq_h eqb_h vbp vbpc driver_periphery
xcore gate_p gate_n outp outn vocm trimp trimn cmc cmc_fb eq_h eqb_h vbp vbpc vdd vss ota_core
cw_cmc cmc vss 30f                                       ; CMFB output to the load gates, along the core
.ends mace_driver_loops

* Everything around the OTA core
.subckt driver_periphery inp inn outp outn vocm iref trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe round_n round_p half_n half_p rf_half rf_quarter comp vdd vddl vss
+ gate_p gate_n trimp trimn eq_h eqb_h vbp vbpc

* gain network
xgain inp inn outp outn sum_p sum_n cal_h calb_h rfh_h rfhb_h rfq_h rfqb_h vdd vss gain_network

* calibration switches
xsw sum_p sum_n gate_p gate_n vocm outp outn cal_h calb_h eq_h eqb_h vdd vss cal_switches

* bias and trim
xbias iref vbp vbpc vbdac vdd vss bias
xdac d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b rn_h rnb_h rp_h rpb_h hn_h hnb_h hp_h hpb_h trimp trimn vbdac vdd vss
+ trim_dac

* offset sign
xcmp outp outn strobe_h comp_h vdd vss comparator
xld comp_h comp vddl vss level_down

* level shifters from the logic
xlu5 trim5 d5 d5b vddl vdd vss level_up
xlu4 trim4 d4 d4b vddl vdd vss level_up
xlu3 trim3 d3 d3b vddl vdd vss level_up
xlu2 trim2 d2 d2b vddl vdd vss level_up
xlu1 trim1 d1 d1b vddl vdd vss level_up
xlu0 trim0 d0 d0b vddl vdd vss level_up
xluc cal cal_h calb_h vddl vdd vss level_up
xlue eq eq_h eqb_h vddl vdd vss level_up
xlurh rf_half rfh_h rfhb_h vddl vdd vss level_up
xlurq rf_quarter rfq_h rfqb_h vddl vdd vss level_up
xlus strobe strobe_h strobeb_h vddl vdd vss level_up   ; strobeb_h unused, the same cell as the others keeps the edges alike
xlurn round_n rn_h rnb_h vddl vdd vss level_up
xlurp round_p rp_h rpb_h vddl vdd vss level_up
xluhn half_n hn_h hnb_h vddl vdd vss level_up
xluhp half_p hp_h hpb_h vddl vdd vss level_up

* wire loads, those to the OTA core included so that the loop benches see them
cw_gate_p gate_p vss 10f
cw_gate_n gate_n vss 10f
cw_trimp trimp vss 20f
cw_trimn trimn vss 20f
cw_vbp vbp vss 50f
cw_vbpc vbpc vss 50f
cw_eq_h eq_h vss 30f
cw_eqb_h eqb_h vss 30f
cw_sum_p sum_p vss 10f
cw_sum_n sum_n vss 10f
cw_vbdac vbdac vss 20f
cw_cal_h cal_h vss 30f
cw_calb_h calb_h vss 30f
cw_strobe_h strobe_h vss 20f
cw_comp_h comp_h vss 5f
cw_d5 d5 vss 15f
cw_d5b d5b vss 15f
cw_d4 d4 vss 15f
cw_d4b d4b vss 15f
cw_d3 d3 vss 15f
cw_d3b d3b vss 15f
cw_d2 d2 vss 15f
cw_d2b d2b vss 15f
cw_d1 d1 vss 15f
cw_d1b d1b vss 15f
cw_d0 d0 vss 15f
cw_d0b d0b vss 15f
cw_rn_h rn_h vss 15f
cw_rnb_h rnb_h vss 15f
cw_rp_h rp_h vss 15f
cw_rpb_h rpb_h vss 15f
cw_hn_h hn_h vss 15f
cw_hnb_h hnb_h vss 15f
cw_hp_h hp_h vss 15f
cw_hpb_h hpb_h vss 15f
cw_rfh_h rfh_h vss 15f
cw_rfhb_h rfhb_h vss 15f
cw_rfq_h rfq_h vss 15f
cw_rfqb_h rfqb_h vss 15f
.ends driver_periphery
