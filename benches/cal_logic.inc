* Calibration logic, co-simulated on Icarus Verilog

* Build build/cal_sar_cosim.vvp with 'make rtl' first. signoff replaces $ROOT
* with the project's root folder, also inside this file when a deck includes it.
.subckt cal_logic clk rst_n comp track load gain1 gain0 code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0 cal eq strobe done saturated busy round_n round_p half_n half_p rf_half rf_quarter vddl vss

* Convert the inputs
* Both thresholds sit at vddl/2, because an input between two thresholds
* turns into x and Verilog counts 0->x and x->1 as two clock edges.
ain [%vd(clk vss) %vd(rst_n vss) %vd(comp vss) %vd(track vss) %vd(load vss) %vd(gain1 vss) %vd(gain0 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss) %vd(code0 vss)]
+ [dclk drst_n dcomp dtrack dload dgain1 dgain0 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0] logic_in
.model logic_in adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=100p fall_delay=100p

* Run cal_sar
* The node order sets the vector bits from the MSB down (tb/cal_sar_cosim.sv).
alogic [dclk drst_n dcomp dtrack dload dgain1 dgain0 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal deq dstrobe ddone dsaturated
+ dbusy dround_n dround_p dhalf_n dhalf_p drf_half drf_quarter] cal_sar_vvp
.model cal_sar_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar_cosim.vvp"]

* Convert the outputs
aout [dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0 dcal deq dstrobe ddone dsaturated
+ dbusy dround_n dround_p dhalf_n dhalf_p drf_half drf_quarter]
+ [%vd(atrim5 vss) %vd(atrim4 vss) %vd(atrim3 vss) %vd(atrim2 vss) %vd(atrim1 vss) %vd(atrim0 vss)
+ %vd(acal vss) %vd(aeq vss) %vd(astrobe vss) %vd(adone vss) %vd(asaturated vss)
+ %vd(abusy vss) %vd(around_n vss) %vd(around_p vss) %vd(ahalf_n vss) %vd(ahalf_p vss)
+ %vd(arf_half vss) %vd(arf_quarter vss)] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f t_rise=200p t_fall=200p

* Drive the outputs through standard cells
xbtrim5 trim5 atrim5 vddl vss sg13g2_buf_2
xbtrim4 trim4 atrim4 vddl vss sg13g2_buf_2
xbtrim3 trim3 atrim3 vddl vss sg13g2_buf_2
xbtrim2 trim2 atrim2 vddl vss sg13g2_buf_2
xbtrim1 trim1 atrim1 vddl vss sg13g2_buf_2
xbtrim0 trim0 atrim0 vddl vss sg13g2_buf_2
xbcal cal acal vddl vss sg13g2_buf_2
xbeq eq aeq vddl vss sg13g2_buf_2
xbstrobe strobe astrobe vddl vss sg13g2_buf_2
xbdone done adone vddl vss sg13g2_buf_2
xbsaturated saturated asaturated vddl vss sg13g2_buf_2
xbbusy busy abusy vddl vss sg13g2_buf_2
xbround_n round_n around_n vddl vss sg13g2_buf_2
xbround_p round_p around_p vddl vss sg13g2_buf_2
xbhalf_n half_n ahalf_n vddl vss sg13g2_buf_2
xbhalf_p half_p ahalf_p vddl vss sg13g2_buf_2
xbrf_half rf_half arf_half vddl vss sg13g2_buf_2
xbrf_quarter rf_quarter arf_quarter vddl vss sg13g2_buf_2
.ends cal_logic
