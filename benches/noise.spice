noise bench
.include ip/bias.spice
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/idac.spice
.include benches/include/electrodes.spice
.param iin=100n

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* front end, DAC held on at code +8
Xbias vdd 0 iref ib_int ib_cm vdd iref_p iref_n vocm bias
Xint vdd 0 in_p in_n outp outn vocm 0 ib_int integrator
Xcm vdd 0 in_p in_n ref0 ib_cm cmloop
Xdac vdd 0 in_p in_n ref0 vdd 0 iref_p iref_n idac

* DC path across each Cint
* The DAC at code +8 sinks 100 nA from in_p and sources 100 nA into in_n. The full-scale
* signal on the working electrode and -100 nA on the second electrode (Isign, set below)
* return both, so these paths carry only the DC error (Itrim, below, cancels its differential
* part) and the step from the 0.35 V input common mode to the VDD/2 output common mode. The
* large noiseless R keeps the OTA's voltage noise (seen as vn/R) out of the figure.
.param rdc=100meg
* the value for the noise run, kept for the control block, which runs a probe at 1 MOhm first
.csparam rdc_noise={rdc}
Rdc_p in_p dcp {rdc} noisy=0
Vdc_p outn dcp {vdd/2 - 0.35}
Rdc_n in_n dcn {rdc} noisy=0
Vdc_n outp dcn {vdd/2 - 0.35}

* Differential DC error trim, noiseless
* Through 100 MOhm an error of 1.5 nA already puts the outputs 300 mV apart, and a few nA saturate the
* integrator, where the loop in operation balances any DC error. The control block measures the error
* through 1 MOhm paths and sets this source to take it from in_p into in_n, so the noise run sits at
* the balanced point.
Itrim in_p in_n dc 0

* comparator input and wire-load estimates
Cload_outp outp 0 30f
Cload_outn outn 0 30f
Cw_in_p in_p 0 60f
Cw_in_n in_n 0 60f

* operating point
* Only pseudo-resistors of hundreds of GOhm hold the CMFB sense node with the reset open, so it is
* set near the output common mode and the inputs near their target. An abstol of 1e-13 lets the
* source stepping finish at 0 C, where 1e-14 falls back to a transient operating point.
.nodeset v(xint.vcms)={vdd/2} v(in_p)=0.35 v(in_n)=0.35

* DC paths beside the CMFB's pseudo-resistors
* At the slow corner the pseudo-resistors are far above 10 GOhm, and the extracted core's operating point then
* failed every stepping method. These noiseless paths keep the sense node at the output mean, where the
* pseudo-resistors put it anyway, and a differential signal cancels there.
Rsense_p outp xint.vcms 10g noisy=0
Rsense_n outn xint.vcms 10g noisy=0
* Source stepping gets 1000 iterations a step in place of 50 (itl2), and gmin stepping is skipped (gminsteps=0): at
* ss with bcs passives, 0 C, every stepping method ran out of iterations and the transient fallback stopped, while
* with more iterations source stepping ends at the same state as the neighbouring corners. Gmin stepping failed at
* every corner before source stepping converged, and with 1000 iterations a step it took minutes to fail.
.option abstol=1e-13 itl2=1000 gminsteps=0

.control
set num_threads=1

* measure the differential DC error through 1 MOhm paths, where up to about 100 nA stays in the integrator's range
set rdc_noise = $&rdc_noise
set rdc_probe = 1meg
alterparam rdc=$rdc_probe
reset
alter @isign[dc]=-100n
op
let itrim = ((v(in_p) - v(outn)) - (v(in_n) - v(outp))) / 2 / $rdc_probe
let dc_error = itrim * 1e9
echo "dc_error_na = $&dc_error"
* kept as a variable, since the vector goes with this analysis's plot
set itrim = $&itrim
alterparam rdc=$rdc_noise
reset

* balance the DAC on the second electrode, cancel the measured error, signal source as the noise input
alter @isign[dc]=-100n
alter @itrim[dc]=$itrim
alter @isig[acmag]=1
op
let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
let vod = (v(outp) - v(outn)) * 1e3
let vin_cm = (v(in_p) + v(in_n)) / 2
echo "cm_error_mv = $&cm_error"
echo "vod_mv = $&vod"
echo "vin_cm = $&vin_cm"

* refuse a wrong operating point, since ngspice falls back to a transient one without an error
if abs(vin_cm - 0.35) > 5e-3 | abs(vod) > 300 | abs(cm_error) > 50
  echo "error: operating point off (inputs $&vin_cm V, outputs $&vod mV apart), no noise run"
  quit 1
end

* rebuild the circuit, so the noise analysis repeats exactly the operating point checked above
reset
alter @isign[dc]=-100n
alter @itrim[dc]=$itrim
alter @isig[acmag]=1
noise v(outp,outn) isig lin 191 1 20 1
* the spectrum plot, the one before the integrated noise that .noise leaves current
setplot previous

* input-referred PSD for the band average in the post script
let psd = inoise_spectrum^2
set wr_singlescale
set wr_vecnames
wrdata noise.dat psd

* every device's contribution, which the post script groups by block, because extraction renumbers devices
set filetype=ascii
write noise_parts.raw

echo "note: irn_pa is a .noise estimate with the DAC held on; the circuit is clocked, and ngspice has no periodic noise analysis"
.endc
.end
