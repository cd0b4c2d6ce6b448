mace-driver differential PSRR at gain 1, input-referred
.param gain=1
.include benches/psrr.inc
.end
