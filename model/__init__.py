"""Python model of mace-driver: distortion, calibration and noise."""
