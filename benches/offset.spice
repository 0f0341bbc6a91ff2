input offset current bench
.include ip/bias.spice
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/idac.spice
.include benches/include/electrodes.spice
.param iin=0 rdc=100meg
.csparam rdc_ohm={rdc}

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* front end, DAC parked on the shunt (code 0)
Xbias vdd 0 iref ib_int ib_cm vdd iref_p iref_n vocm bias
Xint vdd 0 in_p in_n outp outn vocm 0 ib_int integrator
Xcm vdd 0 in_p in_n ref0 ib_cm cmloop
Xdac vdd 0 in_p in_n ref0 0 0 iref_p iref_n idac

* DC path across each Cint
* 100 MOhm carries the 0.25 V step between the input and output common modes with only 2.5 nA, which
* the input loop absorbs, and turns 1 nA of differential input current into 100 mV at the output.
Rdc_p in_p outn {rdc} noisy=0
Rdc_n in_n outp {rdc} noisy=0

* comparator input and wire-load estimates
Cload_outp outp 0 30f
Cload_outn outn 0 30f
Cw_in_p in_p 0 60f
Cw_in_n in_n 0 60f

* start the CMFB sense node at the output common mode, because only pseudo-resistors hold it
.nodeset v(xint.vcms)={vdd/2}

.control
set num_threads=1
op

* a positive figure reads as a positive code with no input
let ioff = (v(outp) - v(outn)) / rdc_ohm
let ioff_na = ioff * 1e9
let vin_cm = (v(in_p) + v(in_n)) / 2
let cm_error = ((v(outp) + v(outn)) / 2 - v(vocm)) * 1e3
echo "ioff_na = $&ioff_na"
echo "vin_cm_v = $&vin_cm"
echo "cm_error_mv = $&cm_error"
.endc
.end
