* sg13g2_dlhq_1 ports with Q tied low, so no D edge ever reaches it
.subckt sg13g2_dlhq_1 Q D GATE VDD VSS
rq Q VSS 1k
rd D VSS 1meg
rgate GATE VSS 1meg
.ends
