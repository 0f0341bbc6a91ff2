integrator dc gain, output swing and supply current
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
* The input difference is a few microvolts, so vntol is 10 nV. reltol stays at
* 1e-4: with 1e-5 no stepping method found the operating point at ss, and the
* transient fallback left the inputs 7 mV off, to settle through the 10 MOhm
* electrode resistance in about 10 ms while the ramps ran.
.option method=gear reltol=1e-4 vntol=1e-8
.param iin=2n
.csparam ramp_current={iin}

* supply and references
Vdd vdd 0 {vdd}
Vdiv div 0 {vdd}
Rtop div vocm 10meg
Rbot vocm 0 10meg
Ibias ib 0 100n

* reset released at 20 us
Vrst rst 0 dc {vdd} pwl(0 {vdd} 20u {vdd} 21u 0)

* Electrodes. The ramp current leaves in_n as it enters in_p, so the input
* common mode stays put without the cmloop.
Vref ref0 0 0.35
Rsp inp ep 1k
Cdp ep re 1n
Rctp ep re 10meg
Isigp re ep dc 0 pwl(0 0 30u 0 31u {iin})
Rsn inn en 1k
Cdn en re 1n
Rctn en re 10meg
Isign en re dc 0 pwl(0 0 30u 0 31u {iin})
Rre re ref0 1k

x1 vdd 0 inp inn outp outn vocm rst ib integrator

* comparator preamplifier load
Cloadp outp 0 30f
Cloadn outn 0 30f

.control
set num_threads=1

* Ramp the output from reset with a constant current and take the
* incremental gain from differences 100 us apart. The sense node keeps its
* charge over this time, as it does after a reset in the channel, whereas a
* dc sweep would leave it to the pseudo-resistors alone.

* rising output
tran 100u 9m
let cm = (v(outp)+v(outn))/2
meas tran idd_avg avg i(vdd) from=25u to=30u
meas tran vcm_out find cm at=30u
meas tran vocm_v find v(vocm) at=30u
let idd = -idd_avg*1e6
let cm_error = (vcm_out - vocm_v)*1e3
echo "idd_ua = $&idd"
echo "cm_error_mv = $&cm_error"

* integrating capacitance per side from the early ramp, where iin enters inp and leaves inn
let vod_ramp = v(outp)-v(outn)
meas tran vod_early find vod_ramp at=0.5m
meas tran vod_late find vod_ramp at=1m
let cint_pf = 2 * ramp_current * 0.5m / (vod_late - vod_early) * 1e12
echo "cint_pf = $&cint_pf"

* gain, swing and output common mode at 0.6 V for each output direction
foreach direction 1 -1
  if $direction < 0
    alterparam iin=-2n
    reset
    tran 100u 9m
    set case = neg
  else
    set case = pos
  end
  linearize
  let vod = abs(v(outp)-v(outn))
  let vid = abs(v(inp)-v(inn))
  let again = db(abs(deriv(vod)/deriv(vid)))
  meas tran gain_ref find again at=0.5m
  let gain_limit = gain_ref - 6
  meas tran t_drop when again=gain_limit fall=1 from=0.5m
  meas tran vod_drop find vod at=t_drop
  meas tran t_06 when vod=0.6 rise=1
  meas tran gain_06 find again at=t_06
  let cm_ramp = ((v(outp)+v(outn))/2 - v(vocm))*1e3
  meas tran cm_06 find cm_ramp at=t_06
  let swing = vod_drop/2
  if $direction > 0
    echo "gain_db = $&gain_ref"
  end
  echo "swing_{$case}_v = $&swing"
  echo "gain_swing_{$case}_db = $&gain_06"
  echo "cm_error_swing_{$case}_mv = $&cm_06"
end
.endc
.end
