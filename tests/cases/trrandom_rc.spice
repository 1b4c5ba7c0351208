* trrandom_rc.spice  Held Gaussian current into an RC node
* A trrandom current of rms sqrt(S / (2 dt)) held for dt = 10 ps, S = 1e-22 A^2/Hz,
* into 1 kohm parallel to 1 pF. The node variance should be S R / (4 C) = 2.5e-8 V^2.
.options seed=7
.param density=1e-22 hold=10p
vrnd rnd 0 dc 0 trrandom(2 {hold} 0 {sqrt(density / (2 * hold))} 0)
bnoise 0 out i=v(rnd)
rload out 0 1k
cload out 0 1p
.control
set wr_singlescale
set wr_vecnames
tran 10p 2u 0 10p
linearize v(out) v(rnd)
wrdata rc.txt v(out) v(rnd)
.endc
.end
