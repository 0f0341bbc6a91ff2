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

Every figure below is from the schematic with estimated wire loads (no block is drawn yet), made by the CI run
of these circuits on a clean clone (`bash .ci/run`, which runs `signoff run signoff/camdelta.toml`). Corners are
tt (1.2 V, 27 C), ss (1.08 V, 0 C, wcs passives) and ff (1.32 V, 70 C, bcs passives).

| row | limit | tt | ss | ff | status |
|---|---|---|---|---|---|
| DC transfer error at +55 and -30 nA (transfer_typical, transfer_error) | <= 2 % FS | 0.21 | 0.21 | 0.21 | met on the schematic |
| worst DAC charge error, codes +7 and -5, 40 mismatch samples (dac_charge_error) | <= 1.5 % FS | | 0.94 (0 and 70 C) | | met on the schematic; the extracted core is not drawn yet |
| extra charge per DAC pulse, either sign, 40 samples (dac_charge) | <= 8 fC (plan) | | 0.42 | | met |
| input-referred noise, 1 to 20 Hz, .noise estimate with the DAC on (input_noise) | <= 3 pA/rtHz | 1.52 | 1.56 | 1.44 | met |
| output common-mode loop phase margin (ota_cmfb_phase_margin) | >= 55 deg | 90.2 | 90.3 | 90.0 | met |
| input common-mode loop phase margin, lowest of -100, 0, +100 nA (input_cm_phase_margin) | >= 55 deg | 78.9 | 81.9 | 69.8 | met |
| integrator loop phase margin with the electrode (integrator_phase_margin) | >= 55 deg | 94.0 | 94.3 | 93.7 | met |
| electrode pole tau (integrator_loop) | <= 20 us (plan) | 16.0 | 14.9 | 18.0 | met |
| input settled within 10 mV after a 100 us supply ramp (startup_time) | <= 2 ms | | 0.61 | | met |
| total power at 1.2 V (total_power) | <= 22 uW | 9.7 analog only | | | open: the logic's routed power is not built yet |
| SNDR, model agreement, SQNR advantage | 66 dB, 1 % FS | | | | open: the model is not built yet |
| logic bench, reset test, flow and slack rows | 0 | | | | open: not built yet |

The peak integrator swing during the transfer run is 0.46 V differential (ff, +55 nA). The planted fault (the N
unit's steering swapped) is caught by transfer_typical. The whole CI run took 15 minutes on 8 cores, 11.4 of them
in the row benches and 3.4 in the planted fault. The verdict is SIGNOFF OPEN, not PASS: every row that fails is a
part that is not built yet, and each stands in
`signoff/pending` with its reason.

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

A full-scale step from reset is still off by about 14 nA after 8 samples, because the predictor moves by one
code per sample, and an input beyond +-175 nA winds charge onto the electrode that takes about 100 samples to
recover. Both are figures of the plan and have not yet been recorded on this design.

## Building and checking

You need the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45 with its XSPICE code models and the Icarus co-simulation
library (`ivlng.so`, `ivlng.vpi`), Icarus Verilog 13, Verilator, Python 3 with the packages in `requirements.txt`,
and `signoff`, the sign-off command that this project needs. `signoff` judges every figure against the locked
limits in `signoff/camdelta.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make` | builds the logic and runs one conversion of +55 nA and -30 nA at the typical corner, then prints the codes and the transfer error |
| `make check` | builds the logic, lints it, runs the Python and logic tests, and runs `signoff run signoff/camdelta.toml` whole |
| `make ideal-loop` | prints the ideal loop's share of the DC transfer error over the electrode pole, DAC gain and comparator offset |

`.ci/run` installs the pinned Python packages, checks that every tool is there, runs `make check` and prints
`signoff/pending`.

## Repository

| folder | contents |
|---|---|
| `ip/` | one SPICE subcircuit file per analog block, and `modulator.spice`, which wires them |
| `rtl/` | the channel logic in SystemVerilog (`camdelta_logic` with sequencer, predictor and PWM) |
| `benches/` | ngspice decks for every row, block benches, shared electrode and logic fragments, and the power command |
| `measure/` | Python measurements that the decks leave to a script: codes and transfer error, loop margin, band noise |
| `model/` | the ideal loop used for the algorithm's share of the transfer error |
| `signoff/` | the sign-off configuration, the locked limits (a copy, never edited) and the list of open items |
| `tests/` | Python tests of the measurements, the ideal loop and the logic, and the planted faults |
| `doc/` | the design review table and the design failures met on the way |

## Status

This is the first cut of the whole channel: every analog block is a schematic with estimated wire loads, and no
block is drawn yet. The real-number model, the logic's self-checking bench and reset test, the OpenROAD flow, the
layout of the core and three more planted faults are still to come, and each stands in `signoff/pending`.
