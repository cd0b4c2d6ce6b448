mace-driver gain-2 loop gain, cut at the OTA gates
.param gain=2
.include benches/loop.inc
.end
