mace-driver trim step and tracking deadband at gain 1
.param gain=1
.include benches/step.inc
.end
