mace-driver input-referred noise at gain 2, 1 kHz to 1 MHz
.param gain=2
.include benches/noise.inc
.end
