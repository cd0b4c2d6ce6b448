mace-driver CMFB loop gain at gain 4, cut between cmc_fb and cmc
.param gain=4
.include benches/cmloop.inc
.end
