integrator gain-boost loops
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

* integrator with both boost loops broken at the cascode gates
Xota vdd 0 in_p in_n outp outn vocm vcms ib cmfb cmfb boostn_out boostn_gate boostp_out boostp_gate integrator_ota
Xcint in_p in_n outp outn integrator_cint
Xreset vdd 0 in_p in_n outp outn vcms rst integrator_reset
Vinjn boostn_gate boostn_out 0 ac 0
Iinjn 0 boostn_out 0 ac 0
Vinjp boostp_gate boostp_out 0 ac 0
Iinjp 0 boostp_out 0 ac 0

* comparator preamplifier load
Cloadp outp 0 30f
Cloadn outn 0 30f

.nodeset v(vcms)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point
op
let fold_n = v(xota.foldn)*1e3
let fold_p = v(xota.foldp)*1e3
echo "fold_n_mv = $&fold_n"
echo "fold_p_mv = $&fold_p"

* outn side, voltage then current injection
alter @vinjn[acmag] = 1
ac dec 20 10 1g
let tv = -v(boostn_out)/v(boostn_gate)
set voltage_plot = $curplot
alter @vinjn[acmag] = 0
alter @iinjn[acmag] = 1
ac dec 20 10 1g
let ti = -(1 + i(vinjn))/i(vinjn)
let tv = {$voltage_plot}.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_n.dat tv_re tv_im ti_re ti_im
alter @iinjn[acmag] = 0

* outp side
alter @vinjp[acmag] = 1
ac dec 20 10 1g
let tv = -v(boostp_out)/v(boostp_gate)
set voltage_plot = $curplot
alter @vinjp[acmag] = 0
alter @iinjp[acmag] = 1
ac dec 20 10 1g
let ti = -(1 + i(vinjp))/i(vinjp)
let tv = {$voltage_plot}.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_p.dat tv_re tv_im ti_re ti_im
.endc
.end
