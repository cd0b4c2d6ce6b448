mace-driver input-referred noise at gain 1, 1 kHz to 1 MHz
.param gain=1
.include benches/noise.inc
.end
