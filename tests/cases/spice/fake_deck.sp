cache key deck for the fake kit
.lib corner.lib mos_tt
.include cell.cir

x1 in out cell

.control
* .include never_read.cir
run
.endc
.end
