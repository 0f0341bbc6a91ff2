camdelta transfer: whole channel with the logic through d_cosim

.param iin=55n cycles=33 maxstep=1u
* run length, to the end of the last cycle after the reset opens at 40 us
.csparam tstop={cycles*100u + 40u}
.csparam tmax={maxstep}
.include ip/integrator_ota.spice
.include ip/integrator_cint.spice
.include ip/integrator_reset.spice
.include ip/integrator.spice
.include ip/cmloop_core.spice
.include ip/cmloop.spice
.include ip/modulator.spice
.include benches/include/electrodes.spice
.include benches/include/logic.spice

* supply, channel and reset
Vdd vdd 0 {vdd}
.include benches/include/channel.spice
.include benches/include/reset_start.spice

* Looser tolerances than the block benches', which moved the integrator's output by 12 uV at most (one code is
* 50 mV). Reltol is 2e-4 because at 1e-3, and at 3e-4 on the fully drawn modulator, some runs stopped with
* "timestep too small" at the strobe edge.
.option method=gear reltol=2e-4 abstol=1e-11 chgtol=1e-13

.control
set num_threads=1

* link the compiled logic into the run folder, because d_cosim takes a path relative to it
shell ln -sf $ROOT/build/logic/camdelta_logic camdelta_logic

save v(in_p) v(in_n) v(xmod.outp) v(xmod.outn)
tran 0.1u $&tstop 0 $&tmax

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
