* Common-mode feedback
.subckt cmfb outp outn vocm cmc_fb vbp vbpc vdd vss

* output common-mode sense
xrs1 outp vcm vss rppd w=1u l=380u b=0                       ; 100 kOhm, 4 uA peak at 0.4 V swing
xrs2 outn vcm vss rppd w=1u l=380u b=0
xcs1 outp vcm cap_cmim w=8u l=8u                             ; 96 fF bypass, zero near 17 MHz for the CM loop
xcs2 outn vcm cap_cmim w=8u l=8u

* tail, 4 units
xmt tail_c vbp vdd vdd sg13_hv_pmos w=12u l=1u m=4          ; 40 uA
xmtc tail vbpc tail_c vdd sg13_hv_pmos w=12u l=0.5u m=4

* error amplifier
xm1 cmc_fb vcm tail tail sg13_hv_pmos w=10u l=1u m=4         ; gm/ID 12 at 20 uA, sense side drives cmc_fb
xm2 dummy vocm tail tail sg13_hv_pmos w=10u l=1u m=4
xm3 cmc_fb cmc_fb vss vss sg13_hv_nmos w=4u l=1u m=2            ; diode, 20 uA, mirrors 1:5.31 into the OTA loads (106 uA each)
xm4 dummy dummy vss vss sg13_hv_nmos w=4u l=1u m=2
.ends cmfb
