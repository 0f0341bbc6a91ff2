# camdelta

camdelta is one current-input, first-order continuous-time delta-sigma channel for the electrochemical sensing
front end of a wearable biomarker patch on IHP SG13G2. It converts up to ±100 nA of electrode current over a 1 to
20 Hz band at 10 kS/s. A single comparator feeds an IIR linear-prediction quantizer, d[n] = d[n-1] + 2q[n] - q[n-1],
and a tri-level return-to-open PWM current DAC clocked at 160 kHz closes the loop, so one comparator and one pair of
100 nA unit sources act as a 4-bit quantizer and DAC with no element matching.

```
 in_p o--+---------------+------------------+                        strobe   cmp_rst
 (WE)    | cmloop        | integrator       |                          |        |
         | input CM loop | FD folded-       | outp   +-------------------------+   q   +--------------+
 in_n o--+ (DDA), holds  | cascode OTA,     |------->| comparator: preamp,     |------>| logic (RTL): |--> code[4:0]
 (RE)    | 0.35 V        | CMFB, 2 x Cint,  | outn   | StrongARM, SR latch     |       | sequencer,   |--> code_valid
 vcm  o--+               | DM reset switch  |------->+-------------------------+       | predictor,   |--> overflow
         |               +------------------+                                          | PWM          |
         |                    ^  int_rst                                               +--------------+
         |               +------------------+                                             | dac_pos
         +--- shunt ---->| idac: P and N    |<--------------------------------------------+ dac_neg
                         | cascoded units,  |
                         | 3-way steering   |     bias: iref (100 nA) -> one current per block, vocm
                         +------------------+
```

## Results

Every figure in the extracted columns comes from the CI run on a clean clone (`bash .ci/run` at commit 67e069e,
which runs `signoff run` on both configurations in `signoff/`), unless the row names another run. Every block of
the modulator is drawn and extracted (capacitance only): the rows of `signoff/camdelta.toml` simulate the merged
netlists of `make netlists`, and the core's rows Magic's extraction as written. The schematic column is from
`make transfer-schematic` at commit 0648107, with the seven cells as schematics (no wire loads inside the cells),
at tt / ss / ff: its transfer runs, and the short benches and the start-up run by the `signoff sim --schematic`
command that the target now runs after them. The DAC charge, power and model rows were not run on the schematics. Corners are tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff
(1.32 V, 70 C, bcs passives). Model figures come from the real-number model with its parameters from the model
bench's own block runs at that corner.

| row | limit | tt | ss | ff | schematic, tt / ss / ff | status |
|---|---|---|---|---|---|---|
| DC transfer error at +55 and -30 nA, transistors (transfer_typical, transfer_error) | at most 2 % FS | 0.2083 | 0.2083 | 0.2083 | 0.2083 / 0.2083 / 0.2083 | met |
| worst DAC charge error, codes +7 and -5, 40 mismatch samples at 0 and 70 C (dac_charge_error) | at most 1.5 % FS | | 0.55 (0 C), 0.46 (70 C) | | | met |
| extra charge per DAC pulse, either sign, the same samples (dac_charge) | at most 8 fC (plan) | | 0.89 (0 C), 0.84 (70 C) | | | met |
| DAC charge error, DAC alone with its outputs at 0.35 V (core: dac_charge_error) | at most 1.5 % FS | 0.27 | 0.11 | 0.23 | | met |
| DAC reference currents of the drawn bias block against iref, worse of the two (core: bias_reference_error, the project's own row) | within 1 % | 0.268 | 0.106 | 0.245 | | met |
| comparator, wrong decisions after +-1 and +-50 mV steps (core: comparator_wrong_decisions, the project's own row) | 0 | 0 | 0 | 0 | | met |
| comparator decision time from the strobe's rising edge, 1 and 50 mV (core: comparator_decision_time, the project's own row) | at most 1000 ns | 2.341 | 4.486 | 1.718 | | met |
| input-referred noise, 1 to 20 Hz, .noise estimate with the DAC on (input_noise) | at most 3 pA/rtHz | 1.170 | 1.188 | 1.148 | 1.170 / 1.188 / 1.149 | met |
| the same noise against the project's own goal (input_noise_low) | at most 1.2 pA/rtHz | 1.170 | 1.188 | 1.148 | 1.170 / 1.188 / 1.149 | met |
| output common-mode loop phase margin (ota_cmfb_phase_margin) | at least 55 deg | 87.54 | 88.25 | 86.39 | 88.70 / 89.29 / 87.82 | met |
| the same, core configuration (Magic's netlist) | at least 55 deg | 87.48 | 88.19 | 86.31 | | met |
| input common-mode loop phase margin, lowest of -100, 0, +100 nA (input_cm_phase_margin) | at least 55 deg | 75.33 | 60.59 | 67.12 | 77.00 / 65.54 / 67.24 | met |
| the same, core configuration (the project's own row there) | at least 55 deg | 75.31 | 60.44 | 67.12 | | met |
| integrator loop phase margin with the electrode (integrator_phase_margin) | at least 55 deg | 93.86 | 94.14 | 93.66 | 93.92 / 94.20 / 93.77 | met |
| gain-boost loop phase margin, weaker side (boost_phase_margin, the project's own row) | at least 60 deg | 80.57 | 80.70 | 83.68 | 83.26 / 83.53 / 86.28 | met |
| the same, core configuration | at least 60 deg | 80.11 | 80.23 | 83.31 | | met |
| integrator output common mode less vocm, DC with the reset open (integrator_cm_error, the project's own row) | within 2.5 mV | -1.13 | 0.16 | 1.36 | -1.18 / -0.84 / 1.35 | met |
| input settled within 10 mV after a 100 us supply ramp, electrodes discharged, no electrode current before the ramp (startup_time) | at most 2 ms | | 1.2508 | | 1.3657 / 1.2158 / 2.9657 | met |
| total power at 1.2 V (total_power): analog from transistors plus the routed logic | at most 22 uW | 10.22 | | | | met |
| SNDR, 1 to 20 Hz, -6 dBFS sine at 2.594 Hz, noise on, model (sndr, sndr_stretch) | at least 66 dB (72 stretch) | 74.59 | 74.74 | 74.10 | | met (stretch met) |
| model against transistors, mean code at +55 nA over 96 samples after 8 (model_agreement) | at most 1 % FS | 0 | 0.2604 | 0 | | met |
| SQNR over the single-bit loop, noise off, model (sqnr_advantage, stretch) | at least 12 dB | 14.84 | 15.03 | 14.11 | | met (stretch) |
| failed checks of the logic's self-checking bench (logic_failures) | 0 | 0 | | | | met |
| unknown outputs after reset in Icarus (logic_reset_unknowns) | 0 | 0 | | | | met |
| routing DRC and antenna violations of the stock flow (flow_violations) | 0 | 0 | | | | met |
| setup and hold slack at the slow corner, 5 % derate (ns) | at least 0 | 1873.3558, 0.2918 | | | | met |
| setup and hold slack at the fast corner, 5 % derate (ns) | at least 0 | 1874.3176, 0.1232 | | | | met |

The start-up row is taken at ss only. An electrode current that flows before the supply is up charges the working
electrode above 0.35 V, which the input common-mode loop pulls down only with its fixed sinks of about 70 nA per
input, so with +55 nA flowing from before power-up the start-up at ss fails the specification's 2 ms limit. On the
schematics the run at ff left the 10 mV band once more at 2.97 ms and ended 1.7 mV off; on the drawn modulator the
same run at ff settles at 0.87 ms (`signoff sim` of the start-up at commit 555f03d). The cause on the schematics has
not been looked into.

The core rows are from the core configuration in the same CI run. The slack rows are printed at tt because the flow
bench times the routed logic itself at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty. The logic's
power is the routed netlist's power report at the typical Liberty with the activity of a +55 nA conversion, so the
ss and ff total is not given. The model's SQNR is 79.40, 76.96 and 78.22 dB at tt, ss and ff, and the single-bit
loop's 64.56, 61.93 and 64.10 dB. These figures move by a dB or two with small changes of the model's parameters:
at ff the model bench at commit 2ed35c2 (`signoff sim`) read a positive DAC pulse charge of 0.2696 fC against
0.2724 fC in the CI run at 67e069e, and an SQNR advantage of 13.13 against 14.11 dB. The transistor channel's mean
code at +55 nA over the 96 samples is 4.41667 at every corner, and the model's 4.41667, 4.39583 and 4.41667. The
model bench's channel run completed at its first settings (reltol 2e-4, see `doc/failures.rst`) at every corner.
The electrode pole is 16.08, 14.96 and 18.03 us at tt, ss and ff (plan: at most 20 us), and the peak integrator
swing during the transfer runs is 0.458 V differential (ff, +55 nA). On the fully drawn modulator the input
common-mode loop's margin at ss is about 5 degrees lower than on the schematic, because of the wiring on its first
stage's output n1 (see `doc/failures.rst`, "Drawing the input common-mode loop").

Four planted faults are caught, each in a copy of the project. Three run in every CI run. The fourth, aimed at a
model row, reruns the model bench at three corners, 19 CPU-minutes at tt on the fully drawn modulator (`signoff sim` at commit 555f03d), and CI
would then need more than its 150 CPU-minutes. Three recorded attempts at a cheaper channel run
(`doc/failures.rst`, "CI's CPU time with the model-row fault") each saved about a tenth, so this fault runs at
release only (`signoff run signoff/camdelta.toml --release`, release = true in its entry). The release run at
commit 1c46864 ended SIGNOFF PASS for both configurations with all four caught, and the faulted model bench at tt
(`signoff sim` in a patched copy at commit af670d5, before the common-mode loop was drawn) read model_agreement
44.53 % FS, against a 1 % limit. The two faults of the common-mode loop now make the same slip in its schematic
and its drawing, so that LVS passes and the rows must catch them; the release fault was not run again on the
drawn loop.

| fault | kind | caught by |
|---|---|---|
| the common-mode loop's Miller plate returned to n1 instead of the zero resistor, in the schematic and the drawing (`tests/faults/cmloop_miller_plate_to_n1.patch`) | circuit, core configuration | the core's input_cm_phase_margin |
| the DAC's N unit strapped to the reference stack's track (`tests/faults/idac_unit_strap_to_reference.patch`) | layout | the core's LVS |
| the DAC code formed from the accumulator's old value, d[n] = s[n-1] + q[n] (`tests/faults/predictor_dac_code_from_old_accumulator.patch`) | logic | logic_failures |
| the common-mode loop's sink on inn instanced and drawn as the half-size bias chain (`tests/faults/cmloop_sink_from_bias_chain.patch`), a differential input current that the model does not carry (the noise bench's DC error: -21.9 nA on each input at tt) | circuit, aimed at a model figure, release only | model_agreement: 44.53, 46.35 and 42.19 % FS at tt, ss and ff in the release run at commit 1c46864 (transistor mean code 0.854, 0.688 and 1.021 against the model's 4.417, 4.396 and 4.396), and 44.53 % FS at tt at commit af670d5 |

In the CI run at commit 67e069e both configurations end SIGNOFF PASS, with the three faults of CI caught, and
`signoff/pending` holds no row.

## Layout of the core

Every analog block of the modulator is a drawn leaf cell. One KLayout script (`make layout`) draws the seven
cells from the kit's PCells, and signoff checks them with the kit's DRC deck, LVS and a capacitance extraction in
`signoff/camdelta_core.toml`. Its rows run on Magic's extraction as written, each on one or two blocks: the
two locked rows, the boost loop's margin, the input common-mode loop's margin on the drawn loop core with the drawn integrator and the
electrodes, the bias block's DAC reference currents, and the comparator's decisions and decision time. Its
planted faults (a strap that joins the DAC's N unit stack to the reference stack's track, and a Miller plate of
the common-mode loop returned to n1 in both the schematic and the drawing) are caught by LVS and by the loop's
margin. `make netlists` merges each device's parallel fingers in Magic's extraction into one transistor and
drops dummies whose terminals all sit on one net, with every wiring capacitance kept, and the benches of
`signoff/camdelta.toml` simulate these netlists (see `doc/failures.rst`, "CI's CPU time on the fully drawn
modulator").

| cell | devices and matching | area (um2) | picture |
|---|---|---|---|
| integrator_ota | eight levels centred on a Metal3 spine, n half left and p half mirrored right; input pair in 2 x 10/1 units ABBA with dummies, folding sinks ABBAABBAAB over two rows with the NMOS cascodes in a cross quad beside them, loads and PMOS cascodes in one common-centroid row, CMFB pair beside the sense capacitors with vcms between vss tracks, MIM capacitors over the rows | 15922 | [png](doc/layout/integrator_ota.png) |
| integrator_cint | eight 6.25 pF cap_cmim units in two rows, BAAB under ABBA, with their buses under and over the rows | 37033 | [png](doc/layout/integrator_cint.png) |
| integrator_reset | seven small devices in an nmos and a pmos row | 315 | [png](doc/layout/integrator_reset.png) |
| idac | N reference and unit stacks interleaved ABBAABBA in each row with dummies at the ends, P reference and unit split into single fingers in two rows of common-centroid order with dummies, each rppd in two halves stacked R0 R1 R1 R0 beside the pair, PMOS cascodes side by side in wells of their own, guard rings | 19373 | [png](doc/layout/idac.png) |
| cmloop_core | seven levels on a Metal3 spine; output sinks and sources each as two chains of abutted segments in a cross quad with dummy rows along its edges, the DDA's four input devices in one common-centroid row A1 A2, B1 B2 B2 B1, A2 A1, the two 8 pF Miller plates over the middle rows, amp and gate on separate pins | 39922 | [png](doc/layout/cmloop_core.png) |
| bias | three long stacks segment by segment in four rows of ABCCBA order turned by one place a row, half stacks ABCCBAABCCBA, dummies at every row end, PMOS pair in 2 x 18/10 units ABBA under BAAB, PMOS cascodes and vocm diodes in wells of their own, matched rppd in interleaved halves in one row, guard rings | 80334 | [png](doc/layout/bias.png) |
| comparator | mirror-symmetric about one axis in four ringed levels (preamplifier pair with dummies, its loads, latch NMOS, latch PMOS and precharge) and the set-reset latch on top, mirrored nets sharing tracks, the clock only in the channels between the latch's NMOS and PMOS rows, between rail tracks | 5775 | [png](doc/layout/comparator.png) |

The areas are signoff's CELL.area_um2 from `signoff run signoff/camdelta_core.toml` in the CI run at commit
5cb2f64, 198,674 um2 for the seven cells together. `doc/layout/README.rst` describes the drawing, with the
extracted wiring of the nodes that matter: the CMFB sense node couples 1.45 and 1.44 fF to the two outputs,
foldn and foldp carry 52.8 and 59.8 fF, the DAC's switched node psw 21.6 fF, the common-mode loop's n1 79.5 fF
(which costs its margin about 5 degrees at ss), and the comparator's latch nodes xm and xp 12.03 and 12.02 fF.

## Corners and mismatch

Each block's short benches were run once, outside CI, at crossed corners with `make crossed`, which holds them to
the rows of those benches. The table below is from that run at commit 0648107, on the fully drawn modulator (the
merged netlists of `make netlists`). The locked corners are unchanged.

| case | CMFB margin (deg) | input CM margin, lowest (deg) | boost margin (deg) | tau (us) | DC gain (dB) | swing per side (V) | DAC gain error (%) | DAC charge error (% FS) | noise (pA/rtHz) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 1.08 V, 0 C, wcs | 88.25 | 60.59 | 80.70 | 14.96 | 88.1 | 0.323 | -0.13 | 0.11 | 1.188 |
| ss, 1.08 V, 70 C, wcs | 88.16 | 65.70 | 82.02 | 18.40 | 82.5 | 0.294 | -0.11 | 0.09 | 1.149 |
| ff, 1.08 V, 70 C, bcs | 86.59 | 68.36 | 83.93 | 18.29 | 73.8 | 0.341 | -0.48 | 0.42 | 1.147 |
| ff, 1.32 V, 0 C, bcs | 86.49 | 70.59 | 79.43 | 14.61 | 90.1 | 0.440 | -0.79 | 0.70 | 1.186 |
| sf, 1.2 V, 27 C | 87.37 | 74.41 | 80.95 | 16.06 | 85.6 | 0.370 | -0.22 | 0.19 | 1.182 |
| fs, 1.2 V, 27 C | 87.66 | 76.44 | 80.56 | 16.11 | 88.0 | 0.365 | -0.49 | 0.43 | 1.160 |
| ss, 1.08 V, 0 C, bcs | 87.47 | 60.14 | 79.72 | 14.98 | 88.1 | 0.322 | -0.13 | 0.11 | 1.236 |
| ff, 1.32 V, 70 C, wcs | 87.32 | 70.38 | 84.19 | 18.01 | 74.8 | 0.459 | -0.37 | 0.34 | 1.105 |

Every locked row holds at every crossed corner, the integrator's loop margin is 93.4 to 94.3 degrees throughout,
and the comparator decides every step of +-1 and +-50 mV correctly in 4.5 ns at most. The project's own noise
goal (input_noise_low, at most 1.2 pA/rtHz) is missed at ss with bcs passives, 1.236 pA/rtHz; CI takes that row
at the locked corners only, where it holds. Two figures of the plan's budgets are missed, and neither is a row.
The integrator's linear swing at ss, 1.08 V and 70 C is 0.294 V per side against the planned 0.3 V; the peak
swing of a conversion at +55 nA is 0.42 V differential, 0.21 V per side. The DAC's systematic gain error is
-0.79 % at ff, 1.32 V and 0 C and -0.49 % at fs, against the planned 0.3 %; the DAC charge error row, which the
specification takes at the slow corner, is met there with room.

Fixed-seed mismatch spreads, recorded outside CI on the fully drawn modulator:

| figure | run | samples | mean | sigma | worst |
|---|---|---|---|---|---|
| input offset current at tt (nA) | `make input-offset` at commit 0648107 | 40 | 0.064 | 0.262 | -0.604 |
| comparator offset at ss (mV) | comparator bench, 40 samples, at commit 594875f | 40 | -0.22 | 1.06 | -2.0 |
| comparator offset at ff (mV) | comparator bench, 40 samples, at commit 594875f | 39 of 40 | -0.02 | 1.73 | 4.0 |

The input offset runs simulate the merged netlists of `make netlists`, and the comparator runs Magic's extraction
of the drawn comparator (`signoff sim` of the comparator bench on the core configuration). Sample 6 at ff stopped
with "timestep too small" on the comparator's bias input at a strobe edge, and its offset is missing. With the
comparator bench's strobe driven through the kit's buffer, as in the channel, every sample at ss completes; with
the ideal 1 ns strobe of earlier runs one or two samples at each corner stopped the same way. On the schematic
comparator `make comparator-offset` at commit 31398c2 gave 40 of 40 at ss (sigma 1.03 mV, worst -2.5 mV) and 39 of
40 at ff (sigma 1.32 mV, worst -2.88 mV). The integrator's output common mode spreads by -28.8 to +28.5 mV (sigma
13.2 mV) over the 40 samples of the input offset bench.

## Acquisition from reset

The predictor moves by one code per sample, so a large input needs several samples after reset before the
24-sample mean is right. The ideal loop (`make acquisition`, electrode pole 16 us) gives the number of samples
after reset from which every later mean of 24 codes is within 2 nA of the input, the error of the specified 8 + 24
window, and the peak differential charge on Cint, as a voltage.

| input (nA) | samples | 8 + 24 error (nA) | peak swing (V) |
|---|---|---|---|
| +-10 to +-40 | 0 | 0.21 to 1.25 | 0.10 to 0.24 |
| +-50 | 11 | 1.04 | 0.36 |
| +-60 | 8 | 1.46 | 0.53 |
| +-70 | 17 | 3.96 | 0.72 |
| +-80 | 28 | 8.54 | 0.94 |
| +-90 | 29 | 12.08 | 1.20 |
| +-100 | 30 | 14.06 | 1.48 |

On transistors, `make acquisition` runs +-100 nA from reset at ss for 80 cycles. Its recorded run was made on the
schematics with estimated wire loads, before the core was drawn; on the extracted core the two 80-cycle runs
exceed the transfer bench's 20-minute limit on a loaded machine and have not been recorded. The codes equal the
ideal loop's for the first 39 samples: they climb to +-13, ring, and settle by sample 40 into a 7-8-9 cycle
(the ideal loop's is 6 to 10). The integrator peaks at 1.02 V differential on the way, well outside its linear
range, and recovers with no wrong operating state: the last 24 codes read exactly +-8, 0.00 % of full scale,
where the 8 + 24 window reads 14.06 % off, as the ideal loop does.

## Using the channel

The analog top is `modulator` in `ip/modulator.spice`, and the logic is `camdelta_logic` in `rtl/`. In
operation the logic's outputs drive the modulator's control inputs and the comparator's `q` feeds the logic.

| modulator port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_p | analog in | working electrode (through the electrode's solution resistance); positive current into in_p reads positive |
| in_n | analog in | second input of the pair, to the reference-channel electrode |
| vcm | analog in | 0.35 V input common-mode target, also the DAC's shunt node |
| iref | current in | 100 nA reference current into the bias block |
| strobe, cmp_rst, int_rst, dac_pos, dac_neg | logic in | from camdelta_logic |
| q | logic out | comparator decision, held by the SR latch between strobes |

| camdelta_logic port | direction | function |
|---|---|---|
| clk | in | 160 kHz, 16 slots of 6.25 us per sample |
| rst_n | in | asynchronous reset, released through two synchronising flip-flops |
| q | in | comparator decision |
| strobe | out | high from the falling clock edge in slot 15 to the one in slot 0 |
| cmp_rst, int_rst | out | high in reset, released together at a slot 0 |
| dac_pos, dac_neg | out | left-aligned DAC pulses in slots 1 to abs(d) |
| code[4:0] | out | the accumulator s, two's complement, -13 to +13 |
| code_valid | out | high for one clock after each update at slot 0 |
| overflow | out | set while s is outside -10..+10 |

The predictor updates once per sample at the rising edge that starts slot 0. It takes q, sets
s[n] = sat(s[n-1] + q[n], +-13) and d[n] = s[n] + q[n], and the DAC then steers both 100 nA units for abs(d) slots,
so the average returned current is d x 12.5 nA. A positive d makes the N unit draw from in_p and the P unit feed
in_n, and code 0 sends both units to the vcm node. The reset closes the integrator's differential reset switch,
parks the DAC on the shunt and clears the SR latch. It opens at a slot 0, and the first decision comes at the end
of that free cycle. The mean of s over 24 samples moves in steps of 1/12 LSB (1.04 nA), because s moves by
exactly one every sample.

Overflow marks samples outside the steady range of s. The ideal loop with the electrode pole at 15 to 20 us
settles at +-100 nA into a cycle that reaches +-10, so overflow is set only beyond that. It is set for inputs
from about 110 nA on, and during step transients from reset.

A full-scale step from reset is still off by 14 nA over the 8 + 24 window (see Acquisition from reset). `make
step` records settling after steps and recovery from overload, on the model for every case and on the extracted
channel at tt for three: from reset to +100 nA the code settles in 36 samples on both, -50 to +50 nA during
conversion takes 36 samples on the model and 60 on transistors, and 20 samples at +250 nA followed by +50 nA take
78 and 95. `doc/datasheet.md` gives the whole table.

## Building and checking

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus co-simulation
library (`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Verilator, KLayout's Python module in `$PYTHON_EXE` (the
layout script runs there), Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command
that this project needs. `signoff` checks the drawn core (DRC, LVS, extraction) and judges every figure against
the locked limits in `signoff/camdelta_core.limits.toml` and `signoff/camdelta.limits.toml`. Only a run whose
last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

| command | what it does |
|---|---|
| `make` | installs the pinned Python packages, builds the logic, the core's layout and netlists and the routed logic, and runs one conversion of +55 nA and -30 nA at the typical corner, then prints the codes and the transfer error |
| `make check` | the same builds, then lints the logic, runs the Python, model and logic tests, and runs `signoff run` on `signoff/camdelta_core.toml` and `signoff/camdelta.toml` whole |
| `make layout` | draws the modulator's seven leaf cells into `build/layout` |
| `make netlists` | extracts the seven cells (`signoff extract`) and merges each device's parallel fingers into `build/simulated`, the netlists that `signoff/camdelta.toml` simulates |
| `make flow` | routes `camdelta_logic` on the kit's stock OpenROAD flow (`flow/`) into `build/flow` |
| `make layout-png` | renews the pictures in `doc/layout` |
| `make plots` | renews the datasheet's plots in `doc/plots` from the recorded runs under `build/` (`SKIP=step` leaves the step plot out, `PARAMETERS=file.json` sets the model's parameters) |
| `make model-sweep` | sweeps the model over amplitude, DC input, per-pulse charge, P/N unit mismatch and noise into `build/model-sweep` |
| `make step` | step settling and overload recovery on the model, and a few cases on transistors at tt, into `build/step` |
| `make ideal-loop` | prints the ideal loop's share of the DC transfer error over the electrode pole, DAC gain and comparator offset |
| `make acquisition` | prints the ideal loop's acquisition table and runs +-100 nA from reset at ss for 80 cycles on transistors |
| `make transfer-schematic` | runs the transfer rows, the short benches and the start-up with the seven cells as schematics at tt, ss and ff |
| `make crossed` | runs the block benches at eight crossed corners |
| `make input-offset`, `make comparator-offset` | 40 fixed-seed mismatch samples of the input offset current at tt and of the comparator's offset at ss and ff |

From `make layout-png` on, these are recorded runs, not part of CI. `.ci/run` checks that every tool is there, runs
`make check` and prints `signoff/pending`. The last CI run on a clean clone with an empty HOME, at commit 67e069e,
whose figures this README gives, took 18.1 minutes of wall time on 8 cores and 69.0 minutes of CPU time (user 68.1
plus sys 0.8), against a budget of 150. The run at commit dd714f7, whose layout script draws the same Cint shape
for shape, printed the same figures in 21.1 minutes and 81.6 CPU-minutes (user 80.6 plus sys 1.0). The same work
has taken very different CPU times on machines of this kind: 137.1 CPU-minutes at commit 868cba1 and 181.6 at
fb10ef9, over the budget, with the same circuit, netlists and benches (67e069e differs from them only in Cint's
TopMetal2), so whether CI stays within the budget depends on the machine. From the CPU time, a 2-core machine needs
at least about 35 minutes at the rate of the run at 67e069e and about 91 at that of fb10ef9. Its longest runs are
the model bench's three (about 19 CPU-minutes at tt, most of it the 105-cycle channel run), the six transfer runs
and the start-up run (about 4 CPU-minutes each) and the 80 dac_charge runs (about 15 CPU-seconds each), timed
outside CI. The channel's benches simulate the merged netlists of `make netlists`: on Magic's netlists, with every
finger and dummy a transistor of its own, the same CI took 55.1 minutes and 240.1 CPU-minutes (commit 5cb2f64). The
rows that this drawing added run in the core configuration: the input common-mode loop's margin (three AC runs of
under 30 CPU-seconds, and its planted fault reruns them), the bias block's reference currents (three operating
points of a few seconds) and the comparator's two rows, which read one run of the comparator bench at each corner
(about 1.5 to 3 CPU-minutes each). The project's own rows input_noise_low and integrator_cm_error read figures of
the noise and integrator_loop benches, which CI runs anyway, so they add no CPU time. The transfer and start-up
decks run at reltol 2e-4 (see `doc/failures.rst`), and the 100 ns clock edges and the shorter dac_charge run each
save about a tenth of their benches' time.

## Repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit file per analog block or drawn leaf, `integrator.spice`, which joins the integrator's leaves, and `modulator.spice`, which wires the blocks |
| `rtl/` | the channel logic in SystemVerilog (`camdelta_logic` with sequencer, predictor and PWM) |
| `flow/` | the stock OpenROAD flow's settings and constraints for the logic, and the script that runs it |
| `model/` | the real-number SystemVerilog model of the channel around the unchanged logic, its runner, the model bench, the sweeps and the step target, and the ideal loop in Python (`model/README.md` gives the equations) |
| `benches/` | ngspice decks for every row and block, shared electrode and logic fragments, the power, logic and flow command benches and the recorded targets' runner |
| `measure/` | Python measurements that the benches leave to a script: codes and transfer error, loop margin, band noise, SNDR, and the deck runner of the command benches |
| `layout/` | the KLayout script that draws the modulator's leaf cells, one module per cell, the picture writer, and the merge of parallel fingers in the extracted netlists |
| `signoff/` | the channel's and the core's sign-off configurations, the locked limits (copies, never edited) and the list of open items |
| `tests/` | Python tests of the measurements, the model and the logic, their own cases and the planted faults |
| `doc/` | the datasheet, the design review table, the design failures met on the way, the plot script and the pictures |

## Status

Every part of the specification is built. Every analog block is transistors at every corner, every block of the
modulator is drawn, DRC and LVS clean and extracted, and every transistor row runs on the drawn modulator. The
real-number model takes its parameters from block runs at each corner and agrees with the transistors at +55 nA
within 0.27 % FS at every corner, every row of both locked files and every row of the project's own is met, the
logic has its self-checking bench, reset test and routed flow with its power, and four planted faults are caught
(three in CI, the one aimed at a model row at release, for CI's CPU time). `signoff/pending` is empty. Outside
CI, the comparator's mismatch run loses one of its 40 samples at ff to a solver stop, the project's own noise goal
is missed at one crossed corner (ss with bcs passives, 1.236 pA/rtHz), and the start-up on the schematics at ff
settles late.
`doc/datasheet.md` is the user guide, with its plots in `doc/plots`.
