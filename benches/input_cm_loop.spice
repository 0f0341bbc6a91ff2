* input common-mode loop gain
.include ip/cmloop_core.spice
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include benches/include/electrodes.spice
.param iin=0

* supply and bias
vdd vdd 0 {vdd}
ibias ib 0 100n

* integrator inputs as load, reset open, on its own supply
vddint vddint 0 {vdd}
xint vddint 0 in_p in_n outp outn vocm 0 ibint integrator
ibint ibint 0 100n
rtop vddint vocm 10meg
rbot vocm 0 10meg

* loop broken between amplifier output and output gates
x1 vdd 0 in_p in_n ref0 ib amp gate cmloop_core
vinj gate amp dc 0 ac 1
iinj 0 amp dc 0 ac 0

* operating point
* Only pseudo-resistors of hundreds of GOhm hold the CMFB sense node with the reset open, so it is
* set near the output common mode, with the outputs and inputs near their targets.
.nodeset v(xint.vcms)={vdd/2} v(outp)={vdd/2} v(outn)={vdd/2} v(in_p)=0.35 v(in_n)=0.35
.option method=gear abstol=1e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach current -100e-9 0 100e-9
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

  * In operation the DAC returns the differential part of iin on average, so the loop sees
  * only the common-mode part, iin/2 on each electrode.
  let half = cur / 2
  alter @isig[dc] = $&half
  alter @isign[dc] = $&half

  * operating point and first stage
  alter vinj acmag=1
  alter iinj acmag=0
  op
  * The extracted core's devices are renumbered, so only node voltages are probed inside it.
  let idd = -i(vdd)*1e6
  let vin = (v(in_p)+v(in_n))/2
  let n1 = v(x1.n1)*1e3
  echo "idd_ua_{$case} = $&idd"
  echo "vin_cm_{$case} = $&vin"
  echo "n1_mv_{$case} = $&n1"
  if abs(vin - 0.35) > 5e-3
    echo "error: operating point off (inputs at $&vin V)"
    quit 1
  end

  * voltage injection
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
