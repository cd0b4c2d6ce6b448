mace-driver gain-1 loop gain, cut at the OTA gates
.param gain=1
.include benches/loop.inc
.end
