* input common-mode loop gain
.include ip/cmloop.spice
.include ip/integrator.spice
.param iin=0

* The 1 Tohm shunts give the integrator's sense node a DC path. Without them the
* operating point fails at ss and ngspice silently falls back to a transient one.
.option method=gear reltol=1e-4 rshunt=1e12

* supply, references and bias
vdd vdd 0 {vdd}
vref ref0 0 0.35
ibias ib 0 100n

* electrodes
* In operation the DAC returns the differential part of iin on average, so the loop sees only the
* common-mode part, iin/2 on each input. Both electrodes carry that part here, so the operating
* point is the loop's own without a stand-in for the DAC.
rsp inp ep 1k
cdp ep re 1n
rdp ep re 10meg
isig re ep {iin/2}
isign re en {iin/2}
rsn inn en 1k
cdn en re 1n
rdn en re 10meg
rre re ref0 1k

* integrator inputs as load, reset open, on its own supply
vddint vddint 0 {vdd}
xint vddint 0 inp inn outp outn vocm 0 ibint integrator
ibint ibint 0 100n
rtop vddint vocm 10meg
rbot vocm 0 10meg

* loop broken between amplifier output and output gates
x1 vdd 0 inp inn ref0 ib amp gate cmloop_core
vinj gate amp dc 0 ac 1
iinj 0 amp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach current -100e-9 0 100e-9
  alterparam iin = $current
  reset
  let cur = $current
  if cur < 0
    set case = m100
  else
    if cur > 0
      set case = p100
    else
      set case = 0
    end
  end
  echo "running iin = $current"

  * voltage injection
  alter vinj acmag=1
  alter iinj acmag=0
  op
  let idd = -i(vdd)*1e6
  let vin = (v(inp)+v(inn))/2
  echo "idd_ua_{$case} = $&idd"
  echo "vin_cm_{$case} = $&vin"
  ac dec 40 1 10meg
  set vplot = $curplot
  let tv = -v(amp)/v(gate)

  * current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 1 10meg
  let ti = -(1+i(vinj))/i(vinj)
  let tv = {$vplot}.tv

  * write both return ratios
  let tv_re = real(tv)
  let tv_im = imag(tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$case}.dat tv_re tv_im ti_re ti_im

end
.endc
.end
