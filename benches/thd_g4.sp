mace-driver THD at gain 4, 1.6 Vpp differential output and 200 kHz
.param gain=4
.include benches/thd.inc
.end
