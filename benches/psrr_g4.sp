mace-driver differential PSRR at gain 4, input-referred
.param gain=4
.include benches/psrr.inc
.end
