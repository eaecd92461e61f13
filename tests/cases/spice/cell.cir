* cell netlist for the cache tests
.subckt cell in out
m1 out in 0 0 fake_nmos w=1u l=0.13u
.ends
