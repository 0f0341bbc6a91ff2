Design review
=============

The plan was reviewed before any circuit existed, by readers who worked from the specification and the plan
alone, with hand analysis and a behavioural model of the ideal loop. A second reading of the plan added three cases
(R1 to R3), and a start-up run on the extracted modulator after sign-off added 11a. Each row gives the failing
case, its severity, the fix and the test or run that covers it. A row whose test comes with a later part says so.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - From reset the predictor rings for about 8 samples and the 24-sample mean moves in steps of 1.04 nA, so
       the ideal loop alone could use most of the 2 nA transfer budget at +55 nA with a slow electrode pole, DAC
       gain error and comparator offset.
     - serious
     - The output code is the accumulator s. Pulses are left-aligned from slot 1, and the input pair runs 2 uA
       per side so the electrode pole stays at or below 20 us. The algorithm's share is tracked by a sweep.
     - ``tests/test_ideal_loop.py`` sweeps the pole (10 to 30 us), DAC gain (-0.5 to +0.5 %) and comparator
       offset (-5 to +5 mV) at +55 and -30 nA against a 1.3 nA budget. ``make ideal-loop`` prints the worst
       case, 1.25 nA at every pole, with no case over budget. The transfer rows hold the circuit.
   * - 2
     - Any single differing decision moves a 24-sample mean by 1.04 nA, so a model compared over that window
       fails agreement for small differences in pole, gain or timing.
     - serious
     - Agreement is taken over 96 samples after 8 with noise off, and the model carries the electrode pole,
       strobe time, free first cycle, comparator offset, OTA gain and clipping, DAC gain and per-pulse charge.
     - model_agreement: the model bench runs the channel on transistors at +55 nA for 105 cycles at each corner
       and compares the mean of 96 codes after 8 with the model's: 0 % FS at tt and 0.26 % FS at ss and ff in
       the CI runs at commits dc6024c, d1d1cc0, 4735fcf and 85bbf9d, and 0 % FS at every corner in the CI run at
       commit e62e413. A planted differential input current in the common-mode loop, which the model does not
       carry, is aimed at it and runs at release only, for its CPU cost; in the release run at commit 1c46864 it
       is caught at every corner (44.53, 46.35 and 42.19 % FS at tt, ss and ff), and at commit af670d5 the
       faulted model bench at tt still reads 44.53 % FS.
   * - 3
     - Mismatch of the input common-mode loop's output devices is a differential input current; small sinks at
       200 nA give a 3-sigma offset of about 4.5 % of full scale, and no row samples it.
     - serious
     - Iq of about 70 nA and output devices of at least 1000 um2 each.
     - ``make input-offset``: 40 fixed-seed samples at tt give a sigma of 0.262 nA and a worst case of 0.604 nA
       on the fully drawn modulator, with the loop's output devices in two-dimensional common centroid (commit
       0648107; 0.229 and 0.564 nA before the loop was drawn).
   * - 4
     - With the kit's flicker data the DAC held on and the common-mode outputs alone exceeded 3 pA/rtHz.
     - serious
     - Iq of about 70 nA, DAC devices of at least 1500 um2 (NMOS) and 900 um2 (PMOS), noise budget recomputed.
     - input_noise, with the largest device contributions printed by the noise bench.
   * - 5
     - The DAC mismatch budget left out the bias chain and took 2.3 sigma, about the median worst of 40 samples.
     - serious
     - Full-scale sigma of at most 0.3 % including the bias chain, budgeted at 3 sigma, reference mirrors sized
       like the units.
     - dac_charge_error over 40 samples at the slow corner, 0 and 70 C.
   * - 6
     - A fixed extra charge on every non-zero pulse is a nonlinearity that the +55 nA agreement cannot see; 19 fC
       brings the SNDR below 66 dB.
     - serious
     - At most 8 fC per pulse for each sign. The dac_charge bench gives the gain and the per-pulse charge for
       each sign, and the model uses all three.
     - dac_charge figures (qpulse_pos_fc, qpulse_neg_fc); the model bench takes both signs' charges into the
       model, and sndr holds the result. ``make model-sweep`` shows the SNDR falling below 66 dB at 16 fC.
   * - 7
     - A dac_charge bench with no input common-mode loop and no electrodes clips the integrator in its second
       cycle.
     - serious
     - The bench carries the electrodes, the common-mode loop, bias, integrator and DAC, with the balancing
       current on the electrode.
     - dac_charge bench.
   * - 8
     - A configuration of kind models runs no DRC, LVS or extraction, so the drawn core could not be held to it.
     - serious
     - A second locked configuration of kind analog comes with the layout.
     - signoff/camdelta_core.toml, kind analog: DRC, LVS, extraction and the core's two locked rows on the
       extracted cells, in every CI run.
   * - 9
     - The electrode pole was sized with the wrong rule; at 32 us a quarter of a full pulse is still on the
       electrode at the strobe.
     - moderate
     - Pole at or below 20 us at every corner, left-aligned pulses, pole carried in the model.
     - integrator_loop prints tau_us; the model bench takes tau from its own integrator_loop run, and sndr and
       model_agreement hold the model with it.
   * - 10
     - From reset at +55 nA the integrator peaks at about 0.6 V differential, beyond a +-0.25 V swing.
     - moderate
     - Cint of about 25 pF per side and +-0.3 V of linear swing per side at 1.08 V.
     - The transfer bench prints swing_peak_v; the model bench reports the integrator's swing per side from its
       integrator_dc run.
   * - 11
     - A start-up bench that starts the inputs at 0.35 V passes without exercising the slewing.
     - moderate
     - The bench starts from .ic with inputs and electrodes at 0 V and the reference electrode at 0.35 V.
     - startup_time.
   * - 11a
     - Row 11's 0 V start is the fast direction. Electrode current before power-up charges the inputs above
       0.35 V; cmloop's fixed sinks drain slowly, so +55 nA misses 2 ms at ss.
     - moderate
     - Circuit kept; condition stated.
     - README and datasheet start-up rows.
   * - 12
     - The first plan needed about 50 minutes of CI on 8 cores.
     - moderate
     - Both codes in one dac_charge run, short cycles, faults aimed at short rows.
     - Measured CI time in the README. The channel runs use looser tolerances where the figures do not move, and
       the faults in CI run short benches; the circuit fault aimed at a model row runs at release only, for its
       cost. The CI runs at commits 4735fcf and 85bbf9d took 27.0 and 33.6 minutes on 8 cores and 107.9 and
       134.3 CPU-minutes, and the one at commit e62e413 35.3 minutes and 145.5 CPU-minutes. With every block
       drawn, the channel simulates the extracted cells with their parallel fingers merged: the CI run at commit
       868cba1 took 35.6 minutes and 137.1 CPU-minutes (240.1 on the unmerged netlists at commit 5cb2f64).
   * - 13
     - A full-scale step from reset is still 14 nA off after 8 samples, and inputs beyond +-175 nA take about 100
       samples to recover. No requirement covers them.
     - minor
     - The datasheet states step settling and overload recovery.
     - ``make step``: on transistors at tt a full-scale step from reset settles in 36 samples and 20 samples at
       +250 nA take 95 samples to recover; the datasheet gives the table.
   * - R1
     - The input common-mode loop's margin was taken at idle only, although an in-range input moves the output
       devices' current from 20 nA to 120 nA, which moves the second pole and can push the zero into the right
       half-plane.
     - serious
     - The loop is designed and checked at -100, 0 and +100 nA.
     - input_cm_loop runs all three currents at every corner, with half the input current on each electrode
       (the common-mode part that the loop carries once the DAC has returned the rest), and input_cm_phase_margin
       takes the lowest. The lowest is 69.8 deg, at +100 nA on the fast corner.
   * - R2
     - With a 10 Hz sine the third harmonic of the DAC's per-pulse charge falls at 30 Hz, outside the band, so
       the SNDR row would not see it.
     - serious
     - The model's sine is coherent and between 2 and 4 Hz, so the third and fifth harmonics fall in band.
     - sndr: the model bench's sine is 17 periods in 65536 samples (2.594 Hz), so the third and fifth harmonics
       fall at 7.8 and 13.0 Hz.
   * - R3
     - Overflow was set whenever s left -8..+7, but s always straddles the input, so a steady +90 nA flagged
       about every other sample.
     - serious
     - Overflow is set only while s is outside -10..+10. The ideal loop with the electrode pole at 15 to 20 us
       settles at +-100 nA into a cycle that reaches +-10, so a -9..+9 window would still flag in-range inputs.
       Inputs from about 110 nA on are flagged, and step transients from reset can set it too.
     - ``tests/test_logic.py`` replays the ideal loop's decisions into the logic in Icarus at +90, +100, -100 and
       +130 nA and checks the codes, pulse widths and overflow.

Review of the first cut
-----------------------

The first cut, with every block as transistors and estimated wire loads, was read as a design review reads it and
probed with short runs: double injection inside loops that the benches do not break, operating points at the
corners, the transfer bench's waveforms at tt and the ideal loop at inputs other than the two specified ones.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The integrator's gain-boost amplifiers are feedback loops that no bench showed. Broken between the boost
       amplifier's output and the cascode gate, they had 44 degrees at tt, 43 at ss and 57 at ff, crossing over
       at 9 to 10 MHz on the fold-node pole.
     - serious
     - A 100 fF MIM capacitor on each boost output sets a dominant pole. Both break points are pins of the OTA,
       joined in the integrator.
     - boost_loop bench and the boost_phase_margin row (at least 60 deg) in both configurations: 75.6 to 79.8
       deg on the extracted OTA at tt, ss and ff.
   * - C2
     - The input common-mode loop kept single devices up to L = 140 um, beyond the model's fitted 10 um, among
       them the output devices whose flicker and mismatch reach the inputs. A chained version had been reverted
       because the noise bench's operating point failed at ss.
     - serious
     - The long devices are chains of segments of at most 10 um (14 x 7.2/10 sinks, 8 x 16/8 sources, chained
       bias). The noise bench balances the held-on DAC with currents on both electrodes, so no large bench source
       sits in its DC path, and it stops without a figure when its operating point is off.
     - input_noise and input_cm_phase_margin at tt, ss and ff, and ``make crossed`` at eight crossed
       corners.
   * - C3
     - The common-mode loop's first-stage load had 82 mV across it at ff, 70 C, against about 124 mV of
       saturation voltage, so the first stage lost about 15 dB.
     - moderate
     - XMN5 is 13 units of 0.4/10 and its replica one unit, at the same current per unit, and XMN3 and XMN4
       are 1.2/2, so n1 sits higher. The second stage takes its gate bias from a line of its own, because
       gate-drain leakage from XMP6 into the shared line made the loop read positive feedback below a few Hz at
       70 C.
     - input_cm_loop printed the first stage's gain (stage1_gain_db) and XMN4's headroom (mn4_headroom_mv) at
       every corner on the schematic. The extracted core's devices are renumbered, so it now prints n1's level
       (n1_mv) instead.
   * - C4
     - The integrator's output common mode was 22.6 mV off at ff, because DIBL put the CMFB tail 10 to 37 %
       above its ratio.
     - moderate
     - The tail is a chain of four 2 um segments, and cross-coupled loads cut the imbalance that the loop needs
       to a third.
     - integrator_dc prints cm_error_mv (-0.4, -2.1 and 2.5 mV at tt, ss and ff when it was a CI bench); the
       model bench now runs it at every corner and reports integrator_cm_error_mv.
   * - C5
     - The loop benches wrote their own electrode models, and input_cm_loop put rshunt = 1e12 on every node.
     - moderate
     - Every loop bench includes the shared electrode fragment, which carries a second-electrode current that a
       bench can set. input_cm_loop holds the integrator's sense node with a .nodeset.
     - input_cm_phase_margin at tt, ss and ff, lowest of -100, 0 and +100 nA. The old ss margins had been
       taken with the integrator in a wrong state (rshunt held its outputs at 1.05 V).
   * - C6
     - The channel benches drove the modulator's logic pins from XSPICE bridges with zero impedance and 1 ns
       edges, and q drove nothing.
     - moderate
     - The bridges feed the kit's sg13g2_buf_1, which drives each pin through an estimated 10 fF of routing, and
       q drives a sg13g2_buf_1 input in front of the logic's bridge.
     - The channel benches (transfer, startup, power): the codes at +55 and -30 nA are unchanged at tt.
   * - C7
     - Above about 60 nA the predictor overshoots to its limit after reset and rings for 30 to 40 samples, and
       the integrator leaves its linear range on the way.
     - moderate
     - No change to the loop. Acquisition against input is stated in the README, and recovery from the
       overload is shown on transistors.
     - ``make acquisition``: the ideal loop's table, and +-100 nA from reset at ss for 80 cycles on transistors
       (its recorded run was on the schematics with estimated wire loads, before the core was drawn). The
       transistor codes equal the ideal loop's for 39 samples, the integrator peaks at 1.02 V differential and
       the last 24 codes read exactly +-8.
   * - C8
     - ``make`` needed the pinned Python packages installed by hand first.
     - minor
     - ``make`` and ``make check`` install them, once per change of requirements.txt.
     - ``.ci/run`` on a clean clone, which no longer installs them itself.

Review of the signed-off channel
--------------------------------

The signed-off channel, with the integrator and the DAC drawn and extracted, was read as a design review reads it:
the netlists, a CI run's figures and logs, four DC inputs at tt that no bench uses, the model at the reference
design's measured point, and the drawn cells with their extracted wiring capacitance.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The bias block is half of the input noise power: 1.092 of 1.521 pA/rtHz at tt, from the flicker of its
       mirror chain, which reaches the DAC units through their gates unfiltered.
     - serious
     - A low-pass filter on the DAC units' gates cannot be built: the units draw 16 to 197 pA (N) and 10 to 63
       pA (P) of gate current from ss, 0 C to ff, 70 C, and 100 uV on a gate moves a unit by 0.1 to 0.26 %, so
       a filter resistor may be at most about 0.25 MOhm. The bias block's own mirrors are degenerated instead:
       495 kOhm under each NMOS stack on nb_x, whose stacks are twice as wide, and 990 kOhm under the wider PMOS
       pair. The bias block's share falls to 0.498 pA/rtHz at tt.
     - input_noise_low, the project's own row (at most 1.2 pA/rtHz at every corner), beside the locked
       input_noise: 1.170, 1.188 and 1.149 pA/rtHz at tt, ss and ff in the CI run at commit e62e413.
   * - D2
     - CI's CPU time limits every new row. The circuit fault aimed at model_agreement reruns the model bench at
       every corner, about 25 CPU-minutes each, which takes CI far past 150 CPU-minutes.
     - serious
     - Three attempts are recorded in the design failures (clock edges, the dac_charge run, the integration
       method), each worth about a tenth of a channel run, against the half that the fault needs. The 100 ns
       clock edges and the shorter dac_charge run are kept, and the fault stays at release.
     - The README states CI's measured wall and CPU time; the faulted model bench at tt still reads 44.53 % FS
       (``signoff sim`` in a patched copy at commit af670d5).
   * - D3
     - The comparator offset target stops in 2 of its 40 samples at ss with "timestep too small".
     - moderate
     - The bench's strobe now comes through the kit's sg13g2_buf_1, as the channel's does, instead of an ideal
       1 ns ramp. Every sample at ss completes. At ff one sample of 40 still stops on the bias input ib, which is
       open.
     - ``make comparator-offset`` at commit 31398c2 (schematic comparator): 40 of 40 at ss (sigma 1.03 mV, worst
       -2.5 mV), 39 of 40 at ff (sample 10 stops). ``signoff sim`` of the comparator bench with 40 samples at
       commit 594875f (drawn and extracted comparator): 40 of 40 at ss (sigma 1.06 mV, worst -2.0 mV), 39 of 40 at
       ff (sigma 1.73 mV, worst 4.0 mV, sample 6 stops).
   * - D4
     - The datasheet printed a placeholder for the integrator's swing, and its characteristics table opened with
       comparisons between earlier runs.
     - minor
     - The swing is filled from its run, and each table names one source run.
     - doc/datasheet.md.
   * - D5
     - The rppd comments said 190 squares where the resistor has about 1920.
     - minor
     - Corrected in ip/idac.spice and ip/bias.spice.
     - The netlists.
   * - D6
     - integrator_loop's operating point at ss came from ngspice's transient fallback, and the bench printed 7.2
       mV of output common-mode error from an unsettled sense node.
     - moderate
     - Source stepping with 1000 iterations a step and no gmin stepping, and the circuit rebuilt before each
       analysis. The 5.9 mV that then remained at ss was the circuit's own: about 38 fA of leakage off the sense
       node through pseudo-resistors of 0.5 TOhm a side. The pseudo-resistors are now three times wider.
     - integrator_cm_error, the project's own row (within 2.5 mV at every corner), and integrator_phase_margin,
       with no operating-point fallback at any corner.
   * - L1
     - The four drawn leaves took 125,738 um2, more than the reference design's whole channel.
     - serious
     - The OTA is folded around a central spine with its capacitors over the rows, the DAC's P pair stands in
       two rows with its resistors beside it, and Cint is 2 x 4. The four leaves take 72,643 um2.
     - The core configuration's CELL.area_um2 figures, in the README.
   * - L2
     - The CMFB sense node vcms coupled 18.9 fF to outn and 2.9 fF to outp, which shifts the sensed common mode
       by about 4 mV at 0.3 V of swing.
     - serious
     - vcms runs between vss tracks in every channel and over a vss plane, with the CMFB pair beside the sense
       capacitors: 1.45 fF to outn, 1.44 fF to outp and 0.12 fF to dbp.
     - integrator_cm_error on the extracted integrator at every corner; integrator_dc prints the common mode
       at 0.6 V differential in both directions.
   * - L3
     - The folding sinks alternated ABABABABAB, XMPS1/2, XMPC1/2 and XMNC1/2 were not interleaved, and the
       DAC's N stacks had no dummies.
     - moderate
     - Sinks ABBAABBAAB folded over two rows with the cascodes as a cross quad, loads and cascodes in one
       common-centroid row, the DAC's N stacks ABBAABBA with a tied dummy at each row end.
     - The core's LVS and its rows; the layout notes give the orders.
   * - L4
     - foldn and foldp carried 157 and 167 fF of wiring, foldp took 16 fF from boostn_out, and the DAC's psw
       node 84 fF, 38 fF of it to iref_p. The steering logic shared the mirrors' supply.
     - moderate
     - Sinks, cascodes and boost amplifiers beside the input pair: foldn 52.8 fF, foldp 59.8 fF, 0.13 fF from
       boostn_out. XMPC1 beside XMPC0: psw 21.6 fF, 4.0 fF to iref_p. The steering logic's ties join the
       supply risers at their ends.
     - ``signoff extract`` on the two cells, with the figures in the layout notes.
   * - L5
     - The layout primitives had no chain of series segments and no two-dimensional common centroid, and the
       pattern helpers sat in the OTA's module.
     - moderate
     - Units, patterns and rows moved into the primitives, with chains of segments and common-centroid grids
       added. The OTA's cross quad uses the grid.
     - make layout, and the core's DRC and LVS.

Review of the plan for ranges and chopping
------------------------------------------

The plan for the two modes beyond the specification, a range divider and chopping of the OTA, was reviewed
before either was built, by hand and with a small model of the ideal loop, against the landed netlists and their
measured figures. Neither mode is built yet, so each row's test comes with its part.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - A second 1 : 9 split stacked on the first for range 10 needs about 4 UT across itself, so the first pair's
       kept drain sits about 94 mV below its dumped drain. At a gm/gds of about 30 the 1 nA unit comes out 8 %
       low against a 1 % budget, and the N stack, two pairs and a switch need about 0.31 V of the 0.35 V.
     - serious
     - One split only: each unit's cascode becomes segments of 1, 9 and 90 parts on one gate and one source, and
       every segment that is not kept goes to vcm through a switch that matches the kept path's. The common-mode
       loop's sinks are split the same way.
     - Comes with the range divider: the DAC charge rows and the transfer rows of ranges 01 and 10.
   * - E2
     - On range 10 one LSB is 0.5 mV at the integrator, so the comparator's offset is 3 to 4 LSB and the OTA's
       offset charges the electrodes with about 12 LSB at reset release. The ideal loop then reads up to 5 % of
       full scale off in the 8 + 24 window, and the first split of the range budgets summed to more than 2 %.
     - serious
     - The low ranges acquire for 40 samples, and their rows take the mean of 24 codes after 40, within 1.25 %
       in the ideal loop. The budget is split as 1.25 % algorithm, 0.5 % DAC gain and 0.25 % offset.
     - Comes with the range divider: the transfer rows of ranges 01 and 10 on the model at every corner, and
       the transistor runs of the ranges target at tt.
   * - E3
     - A chopper at the fold nodes, with the boost amplifiers still sensing the fold nodes, crosses the two boost
       loops in one chopper state into a positive loop that latches.
     - serious
     - The chopper sits between the fold nodes and the NMOS cascodes' sources, and the boost amplifiers sense the
       cascodes' sources.
     - Comes with chopping: the boost loop bench in both chopper states at every corner.
   * - E4
     - Range pins wired straight to the DAC and the common-mode loop turn a range of 11 into a 1 nA DAC in a
       logic that scales codes for 100 nA, and a pin change during conversion reaches the DAC unseen by the logic.
     - serious
     - The logic registers range_q while rst_n is low, takes 11 as 00, and drives the analog blocks from range_q.
     - Comes with the range divider: the logic's self-checking bench checks range_q for every pin value and a
       change during conversion, with a planted fault of the range logic.
   * - E5
     - A residual chopped offset over 40 mismatch samples taken from transients costs about 100 CPU-minutes, more
       than CI has left.
     - serious
     - The residue is built from block runs that the model combines: the OTA's offset from 40 operating-point
       samples and the chopper's injected charge from a short transient, with one front-end transient at tt as
       its check.
     - Comes with chopping: the residual offset row and its front-end transient at tt.
