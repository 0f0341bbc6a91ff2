camdelta startup: supply ramp from discharged electrodes

.param iin=0
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/modulator.spice
.include benches/include/electrodes.spice
.include benches/include/logic.spice

* supply ramp and channel
Vdd vdd 0 pwl(0 0 100u {vdd})
.include benches/include/channel.spice

* reset held through the ramp
Vrst rst_n 0 pwl(0 0 150u 0 150.5u {vdd})

* start with the inputs and electrodes discharged
.ic v(in_p)=0 v(in_n)=0 v(ep)=0 v(en)=0

* The transfer runs' tolerances, with 2 us steps at most. At reltol 1e-3 the run at ss stopped with "timestep too
* small" during the supply ramp.
.option method=gear reltol=2e-4 abstol=1e-11 chgtol=1e-13

.control
set num_threads=1

* link the compiled logic into the run folder, because d_cosim takes a path relative to it
shell ln -sf $ROOT/build/logic/camdelta_logic camdelta_logic

save v(in_p) v(in_n) v(vdd)
tran 0.1u 3m 0 2u
wrdata startup.dat v(in_p) v(in_n) v(vdd)

* find the last time either input leaves the 10 mV window
let error_p = abs(v(in_p) - 0.35)
let error_n = abs(v(in_n) - 0.35)
let error = (error_p + error_n + abs(error_p - error_n)) / 2
let error_end = error[length(error) - 1]
let error_end_mv = error_end * 1e3
echo "error_end_mv = $&error_end_mv"
if error_end < 0.01
  meas tran t_settle when error=0.01 cross=last
  let settle = t_settle * 1e3
  echo "settle_ms = $&settle"
else
  echo "inputs not within 10 mV of 0.35 V at the end of the run"
end
.endc

.end
