* model card of the fake kit
.include parm.lib
.model fake_nmos nmos level=1 vto={fake_vto + corner_shift}
