mace-driver differential PSRR at gain 2, input-referred
.param gain=2
.include benches/psrr.inc
.end
