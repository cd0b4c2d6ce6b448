mace-driver power-up, calibration and gain
.param gain=2
.include benches/driver.inc
.end
