* Start in reset, released after 40 us

Vrst rst_n 0 pwl(0 0 40u 0 40.5u {vdd})

* start from the reset state, because the logic's first outputs reach the analog side only after the
* first time step and an integrator with its reset open has no operating point
.ic v(xmod.outp)={vdd/2} v(xmod.outn)={vdd/2} v(xmod.xint.vcms)={vdd/2} v(in_p)=0.35 v(in_n)=0.35 v(q)=0
