integrator differential loop gain and electrode pole
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include benches/include/electrodes.spice
.param iin=0
* The CMFB sense node is held by pseudo-resistors of hundreds of gigaohms at
* the slow corner, so the current tolerance is tightened for the operating point.
* Source stepping gets 1000 iterations a step (itl2) and gmin stepping is skipped
* (gminsteps=0). With the defaults every stepping method failed at ss and the
* transient fallback left the circuit unsettled.
.option method=gear reltol=1e-4 abstol=1e-14 itl2=1000 gminsteps=0

* supply and references
Vdd vdd 0 {vdd}
Vdiv div 0 {vdd}
Rtop div vocm 10meg
Rbot vocm 0 10meg
Ibias ib 0 100n
Vrst rst 0 0

* integrator with both output wires broken between the amplifier and Cint
Xota vdd 0 in_p in_n outap outan vocm vcms ib cmfb cmfb boostn boostn boostp boostp integrator_ota
Xreset vdd 0 in_p in_n outap outan vcms rst integrator_reset
Vinjp outbp outap 0 ac 1
Vinjn outbn outan 0 ac 1 180
Iinjp 0 outap 0 ac 0
Iinjn 0 outan 0 ac 0 180

* probes for the current into Cint
Vcintp in_p cintp 0
Vcintn in_n cintn 0
Xcint cintp cintn outbp outbn integrator_cint

* comparator preamplifier load
Cloadp outbp 0 30f
Cloadn outbn 0 30f

.nodeset v(vcms)={vdd/2} v(outap)={vdd/2} v(outan)={vdd/2}

.control
set num_threads=1

* operating point
op
let cm_error = ((v(outap)+v(outan))/2 - v(vocm))*1e3
let vod = (v(outap)-v(outan))*1e3
echo "cm_error_mv = $&cm_error"
echo "vod_mv = $&vod"

* refuse a wrong operating point, since ngspice falls back to a transient one without an error
if abs(cm_error) > 50 | abs(vod) > 300
  echo "error: operating point off (output common mode $&cm_error mV from vocm, outputs $&vod mV apart)"
  quit 1
end

* Rebuild the circuit before each analysis. An operating point repeated without a
* rebuild starts from the last solution, and at ss it found the sense node at 0.06 V
* with both outputs near the supply.

* voltage injection
reset
ac dec 20 1 100meg
let tv = -(v(outap)-v(outan))/(v(outbp)-v(outbn))
set voltage_plot = $curplot

* current injection
reset
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 1 100meg
let idiff = (i(vinjp)-i(vinjn))/2
let ti = -(1 + idiff)/idiff

* write both ratios
let tv = {$voltage_plot}.tv
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
set wr_singlescale
set wr_vecnames
wrdata loop.dat tv_re tv_im ti_re ti_im

* differential part of the signal current that reaches Cint, loop closed
reset
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @isig[acmag] = 1
ac dec 50 10 10meg
let h = mag(i(vcintp)-i(vcintn))
meas ac h_ref find h at=100
let h_3db = h_ref/sqrt(2)
meas ac f3db when h=h_3db fall=1
let tau = 1e6/(2*pi*f3db)
echo "tau_us = $&tau"
.endc
.end
