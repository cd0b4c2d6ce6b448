mace-driver trim step and tracking deadband at gain 2
.param gain=2
.include benches/step.inc
.end
