mace-driver THD at gain 1, 1.6 Vpp differential output and 200 kHz
.param gain=1
.include benches/thd.inc
.end
