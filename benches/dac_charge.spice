dac charge bench
.include ip/bias.spice
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/idac.spice
.include benches/include/electrodes.spice
.param iin=0

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* front end
Xbias vdd 0 iref ib_int ib_cm vdd iref_p iref_n vocm bias
Xint vdd 0 in_p in_n outp outn vocm rst ib_int integrator
Xcm vdd 0 in_p in_n ref0 ib_cm cmloop
Xdac vdd 0 dac_outp dac_outn ref0 pos neg iref_p iref_n idac

* charge probes
Vprobe_outp dac_outp in_p 0
Vprobe_outn dac_outn in_n 0

* comparator input and wire-load estimates
Cload_outp outp 0 30f
Cload_outn outn 0 30f
Cw_in_p in_p 0 60f
Cw_in_n in_n 0 60f

* balancing current, code x 12.5 nA, stepped with the code
Ibal re ep PWL(0 0 10u 0 10.001u 87.5n 210u 87.5n 210.001u -62.5n)

* reset released at the slot 0 of cycle 0 (10 us)
Vrst rst 0 PWL(0 {vdd} 10u {vdd} 10.001u 0)

* code +7 in cycles 0 and 1, code -5 in cycles 2 and 3, pulses from slot 1
Vpos pos 0 PWL(0 0 16.25u 0 16.251u {vdd} 60u {vdd} 60.001u 0
+ 116.25u 0 116.251u {vdd} 160u {vdd} 160.001u 0)
Vneg neg 0 PWL(0 0 216.25u 0 216.251u {vdd} 247.5u {vdd} 247.501u 0
+ 316.25u 0 316.251u {vdd} 347.5u {vdd} 347.501u 0)

* Looser than the block benches' tolerance, with 2 us steps at most: the charge errors moved by 0.0005 % of full
* scale at most and the run took 30 % less time
.option method=gear reltol=1e-3
.control
set num_threads=1
save i(vprobe_outp) i(vprobe_outn) v(outp) v(outn) v(in_p) v(in_n)
tran 5n 410u 0 2u

* returned charge in the second cycle of each code
let iret = -(i(vprobe_outp) - i(vprobe_outn))
meas tran q_pos integ iret from=110u to=210u
meas tran q_neg integ iret from=310u to=410u

* unit currents mid-pulse
meas tran ip_outp find i(vprobe_outp) at=138.125u
meas tran ip_outn find i(vprobe_outn) at=138.125u
meas tran in_outp find i(vprobe_outp) at=331.875u
meas tran in_outn find i(vprobe_outn) at=331.875u
let isum_pos = ip_outn - ip_outp
let isum_neg = in_outp - in_outn

* error in % of the 10 pC full scale
let error_pos = (q_pos - 7 * 1.25p) / 10p * 100
let error_neg = (q_neg + 5 * 1.25p) / 10p * 100

* gain from the mid-pulse currents, per-pulse charge is what is left
let gain_err_pct = ((isum_pos + isum_neg) / 2 / 200n - 1) * 100
let qpulse_pos_fc = (q_pos - isum_pos * 43.75u) * 1e15
let qpulse_neg_fc = (-q_neg - isum_neg * 31.25u) * 1e15

* integrator swing, to check that nothing clipped
let vout = v(outp) - v(outn)
meas tran vout_max max vout from=10u to=410u
meas tran vout_min min vout from=10u to=410u

* print the size of each code's error for the row, and its sign apart
let error_pos_abs = abs(error_pos)
let error_neg_abs = abs(error_neg)
echo "error_pos_signed_pct = $&error_pos"
echo "error_neg_signed_pct = $&error_neg"
echo "error_pct = $&error_pos_abs"
echo "error_pct = $&error_neg_abs"
echo "gain_err_pct = $&gain_err_pct"
echo "qpulse_pos_fc = $&qpulse_pos_fc"
echo "qpulse_neg_fc = $&qpulse_neg_fc"
.endc
.end
