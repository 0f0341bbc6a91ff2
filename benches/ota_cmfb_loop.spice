integrator output common-mode loop gain
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include benches/include/electrodes.spice
.param iin=0
* The CMFB sense node is held by pseudo-resistors of hundreds of gigaohms at
* the slow corner, so the current tolerance is tightened for the operating point.
.option method=gear reltol=1e-4 abstol=1e-14

* supply and references
Vdd vdd 0 {vdd}
Vdiv div 0 {vdd}
Rtop div vocm 10meg
Rbot vocm 0 10meg
Ibias ib 0 100n
Vrst rst 0 0

* integrator with the load gate line broken
Xota vdd 0 in_p in_n outp outn vocm vcms ib cma cmb boostn boostn boostp boostp integrator_ota
Xcint in_p in_n outp outn integrator_cint
Xreset vdd 0 in_p in_n outp outn vcms rst integrator_reset
Vinj cmb cma 0 ac 1
Iinj 0 cma 0 ac 0

* comparator preamplifier load
Cloadp outp 0 30f
Cloadn outn 0 30f

.nodeset v(vcms)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1

* operating point
op
let cm_error = ((v(outp)+v(outn))/2 - v(vocm))*1e3
echo "cm_error_mv = $&cm_error"

* voltage injection
ac dec 20 1 100meg
let tv = -v(cma)/v(cmb)

* current injection
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 100meg
let ti = -(1 + i(vinj))/i(vinj)

* write both ratios
let tv = ac1.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im

.endc
.end
