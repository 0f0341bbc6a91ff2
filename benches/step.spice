camdelta step: whole channel with a step of the electrode current

.param iin=0 step_iin=100n step_time=0 cycles=60
* run length, to the end of the last cycle after the reset opens at 40 us
.csparam tstop={cycles*100u + 40u}
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/modulator.spice
.include benches/include/electrodes.spice
.include benches/include/logic.spice

* add the step to the electrode current, so that in_p takes iin before step_time and step_iin after it
* The ramp starts 1 ns after step_time, because a step at time 0 would repeat the first PWL time.
Istep re ep pwl(0 0 {step_time + 1n} 0 {step_time + 101n} {step_iin - iin})

* supply, channel and reset
Vdd vdd 0 {vdd}
.include benches/include/channel.spice
.include benches/include/reset_start.spice

.option method=gear reltol=1e-4

.control
set num_threads=1

* link the compiled logic into the run folder, because d_cosim takes a path relative to it
shell ln -sf $ROOT/build/logic/camdelta_logic camdelta_logic

save v(in_p) v(in_n) v(xmod.outp) v(xmod.outn)
tran 0.1u $&tstop 0 0.5u

* print the codes for the post script
eprint code_valid c4 c3 c2 c1 c0 overflow > codes.txt

* measure the integrator swing and the input after the reset opens
let vod = v(xmod.outp) - v(xmod.outn)
meas tran swing_max max vod from=60u to=$&tstop
meas tran swing_min min vod from=60u to=$&tstop
let swing_peak = max(abs(swing_max), abs(swing_min))
echo "swing_peak_v = $&swing_peak"
meas tran inp_low min v(in_p) from=60u to=$&tstop
meas tran inp_high max v(in_p) from=60u to=$&tstop
echo "inp_min_v = $&inp_low"
echo "inp_max_v = $&inp_high"
.endc

.end
