mace-driver power-up, calibration and gain 1
.param gain=1
.include benches/driver.inc
.end
