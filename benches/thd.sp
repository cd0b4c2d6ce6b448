mace-driver THD at gain 2, 1.6 Vpp differential output and 200 kHz
.param gain=2
.include benches/thd.inc
.end
