bias reference bench
.include ip/bias.spice
.include ip/idac.spice

* supply and reference
Vdd vdd 0 {vdd}
Iref vdd iref 100n

* bias lines parked on the supply
Xbias vdd 0 iref vdd vdd vdd bias_p bias_n vocm bias

* DAC references loaded by the DAC's own reference diodes, through probes
Vprobe_p iref_p bias_p 0
Vprobe_n bias_n iref_n 0
Xdac vdd 0 outp outn shunt pos neg iref_p iref_n idac

* DAC parked on its shunt with the outputs at the input common mode
Vpos pos 0 0
Vneg neg 0 0
Vhold_p outp 0 0.35
Vhold_n outn 0 0.35
Vhold_s shunt 0 0.35

.control
set num_threads=1
op

* sink into iref_p and source out of iref_n, against the 100 nA reference
let p_error_pct = (i(vprobe_p) / 100n - 1) * 100
let n_error_pct = (i(vprobe_n) / 100n - 1) * 100
let worst_error_pct = max(abs(p_error_pct), abs(n_error_pct))
let iref_p_v = v(iref_p)
let iref_n_v = v(iref_n)

echo "iref_p_v = $&iref_p_v"
echo "iref_n_v = $&iref_n_v"
echo "p_error_pct = $&p_error_pct"
echo "n_error_pct = $&n_error_pct"
echo "worst_error_pct = $&worst_error_pct"
.endc
.end
