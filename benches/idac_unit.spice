idac unit bench
.include ip/bias.spice
.include ip/idac.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* bias lines parked on the supply
Xbias vdd 0 iref vdd vdd vdd iref_p iref_n vocm bias

* outputs held at the input common mode through probes
Xdac vdd 0 outp outn shunt pos neg iref_p iref_n idac
Vprobe_outp outp hold_p 0
Vprobe_outn outn hold_n 0
Vprobe_shunt shunt hold_s 0
Vhold_p hold_p 0 0.35
Vhold_n hold_n 0 0.35
Vhold_s hold_s 0 0.35

* slot pattern, 6.25 us slots, 100 us cycles
* cycle 1: pos in slots 1 to 7, cycle 2: neg in slots 1 to 5
* cycle 3: pos in slot 1, cycle 4: neg in slot 1
Vpos pos 0 PWL(0 0 6.25u 0 6.251u {vdd} 50u {vdd} 50.001u 0
+ 206.25u 0 206.251u {vdd} 212.5u {vdd} 212.501u 0)
Vneg neg 0 PWL(0 0 106.25u 0 106.251u {vdd} 137.5u {vdd} 137.501u 0
+ 306.25u 0 306.251u {vdd} 312.5u {vdd} 312.501u 0)

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vprobe_outp) i(vprobe_outn) i(vprobe_shunt) v(pos) v(neg)
tran 2n 400u 0 50n

* differential current out of the DAC, positive for a positive code
let idiff = -(i(vprobe_outp) - i(vprobe_outn))

* unit currents mid-pulse
meas tran ipos_n find i(vprobe_outp) at=28u
meas tran ipos_p find i(vprobe_outn) at=28u
meas tran ineg_n find i(vprobe_outn) at=122u
meas tran ineg_p find i(vprobe_outp) at=122u
let unit_n_na = -(ipos_n + ineg_n) / 2 * 1e9
let unit_p_na = (ipos_p + ineg_p) / 2 * 1e9
let gain_err_pct = ((unit_n_na + unit_p_na) / 200 - 1) * 100

* charge per pulse, each window from slot 0 to the end of the cycle
meas tran q7 integ idiff from=1u to=99u
meas tran q5 integ idiff from=101u to=199u
meas tran q1p integ idiff from=201u to=299u
meas tran q1n integ idiff from=301u to=399u

* extra charge beyond the nominal width at the measured current
let ipos_sum = -ipos_n + ipos_p
let ineg_sum = -ineg_n + ineg_p
let qpulse_pos_fc = (q7 - ipos_sum * 43.75u) * 1e15
let qpulse_neg_fc = (-q5 - ineg_sum * 31.25u) * 1e15
let qpulse1_pos_fc = (q1p - ipos_sum * 6.25u) * 1e15
let qpulse1_neg_fc = (-q1n - ineg_sum * 6.25u) * 1e15

* charge error of the +7 and -5 cycles in % of the 10 pC full scale, as magnitudes
let error_pos_pct = abs(q7 - 7 * 1.25p) / 10p * 100
let error_neg_pct = abs(q5 + 5 * 1.25p) / 10p * 100

echo "unit_n_na = $&unit_n_na"
echo "unit_p_na = $&unit_p_na"
echo "gain_err_pct = $&gain_err_pct"
echo "qpulse_pos_fc = $&qpulse_pos_fc"
echo "qpulse_neg_fc = $&qpulse_neg_fc"
echo "qpulse1_pos_fc = $&qpulse1_pos_fc"
echo "qpulse1_neg_fc = $&qpulse1_neg_fc"
echo "error_pct = $&error_pos_pct"
echo "error_pct = $&error_neg_pct"
.endc
.end
