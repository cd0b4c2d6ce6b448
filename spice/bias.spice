* Bias generator
.subckt bias iref vbp vbpc vbdac vdd vss

* NMOS reference stack
* The reference drops about 0.34 V across xr_shift_n (34 kOhm), which sets the cascode gate
* so that the unit source device sits 0.1 to 0.16 V above its VDSsat in every corner.
xr_shift_n iref vbn vss rppd w=0.5u l=66u b=0 ; narrow to save area, matching is not needed
xmn_ref_cas vbn iref nref vss sg13_hv_nmos w=4u l=0.5u ; replica of the NMOS unit cascode
xmn_ref nref vbn vss vss sg13_hv_nmos w=4u l=1u ; replica of the NMOS unit source, gm/ID about 8
xr_filter_nc iref vbnc vss rppd w=0.5u l=20u b=0 ; isolates the cascode line from the pin, no DC current

* PMOS reference stack
xmn_p_src nsink_p vbn vss vss sg13_hv_nmos w=4u l=1u ; NMOS unit, sinks 10 uA
xmn_p_cas vbpc vbnc nsink_p vss sg13_hv_nmos w=4u l=0.5u ; NMOS unit cascode
xr_shift_p vbp vbpc vss rppd w=0.5u l=67u b=0 ; same drop for the PMOS unit
xmp_ref_cas vbp vbpc pref vdd sg13_hv_pmos w=12u l=0.5u ; replica of the PMOS unit cascode
xmp_ref pref vbp vdd vdd sg13_hv_pmos w=12u l=1u ; replica of the PMOS unit source, gm/ID about 7.5

* Trim DAC reference
xmn_d_src nsink_d vbn vss vss sg13_hv_nmos w=4u l=1u ; NMOS unit, sinks 10 uA
xmn_d_cas vbdac vbnc nsink_d vss sg13_hv_nmos w=4u l=0.5u ; NMOS unit cascode
xmp_dac vbdac vbdac vdd vdd sg13_hv_pmos w=2u l=27u m=75 ; 75 trim DAC units, 0.133 uA each, keeps the step under 0.5 mV at gain 1; long as the units for their Vov

* Wire capacitance
cw_nref nref vss 2f
cw_pref pref vss 2f
cw_nsink_p nsink_p vss 2f
cw_nsink_d nsink_d vss 2f
cw_iref iref vss 5f
.ends bias
