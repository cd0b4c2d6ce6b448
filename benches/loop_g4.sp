mace-driver gain-4 loop gain, cut at the OTA gates
.param gain=4
.include benches/loop.inc
.end
