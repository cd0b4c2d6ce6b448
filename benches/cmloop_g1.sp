mace-driver CMFB loop gain at gain 1, cut between cmc_fb and cmc
.param gain=1
.include benches/cmloop.inc
.end
