mace-driver CMFB loop gain at gain 2, cut between cmc_fb and cmc
.param gain=2
.include benches/cmloop.inc
.end
