OTA core in the gain-2 loop
.include spice/ota_core.spice

* supplies and reference
vdd vdd 0 {vdd}
vocm vocm_src 0 1.2
rocm vocm_src vocm 1k
iref vdd iref 10u
rref vdd iref 10meg
xbias iref vbp vbpc vbdac vdd 0 bias

* input source, 50 ohm
vin inp_s inn_s dc 0 ac 1
ein_p inp_s0 0 vocm 0 1
rsp inp_s0 inp_s 1m
rs_p inp_s inp 50
vinn inn_s0 0 dc 0
einn inn_s inn_s0 vocm 0 1
rs_n inn_s inn 50

* feedback network
xrin1 inp sum_p 0 rppd w=2u l=57.1u b=0
xrin2 inn sum_n 0 rppd w=2u l=57.1u b=0
xrf1 sum_p outn 0 rppd w=2u l=115u b=0
xrf2 sum_n outp 0 rppd w=2u l=115u b=0

xdut sum_p sum_n outp outn vocm trimp trimn cmc cmc 0 vdd vbp vbpc vdd 0 ota_core
cl1 outp 0 2p
cl2 outn 0 2p

* trim DAC at mid-scale, bench stand-in
idacp vdd trimp 6.3u
idacn vdd trimn 6.3u

.control
set num_threads=1
op
print v(outp) v(outn) v(trimp) v(trimn) v(cmc) v(vbp) v(vbpc)
print i(vdd)
ac dec 20 1k 1g
let gdiff = (v(outp)-v(outn))
meas ac gain_lf find vm(outp) at=1k
meas ac f3db when vm(outp)=0.707 fall=1
.endc
.end
