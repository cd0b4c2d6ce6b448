mace-driver input-referred noise at gain 4, 1 kHz to 1 MHz
.param gain=4
.include benches/noise.inc
.end
