* jelra_coil
.subckt jelra_coil a b vss

* ideal pi model, the kit has no inductor and the coil is not drawn here
lcoil a mid 1.0n
rcoil mid b 3.07 $ q = 10 at 4.88 ghz, 2*pi*4.88g*1n/10
ca a vss 40f
cb b vss 40f
.ends jelra_coil
