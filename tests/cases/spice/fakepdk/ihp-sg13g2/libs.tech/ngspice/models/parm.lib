* parameter file of the fake kit
.param fake_vto = 0.45
