* corner file of the fake kit
.lib mos_tt
.param corner_shift = 0
.include model.lib
.endl mos_tt

* this section names a file that does not exist, and is never selected
.lib mos_ss
.param corner_shift = 1
.include absent_ss.lib
.endl mos_ss
