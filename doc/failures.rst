Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and the fix that was made.

Logic clocked twice on each clock edge
--------------------------------------

The first channel run read 2.8 codes for +55 nA, and its code_valid pulses were under 1 ns wide and came at
irregular times. The bridges into the logic had separate low and high thresholds, so every clock edge passed
through an unknown state, and the logic took 0 to X and X to 1 as two rising edges. The bridges now use one
threshold at half the supply, and the same run reads 4.42 codes (0.21 % of full scale).

Gate leakage in the DAC's PMOS mirror
-------------------------------------

A PMOS pair of eight 10 um segments at W/L 0.14 lost 1.3 % of its current at the typical corner and 2.9 % at the
fast corner, because the reference has to supply the gate tunnelling current of both gates. A larger pair for
flicker made it worse, since the leakage grows with area. The pair now runs in deep weak inversion at W/L 9 (900
um2) with 495 kOhm of rppd source degeneration, which keeps the leakage near 0.05 % per mirror and also cuts the
pair's flicker noise from 0.97 to 0.37 pA/rtHz.

Low output resistance of the DAC's N mirror
-------------------------------------------

A self-cascode N mirror left only 90 to 120 mV across its stack and gave 0.2 to 0.8 GOhm of output resistance,
so the unit current came out 0.26 to 0.86 % high. The N side now uses a stacked-diode reference whose drain sits
near the unit's own 0.35 V.

Drain sensitivity of the bias sinks at the fast corner
------------------------------------------------------

At 70 C on the fast corner the bias block's NMOS outputs had only about 4 UT across the stack, and a 4/5 um
cascode let the current rise 1.2 %/V, 0.4 % at the DAC's P reference node. Two 16/10 um cascodes bring it to
0.55 %/V.

Long devices outside the model's range
--------------------------------------

A single 70 um long NMOS and a chain of seven 10 um segments differed by 30 mV in VGS. The model is fitted up to
L = 10 um, so every long device is a chain of segments of at most 10 um.

Leakage through the zero resistor of the common-mode loop
---------------------------------------------------------

The first zero resistor was an NMOS in triode with its gate on vdd. Its gate leakage, up to 9 nA at the fast
corner, flowed into the first stage's output. The resistor is now a chain of seven NMOS triode units whose gates
come from a replica stack at low VGS, which also makes Rz track 1/gm.

Common-mode loop margin of 37 to 42 degrees
-------------------------------------------

DIBL in the second-stage device (0.8 V across it against 0.19 V on the replica diode) put the zero resistor's
gate 30 mV low, so Rz came out half its value and the zero fell to about 4 kHz. A cascode on the second stage
fixed the drain voltage, and a wider replica device (1.4 um) matched it within 2 mV at every corner.

Slow start-up of the common-mode loop
-------------------------------------

With 200 nA in the second stage, the 13 to 20 pF of output-device gates slewed at about 6 mV/us, so the inputs
overshot by 70 mV and settled only after 1.7 ms. The second stage now runs at 370 nA, and the inputs settle in
0.63 ms at the slow corner.

Comparator hysteresis
---------------------

The comparator showed +-2.7 mV of hysteresis, and 1 mV decisions came out wrong, because the SR latch's NAND
gates loaded the two StrongARM outputs differently depending on the stored state. Two inverters on each side now
give both outputs the same load.

Loop bench with no DC return for the input current
--------------------------------------------------

The first common-mode loop bench put the whole of +-100 nA into one input with nothing to return its differential
part, so the inputs split to 0.21 V and 1.08 V and the margin read 12 degrees. In operation the DAC returns the
differential part on average, so the bench now drives each electrode with half the current, which is the
common-mode current that the loop sees.

Integrator mirror ratios off by 20 to 25 %
------------------------------------------

Mirrors built from fingers of different widths gave the folding sinks 2.92 uA instead of 2.4 uA in weak
inversion, because of the narrow-width effect, and the outputs went to a rail. Every mirror in the integrator is
now built from one unit finger.

Integrator DC gain of 59 dB
---------------------------

The kit's lv NMOS reaches a gm/gds of only 25 to 35 even at L = 2 to 8 um, so the folding sinks and cascodes
limited the output resistance. Gain-boost amplifiers of 100 nA each on the NMOS cascodes bring the gain to 78 to
88 dB.

Pseudo-resistor common-mode sense
---------------------------------

A single back-to-back pseudo-resistor from each output to the sense node was several TOhm at the slow corner, so
operating points and DC sweeps landed in false states, and it saturated above about 0.1 V, so the output common
mode drifted 0.1 V at 0.6 V differential. Four wider, shorter pairs in series per side stay near-linear to +-0.3
V, and the reset ties the sense node to the outputs. An operating point with the reset open still needs the sense
node set near VDD/2 (a .nodeset), so the loop and noise benches give one. A .nodeset on the outputs as well sent
the noise bench's operating point into a wrong state (11900 pA/rtHz), so only the sense node is set.

Electrode pole near its limit at the fast corner
------------------------------------------------

The electrode pole was 19.5 us at the fast corner, close to the 20 us limit. The input pair now runs at 2.2 uA per
side, with the cascode branches cut to 0.3 uA to stay within 6 uA, and the pole is 18.0 us.

Noise bench operating point at the slow corner
----------------------------------------------

With the common-mode loop's long devices rebuilt as chains of 10 um segments, every block figure held (Iq within
1 nA, margin within 0.6 degrees, start-up 0.61 ms), but the noise bench's operating point at the slow corner no
longer converged. Gmin and source stepping failed, and the transient fallback ended in a wrong state (inputs 76 mV
apart, 4347 pA/rtHz). A tighter current tolerance, more nodesets, more stepping and a longer transient operating
point did not help. The cause is the bench's DC problem with the DAC held on: nodes held by pseudo-resistors and
nA-level diode stacks, and 10 V bench sources that carry the DAC current through 100 MOhm, leave source stepping
little room. The single long devices are kept until the bench has a robust operating point.

Transfer bench operating point at the slow corner
-------------------------------------------------

The first full run reported that the transfer bench's operating point at the slow corner converged only through
ngspice's transient fallback. The co-simulated logic delivers its first outputs only after the first time step,
so at the operating point int_rst is still low, and an integrator with its reset open and a DC input current has
no operating point. The channel benches now start from the reset state with .ic on the integrator outputs, its
sense node, the inputs and q, and the operating point converges at every corner with the same codes.

Gain-boost loops with 43 to 57 degrees of margin
------------------------------------------------

Broken between the boost amplifier and the cascode gate, with every other loop closed, the two gain-boost loops
had 44 degrees at the typical corner, 43 at the slow corner and 57 at the fast corner, crossing over at 6.7 to 10
MHz. Nothing set a dominant pole at the boost output, so the crossover landed on the fold-node pole near 8 MHz.
A 100 fF MIM capacitor from each boost output to vss now brings the crossover down to 1.0 to 1.5 MHz, and the
margin is 83 to 86 degrees at every corner, also at 1.08 V and 70 C. On the extracted OTA the crossover is 0.4
to 0.6 MHz and the margin 76 to 80 degrees. The break points are pins of the OTA, and the boost_loop bench
measures both sides.

Output common mode 22.6 mV high at the fast corner
--------------------------------------------------

The CMFB pair split 176/105 nA at the fast corner, and the output common mode sat 22.6 mV above vocm. The tail
was a 2 um device mirrored from XMNF1, which sits at only 0.1 to 0.14 V, so DIBL put the tail 10 to 37 % above
its ratio while the load mirror needed nearly the same current at every corner. The tail is now a chain of four
2 um segments, and cross-coupled loads of half the diode size cut the imbalance the loop needs to a third. The
error is -0.4 mV at the typical corner, -2.1 mV at the slow corner and 2.5 mV at the fast corner.

Shorted gate lines in the DAC's logic rows
------------------------------------------

The first drawing of the DAC's steering logic failed LVS with the ports pos and neg shorted. The gate lines of
the nmos row rise to their tracks and those of the pmos row drop to theirs, and where a pmos gate stood in the
same column as an nmos gate whose track lay further up, the two Metal1 lines overlapped. The pmos row is now
placed with every gate at least 0.7 um from an nmos gate's column, and the logic and the DAC match.

Time step failure in dac_charge without the DAC's wire loads
-------------------------------------------------------------

Once the estimated wire loads were taken out of the DAC schematic, mismatch sample 6 of dac_charge at the typical
corner and 0 C stopped with "timestep too small" at 347.5 us, the 1 ns edge that ends the last -5 pulse, and the
row had no value for that run. The same six samples with the wire loads still in the schematic all run, with a
worst error of 1.07 % FS. The 5 to 30 fF loads were the only capacitance on the switch and steering nodes beyond
the devices' own, and without them the solver fails at that edge. The drawn DAC carries 1.2 pF of extracted wiring
capacitance, and with its layout named in the main configuration the extracted netlist runs all six samples (worst
1.00 % FS), so the main configuration must simulate the drawn DAC.


Noise bench operating point with the DAC held on
------------------------------------------------

The noise bench returned the held-on DAC's 100 nA per side through 10 V bench sources and 100 MOhm, and its
operating point converged only by chance. With the chained common-mode loop it fell back to a transient operating
point at the slow corner and read 2.07 to 6964 pA/rtHz, depending on the nodesets. The analysis also repeats the
operating point, and that second one could fail after the first had converged. The working electrode now carries
the full-scale 100 nA and the second electrode -100 nA, so the DC paths across Cint carry only the DAC's error and
the 0.25 V common-mode step. Nodesets on the sense node and both inputs with abstol at 1e-13 let every crossed case
of tt, ss and ff at 0 and 70 C and 1.08 and 1.32 V converge without the transient fallback. The bench rebuilds the
circuit before the noise analysis and stops without a figure if the inputs are more than 5 mV off 0.35 V or the
outputs are off.

Noise bench operating point at ss with bcs passives
---------------------------------------------------

After the fix above, the crossed case ss, 1.08 V, 0 C with bcs passives still found no operating point: gmin
stepping, true gmin stepping and source stepping each failed, the node voltages went to NaN, and the transient
fallback stopped with "timestep too small". Nodesets on the outputs as well let it converge (1.614 pA/rtHz) but
broke the locked ss corner. Raising gmin to 10 pS, abstol to 1 pA or 10 fA, and 100 gmin and source steps did not
help there, and abstol 1 pA found a wrong state (outputs 322 mV apart). What ran out was the iterations of each
source step: with 1000 iterations a step (itl2) in place of 50, source stepping converges at that case to the state
of its neighbours (1.614 pA/rtHz again), and at the locked corners the figures are unchanged (1.521, 1.571 and 1.445
pA/rtHz). Gmin stepping failed before source stepping at every corner, and with 1000 iterations a step it took
minutes to fail, so the deck now skips it (gminsteps=0): the runs at tt, ss, ff and this case took 46, 100, 7 and 94
CPU-seconds.

Common-mode loop bench with rshunt
----------------------------------

The common-mode loop bench put 1 TOhm from every node to ground. At the slow corner that was stronger than the
integrator's pseudo-resistors, so its outputs sat at 1.05 V and its sense node at 0.06 V while the margins were
taken. Without rshunt and with only the sense node set, the operating point at the slow corner fell back to a
transient one with the inputs 3 mV off and the second stage at 140 nA instead of 370 nA. Nodesets on the sense
node, the integrator outputs and both inputs, with abstol at 1e-14, converge at every corner.

First-stage headroom of the common-mode loop
--------------------------------------------

At ff, 70 C the first-stage output n1 sat at the VGS of MN5 (82 mV, 8/2 um at 370 nA in weak inversion), below the
124 mV saturation voltage of its load MN4, and the first stage had 18 dB of gain against 29 dB at tt. MN5 is now 13
units of 0.4/10 um and its replica MNR1 one unit, and the load mirror is 1.2/2 um so that y follows n1. MN4 has 33
mV over its saturation voltage at ff and the gain is 29 to 31 dB at every corner. A first try with stacked 0.3/20
um loads gave 40 dB, but the higher first-stage output resistance no longer shunted the Rz path, so the crossover
rose to 30 kHz and the margin fell to 6 degrees at ss. Note that n1 now has further to travel after the inputs
overshoot at start-up, so the slow-corner start-up takes 1.22 ms instead of 0.61 ms.

Leakage path around the common-mode loop's break point
------------------------------------------------------

With the higher first-stage gain, the return ratio at ff read positive feedback below a few Hz (-139 degrees at 1
Hz, -180 degrees at 1 mHz), while the margin at crossover was 77 degrees. The gate-drain leakage of the second-stage
source XMP6, about 10 pS, carried the amp swing into the shared bias line ib, which sets Iq and the tails, and that
path around the break point set a floor under the voltage return ratio. XMP6 and the zero resistor's replica now
take their gate bias from their own line through a 50 nA NMOS mirror, which adds about 120 nA.

Noise bench operating point on the extracted core at the slow corner
--------------------------------------------------------------------

With the drawn OTA and DAC extracted, the noise bench's operating point at the slow corner (1.08 V, 0 C) failed
gmin and source stepping, and the transient fallback left the outputs 135 mV apart and their common mode 103 mV
low, so the deck's own check stopped it without a figure. More stepping iterations made it worse, and an
operating point taken first with the reset closed did not carry over to the open one. The CMFB sense node is held
only by pseudo-resistors of far more than 10 GOhm at 0 C. Two noiseless 10 GOhm bench resistors from the
outputs to the sense node now give it a DC path at the output mean, where the pseudo-resistors put it anyway,
and the operating point converges by source stepping at every corner with the same noise as on the schematic
(1.521, 1.571 and 1.445 pA/rtHz at tt, ss and ff). A single resistor from the sense node to vocm was tried first
and pinned the sense node, which opened the CMFB loop at DC and left the output common mode 61 mV low.

Worse of two cycles never compared in dac_charge
------------------------------------------------

The dac_charge bench meant to report the worse of the two measured cycles of each code, but its comparison was
written with ">", which ngspice's control language takes as output redirection. The line wrote a file named after
the second cycle's value and always reported the first cycle. The two cycles of a code differ by less than 0.001
% FS, so no figure moved visibly. The comparison now uses "gt", which picks the larger magnitude in either order.

dac_charge run time on the extracted core
-----------------------------------------

With the core extracted, one dac_charge run took 95 s of CPU, because each of its 6664 time points solves the
extracted DAC and integrator with the chained common-mode loop, about 15 ms a point, so the row's 80 runs alone
would have used about 130 of CI's 200 CPU minutes. A maximum step of 1 us instead of 100 ns leaves the step
control to the switching edges and cuts a run to 1231 points and 43 s, and moves the figures by at most 0.0002 %
FS (charge error) and 0.006 fC (per-pulse charge) at ss, 0 C.

Output common mode under mismatch
---------------------------------

The first run of the input offset bench (40 mismatch samples at tt, first-cut integrator) showed the integrator's
output common mode spread from -61 to +124 mV. In the worst sample the CMFB drove the load gate to 0.96 V, with the
PMOS loads nearly off, and still could not pull the outputs down. The loads carry only 0.33 uA per branch, while the
4.4 uA tail and the 2.55 uA folding sinks are mirrored 44 and 25 times from single 2/2 fingers, so a few percent
of mirror mismatch is as large as the load current. The higher CMFB gain of the fix for the fast corner's offset
(chained tail, cross-coupled loads) brought the spread to -30 to +27 mV (sigma 12.9 mV) on the extracted core.

Channel decks without the integrator
------------------------------------

Once the configurations listed the integrator's drawn leaves instead of the integrator itself, the transfer and
start-up decks stopped with "unknown subckt: integrator", because they included only the modulator and signoff
no longer supplied the level that joins the leaves. The leaves now have files of their own, ip/integrator.spice
holds only that level, and every deck that uses it includes it.

Channel runs too slow for the model bench
-----------------------------------------

The model bench needs 105 cycles of the whole channel on transistors at every corner, and at 23 CPU-seconds a
cycle the channel benches alone would have used most of CI's budget. Two thirds of the time steps sat on the
clock's edges, where each 2 ns ramp put two breakpoints, each followed by a step cut to 0.2 ns. Three other clocks
were tried and dropped:

- A clock made on the logic side (a self-enabling NAND with a half-period delay) removed the breakpoints, but the
  co-simulation then met "time reversal" errors five to seven times in 33 cycles, because XSPICE evaluates events
  between analog time points and a rejected step went back before an edge that Icarus had already taken.
- A triangle whose peaks and troughs set and reset an XSPICE latch kept every event on an analog time point with
  one breakpoint an edge, but the transfer run at ff and +55 nA stopped with "timestep too small" at a trough
  after 1.76 ms.
- The same triangle toggling two flip-flops, whose XOR clocked the logic, passed that run but stopped the model
  bench's 105-cycle run at tt at a trough after 5.66 ms ("trouble with node re"), with 1 us and with 0.5 us steps.

The clock is back to the 2 ns pulse. The channel runs now use reltol 1e-3, abstol 10 pA and chgtol 0.1 fC with
1 us steps at most, which take 1.7 times fewer Newton iterations a cycle; the integrator's output moved by 16 uV
at most against the tight tolerances (one code is 50 mV), and the codes at +55 and -30 nA are unchanged. The
channel benches check their logs for time reversals after the reset opens and stop without a figure if one
appears. The loose tolerances still stopped the model bench's 105-cycle run at tt with "timestep too small",
after 7.85 ms with 1 us steps and after 4.65 ms with 0.5 us steps, each at a falling clock edge, while the 33-cycle
transfer runs and the model bench's runs at ss and ff complete. The model bench then ran its channel once more at
the block benches' tight tolerances (reltol 1e-4, 0.5 us steps) when it stopped, which cost about 40 CPU-minutes at
tt and put the bench past its 40-minute limit; the next section records how that was settled.

Model bench's channel run stopped at the comparator's decision edge
-------------------------------------------------------------------

Every stop of the model bench's 105-cycle channel run fell on the falling clock edge of slot 15, where the logic
raises the comparator's strobe and the latch decides: 7.853 ms and 4.653 ms at tt, and 6.053 ms at ss with the
planted common-mode sink fault. From that edge the step was cut eightfold after each failed Newton solve until it
was below 1e-17 s (1e-11 of the largest step), the last report naming node re or no cause. The cause was not found.
These runs, each of the deck composed as the model bench composes it from the CI run's netlist at commit 0cad5a5,
show that the stop depends on where the steps land rather than on one tolerance:

- At tt, the deck's tolerances (reltol 1e-3, abstol 10 pA, chgtol 0.1 fC, 1 us steps) stopped at 7.853 ms, and
  so did the same with gmin raised to 10 pS. Each of abstol 1 pA (952 CPU-seconds), reltol 3e-4 (1015 s),
  method=trap (870 s), rshunt 1 TOhm and 2 ns edges on the logic's outputs completed with the same mean code,
  4.41667.
- With abstol 1 pA, the runs at ss and ff and the faulted runs at tt and ff completed; the faulted run at ss
  stopped at 6.053 ms, as did the deck's tolerances and itl4 = 100 there, while reltol 3e-4 completed it
  (1196 CPU-seconds).
- With reltol 3e-4 (abstol 10 pA, chgtol 0.1 fC, 1 us steps), the runs at ss and ff and the faulted runs at tt and
  ff completed as well (1032 to 1140 CPU-seconds), with the mean codes 4.41667 unfaulted at every corner and 0.854,
  0.688 and 1.021 faulted at tt, ss and ff. The KLU solver in place of Sparse saved 4 % on a 20-cycle run, and was
  not taken.

The model bench now runs its channel at reltol 3e-4, abstol 10 pA and chgtol 0.1 fC with 1 us steps, about 7 %
slower than the deck's own tolerances; a stop there is run again with abstol 1 pA and reltol 1e-3, and only a
stop in that as well falls back to the tight tolerances. The bench's limit is 90 minutes, room for all three. In
the CI run at commit dc6024c the first settings completed at every corner, and every row of the channel was met.

Each channel cycle costs about 10 CPU-seconds, 88 % of it in evaluating the devices (a 20-cycle profile: 2.8 Newton
iterations a time point, 750 time points a sample, three quarters of them within 0.2 us after a clock edge); the
extracted OTA, DAC and reset switch hold 361 transistors, one for each drawn finger, where their schematics hold
104. Rerunning the model bench at three corners for the circuit fault aimed at model_agreement would add about 55
CPU-minutes to CI's 146, so that fault runs at release only.

Noise bench refused any DC error over 1.5 nA, and with it the model-row fault
----------------------------------------------------------------------------

The circuit fault aimed at model_agreement instances the common-mode loop's sink on inn from the half-size bias
chain. On its own channel run it moves the mean code at +55 nA from 4.417 to 0.854 at tt (0.688 at ss, 1.021 at
ff), far past the 1 % FS limit. In the release run at commit 3d72feb (``signoff run signoff/camdelta.toml
--release``) the faulted model bench never reached that run: its noise block run, which holds each input through a
100 MOhm DC path, found the integrator saturated (outputs 1.18, 0.78 and 1.29 V apart at tt, ss and ff) and
refused the operating point, so the bench exited without a figure, and signoff counts a row with no value as no
catch.

Cause: through 100 MOhm a differential DC error of 1.5 nA already puts the outputs 300 mV apart, the deck's limit,
and a few nA saturate the integrator, while in operation the loop balances any DC error and the integrator stays in
its range. The noise bench could only measure circuits whose DC error, DAC error and mismatch included, stays
under 1.5 nA, and a mismatch sample or a later change could stop it as well.

Fix: the noise deck first finds the operating point with 1 MOhm DC paths, takes the differential DC error from
the currents in them, and sets a noiseless current source between the inputs to cancel it, then finds the checked
operating point and runs .noise with the 100 MOhm paths as before. At tt, ss and ff the error is 0.26, 0.11 and
-0.02 nA, the outputs are now 0.14, 0.08 and -0.03 mV apart (52.9 mV before at tt), and the noise is unchanged to
four figures (1.521, 1.571 and 1.445 pA/rtHz); at the eight crossed corners (``make crossed``, noise alone) all
operating points converge and the figures are those of the README's table (1.405 to 1.614 pA/rtHz). With the
fault planted the error is -21.9, -23.0 and -21.1 nA at tt, ss and ff, the trimmed outputs are within 7.3 mV, and
the noise reads 3.32, 3.56 and 3.02 pA/rtHz; the faulted model bench at tt (``signoff sim`` in a patched copy)
then ran to its end and printed agreement_pct = 44.53 (transistors 0.854, model 4.417), against a 1 % FS limit.

Two faults' layout builds removed each other's file
---------------------------------------------------

With the model-row fault back in CI, signoff built two faulted copies at once, each with ``make layout``, and one
build stopped in the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'": the
library writes that preprocessed module to the temporary folder, loads it and deletes it, so the other copy's
build had deleted it first (CI run at commit dc6024c). ``make layout`` now gives the drawing script a temporary
folder inside the copy's own build folder.

Supply current read 8 % high at loose tolerances
------------------------------------------------

With the channel runs' looser tolerances the power bench read 10.65 uW for the idle analog part at tt, against
9.89 uW at reltol 1e-4 and 0.5 us steps, although the codes and the integrator's output did not move. The supply
current is a train of short spikes (buffers, DAC drivers and the comparator at every edge), and its average
depends on how finely they are resolved. The power bench keeps the tight tolerances, which cost it less than a
minute.

Listing the longest benches first did not start them first
-----------------------------------------------------------

To shorten CI's wall time, commit 4735fcf moved the model and start-up benches to the head of the channel
configuration's bench list. In the CI run at that commit signoff still started the transfer runs first and the
model bench about 6 minutes later, with every other bench, so the list's order does not set the start order. The
order was kept, since it changes nothing; the run took 27.0 minutes on 8 cores (37.5 at commit d1d1cc0, whose
order was the old one, and 33.6 at commit 85bbf9d, with the new one), and the spread was not traced to a cause.

Integrator loop bench operating point at the slow corner
--------------------------------------------------------

At the slow corner gmin and source stepping both failed on integrator_loop, and the transient fallback ended in an
unsettled state with 4.4 nA still flowing into each Cint, where the bench printed an output common-mode error of
7.2 mV. With
1000 iterations a source step (itl2) and no gmin stepping, as in the noise bench, the operating point converges at
every corner. Each later analysis then repeated the operating point from the last solution, and at the slow corner
that ended with the sense node at 0.06 V and both outputs near the supply, which took the loop gain at 1 Hz from
33 dB to -40 dB. The deck now rebuilds the circuit before each analysis, so every analysis starts from the checked
state. The margin and the electrode pole are unchanged (94.1 degrees and 14.96 us at ss), and the output common-mode
error at ss is now 5.9 mV. This is the circuit's own DC state: a 4 s transient from reset at ss reached 5.4 mV
after about 1 s.

Integrator DC bench operating point at the slow corner
------------------------------------------------------

With reltol at 1e-5, integrator_dc found no operating point at the slow corner even with the reset closed, and the
transient fallback left the inputs 7 mV above 0.35 V. They settle through the electrodes' 10 MOhm in about 10 ms,
so they were still moving during the gain and swing ramps. At reltol 1e-4 with vntol at 10 nV the operating point
converges by gmin stepping at every corner. The slow corner's swing rose from 0.307 and 0.315 V to 0.322 and 0.321
V per side, and the gain moved by 0.1 dB at every corner.

Crossed-corner target without its block benches
-----------------------------------------------

``make crossed`` kept only the benches named in the main configuration, so once integrator_dc, comparator and
idac_unit had moved to the recorded targets' own list, it skipped them without a message and reported the other
benches alone. The target now runs every bench it is given and stops on a name that neither list holds. At the
eight crossed corners integrator_dc and comparator then ran with every operating point converged without the
transient fallback, as did integrator_loop, ota_cmfb_loop and boost_loop.

CI's CPU time with the model-row fault
--------------------------------------

With the circuit fault aimed at model_agreement in CI, the model bench runs three more times, once at each
corner, and each run holds a 105-cycle channel transient of about 17 CPU-minutes. CI then needs about 55 to 65
CPU-minutes more than its 108 to 134, against a budget of 150. A channel run spends 88 to 90 % of its time in
evaluating the devices (``rusage all`` on an 8-cycle transfer run at tt: 82 of 95 s), at 2.9 Newton iterations a
time point and about 680 time points a sample, so only fewer time points or iterations help. These attempts were
measured:

- Clock edges of 100 ns instead of 2 ns. About half of the time points sat within 10 ns after a clock edge,
  because ngspice restarts from a tenth of the edge time after each breakpoint and then doubles its step back to
  1 us, about 19 points an edge even where nothing switches. With 100 ns edges an 8-cycle run at tt took 4568
  instead of 5472 time points, 14779 instead of 16412 iterations and 86 instead of 95 CPU-seconds; with 500 ns
  edges 3883 points, 13410 iterations and 85 s. The 100 ns edge is kept, placed so that the logic's threshold
  crossing stays where it was. The codes at +55 and -30 nA at tt, ss and ff are those of the 2 ns clock. The
  run at ff and +55 nA is a marginal case: the second layout pass of the OTA alone moves two of its 32 codes by
  one sample (same window mean), with either clock.
- The dac_charge bench measures one cycle of each code after one to settle (410 instead of 610 us), since the
  two measured cycles of a code differed by less than 0.001 % FS. A run at ss and 0 C took 485 instead of 696
  time points but only 15.8 instead of 17.3 CPU-seconds, because its operating point takes 8.7 s: the direct
  solution fails and dynamic gmin stepping completes it. Source stepping (7.1 s) and 1000 direct iterations
  (9.3 s) saved little, and a nodeset on the sense node and the outputs none. Over four samples at ss and 0 C the
  largest error is unchanged (0.45291 % FS) and the code -5 errors moved by 0.0002 % FS.
- An XSPICE square-wave oscillator as the clock, whose edges are temporary breakpoints without the tenth-of-an-edge
  cut. A 33-cycle run at tt and +55 nA took 12113 instead of 22476 time points, 48261 instead of 67298 iterations
  and 269 instead of 394 CPU-seconds (both under load), with no time reversal and the same codes. At ff the run at
  -30 nA stopped with "timestep too small" at a strobe edge and the run at +55 nA changed its codes, with 20 ns and
  with 100 ns ramps, so it was not taken. The strobe-edge stop is mended below, and this clock was not retried.
- Trapezoidal integration in place of gear for the channel runs. A 33-cycle run at tt and +55 nA with the 100 ns
  clock took 54064 instead of 59891 iterations and 318 instead of 350 CPU-seconds, with the same codes, and it
  completed the run at ff and -30 nA that gear stopped. It was not taken, because gear is what keeps the kit's
  models from stopping elsewhere, and 10 % does not bring the fault into CI.

Together the kept measures take about a tenth off each channel run. The model bench alone took 25.3 CPU-minutes
at tt (``signoff sim`` on the drawn core of the second layout pass), so the fault's three reruns would still add
about 70 CPU-minutes, and it stays at release.

Channel runs stopped at the strobe edge after the second layout pass
--------------------------------------------------------------------

After the OTA, the DAC and Cint were redrawn, single channel runs stopped with "timestep too small" at the falling
clock edge that raises the comparator's strobe: at ff and +55 nA on the new DAC and Cint, at ff and -30 nA on the
new OTA with 100 ns clock edges, and at other points for Cint units spaced 1, 2 or 3 um apart. Each stop came some
20 ns after the edge, the step was cut to 1e-18 s, and the report named node re or no cause. The same runs
complete with the 2 ns clock, at abstol 1 pA in some cases, or with reltol 3e-4, so the stop depends on where the
steps land. Cause: the comparator's tail, latch drain, NAND and buffer nodes had no wiring capacitance in the
schematic, only the devices' own, so the latch was far stiffer than a drawn one. Fix: 1 fF of wiring estimate on
each of these nodes. The run at ff and -30 nA then completed with gear at the channel runs' tolerances and the
same 32 codes as with the 2 ns clock, but with every change of this pass in, the runs at tt and ss and -30 nA
still stopped at the same edge (1.153 and 1.453 ms), and the start-up run at ss stopped during the supply ramp
(42.9 us, node re). Trapezoidal integration stopped the run at ss and +55 nA. The transfer and start-up decks
now run at reltol 3e-4, the setting that the model bench's channel run has completed at every corner since it
was taken: all six transfer runs and the start-up run complete, with the same window means (0.2083 % FS) and a
settling time of 1.219 ms. This costs about a fifth more time in those runs. The comparator's wiring estimates
are kept, and with them the comparator-offset target runs 39 of its 40 samples at each of ss and ff.

No low-pass filter on the DAC's reference gates
-----------------------------------------------

A pseudo-resistor and capacitor between each reference diode and its unit's gate was to cut the bias chain's
flicker before it reaches the DAC. The units draw 16 to 197 pA (N) and 10 to 63 pA (P) of gate current from ss,
0 C to ff, 70 C, and 100 uV on a unit's gate moves its current by 0.10 to 0.26 %. The gate current flows through
the filter's resistor, so a 0.1 % error allows about 0.25 MOhm, and a 0.1 Hz corner would then need over 6 uF.
Putting the resistor inside the reference diode's loop needs a similar capacitance for stability, and a buffer
that supplies the leakage adds millivolts of offset. The filter was not built, and the noise must be cut in the
bias block itself.

Layout passes of the OTA and the DAC
------------------------------------

Three slips met while the OTA, the DAC and Cint were redrawn were caught by LVS:

- The CMFB pair's Metal2 tracks crossed the bus at heights where other rows ran to their own bus lines, and
  shorted cmfb_out to boostn_out. The pair now sits in a level that spans the spine.
- A sign error sent the MIM capacitors' leads away from the spine, across the vss plane under the sense
  capacitors, and shorted five nets to vss. The leads now leave toward the spine.
- The planted DAC fault is a patch on the drawing script's lines, so the redraw stopped it from applying. It was
  made again for the moved strap and is still caught by LVS.


Noise of the bias block's mirrors
---------------------------------

With the DAC's reference gates unfilterable, the bias block's mirrors were degenerated: 495 kOhm of rppd under
each NMOS stack that shares nb_x, so their ratios hold, and 990 kOhm under the PMOS pair. On the old devices this
left the cascode XMNC2 only 47 mV at ss, 1.08 V and 0 C, because the resistors' drops stack up in the branch of
the N sink and the P diode. Twice-wide NMOS stacks and a twice-wide PMOS pair lower VGS by about 25 mV and VSG by
about 20 mV, which brings XMNC2 back to 88 mV. The bias block's noise falls from 1.092 to 0.498 pA/rtHz at tt, and
the total to 1.170, 1.188 and 1.149 pA/rtHz at tt, ss and ff. At ff and 70 C the gate leakage on nb_x (about 0.76
nA) now comes out of the reference, and the DAC's P unit runs 0.3 % lower than before (99.62 nA); the transfer and
DAC charge rows still hold.

Drawing the input common-mode loop
----------------------------------

LVS found the loop's output chains closed on themselves. The two rows of each cross quad were built by separate
calls to ``arrange``, so each row took the first half of every chain. Both rows are now arranged in one call. The
kit's DRC then flagged Metal1 under its minimum area on 17 unconnected inner strips of the 0.3 and 0.5 um chains,
which ``inner_strip`` grows to the minimum, and the middle of the PMOS output array more than 20 um from a well
tie (LU.a), which ties between the units of that array remove.

On the extracted cell the loop's margin at ss fell from 65.3 to 60.4 degrees. The cause is n1's wiring, 79.5 fF
against the 5 fF estimate, which puts a pole with the 17 MOhm zero resistor. With n1's extracted wiring taken out
of the deck the margin is 65.1 degrees, and with mid's taken out 60.8. The row (at least 55) holds, so the
drawing was kept. XMN5's long gate strap and n1's tracks across three rows are what to shorten next.

Drawing the bias block
----------------------

The first extraction left the gates of the four vocm diodes open. The stub from a unit's well node to its gate
pad started at the second strip, which on a single finger lies beyond the end of the pad. The pad is now widened
out to that strip, and only there, so the other cells' drawings did not change. LVS also refused the schematic
while its wire-load capacitors were still in it.

Drawing the comparator
----------------------

In the first drawing xp carried about 1 fF more wiring than xm, because its gate tracks lay beside the clock's
rail guards and its columns ran through the set-reset latch's rows. The extracted cell read an offset of -1.25 mV
at tt against 0 mV on the schematic. Each latch node's gate track now lies between two rail tracks, in the
opposite order in the two gate channels, and the first buffer inverters stand at the ends of the latch rows, which
left +0.75 mV. A tail track beside an only, and clock and reset lines that reached one side more than the other,
left 0.5 mV more. A vss track now separates an and ap from the tail, the clocked tail is split into two halves on
the axis, and the reset has a column on each side of the clock. The offset is now 0.25 mV, one step of the bench's
ramp. LVS and DRC also caught a short between the logic rows' link columns and the xmb and rstb columns, Via2
spacing at the d1 and d2 columns, and a Metal2 notch at a supply riser, each fixed in the drawing.

The comparator's inner nodes had 1 fF wiring estimates because the bare schematic made channel runs stop at the
strobe edge. On the drawn cell the smallest inner node carries 1.45 fF (rn2), and the transfer and start-up runs
at tt complete on it.

Comparator offset target with an ideal strobe
---------------------------------------------

The comparator bench drove its strobe from an ideal 1 ns ramp, and one or two of its 40 mismatch samples at each
corner stopped with "timestep too small" on ib at a strobe edge. Driven through the kit's sg13g2_buf_1, as in the
channel, every sample at ss completes (``make comparator-offset`` at commit 31398c2). The edge's shape does not
move the offset: four samples at ss with the same mismatch draws read the same offsets with either strobe. With
the ideal ramp one of those four never flipped q on the falling ramp. At ff one sample still stops on ib (sample
10 on the schematic, sample 6 on the drawn comparator), and that stop is open.

CI's CPU time on the fully drawn modulator
------------------------------------------

With the bias block, the input common-mode loop and the comparator drawn, CI on a clean clone took 55.1 minutes
and 240.1 CPU-minutes (``bash .ci/run`` at commit 5cb2f64, both configurations SIGNOFF PASS), against 127 before.
Magic's extraction writes every finger of a device as a transistor of its own, and keeps the dummies, so the
channel simulated 813 transistors where the schematics hold 315 (bias block 215 for 53, OTA 247 for 53, the loop
core 184 for 104, DAC 102 for 52, comparator 58 for 46). A channel run spends most of its time evaluating the
devices. ``make netlists`` now merges each device's parallel fingers (same model, gate, bulk and length, drain
and source on the same two nets) into one transistor with the widths added and ng counting the fingers, with
each junction's area and perimeter kept on its net, and drops dummies whose four terminals sit on one net. Every
wiring capacitance stays. The kit's mismatch scales with the whole device's area, so one draw for the merged
device has the spread of the fingers' draws together. signoff/camdelta.toml simulates these netlists, and the core
configuration keeps Magic's own, so the core's rows still run on the netlist as extracted. A dac_charge run at ss
and 0 C fell from 29 to 15 CPU-seconds, and a 33-cycle transfer run at tt takes 226 CPU-seconds at the reltol
below (about 390 in the CI run at commit ad63b7f, with three blocks still schematics).

On the merged netlists the transfer run at tt and +55 nA stopped with "timestep too small" on node re at the
strobe edge at 1.553 ms, at reltol 3e-4 and at abstol 1 pA. At reltol 2e-4 (226 CPU-seconds) and with a charge
tolerance of 1e-16 it completed, with the same window mean (0.2083 % FS). The transfer and start-up decks and the
model bench's first channel setting now use reltol 2e-4, and all six transfer runs and the three start-up runs
complete with it.

TopVia2 cuts outside TopMetal2 in Cint
--------------------------------------

Each Cint unit rises to its TopMetal2 bus through a 12 by 4 um field of TopVia2 cuts, but each bus stopped 2 um
past the centre of its last unit, so at that end of each of the four buses two columns of cuts (16 cuts in all)
lay wholly outside TopMetal2, on TopMetal1 only. The kit's DRC deck, which signoff runs, reported nothing: its
TV2.d rule measures the TopMetal2 enclosure of a cut and does not test that the cut lies inside TopMetal2. The
cut field now draws TopMetal1 and TopMetal2 over its whole box, which adds 16 um2 of TopMetal2 at each bus end and
lowers the extracted inp-outn and inn-outp wiring capacitance by 0.44 fF each (``signoff extract`` on the cell).
