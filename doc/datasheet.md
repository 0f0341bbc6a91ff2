# camdelta datasheet

camdelta converts the current of an electrochemical sensor electrode into a 5-bit code at 10 kS/s. It is one
first-order continuous-time delta-sigma channel on IHP SG13G2 for inputs of up to +-100 nA over a 1 to 20 Hz band.
A single comparator drives an IIR linear-prediction quantizer, d[n] = d[n-1] + 2q[n] - q[n-1], and a tri-level
PWM current DAC clocked at 160 kHz closes the loop, so one comparator and one pair of 100 nA unit sources act as a
4-bit quantizer and DAC with no element matching.

You get two parts: the analog top `modulator` (`ip/modulator.spice`, hand-written SPICE on the kit's sg13_lv
devices, cap_cmim and rppd, with every block drawn by `layout/`) and the logic `camdelta_logic`
(`rtl/`, synthesisable SystemVerilog, routed with the kit's stock OpenROAD flow). A real-number SystemVerilog
model of the channel (`model/`) runs the unchanged logic for records that are too long for transistors.

```
 in_p o--+---------------+------------------+                        strobe   cmp_rst
 (WE)    | cmloop        | integrator       |                          |        |
         | input CM loop | FD folded-       | outp   +-------------------------+   q   +--------------+
 in_n o--+ (DDA), holds  | cascode OTA,     |------->| comparator: preamp,     |------>| camdelta_    |--> code[4:0]
 (RE)    | 0.35 V        | CMFB, 2 x Cint,  | outn   | StrongARM, SR latch     |       | logic:       |--> code_valid
 vcm  o--+               | DM reset switch  |------->+-------------------------+       | sequencer,   |--> overflow
         |               +------------------+                                          | predictor,   |
         |                    ^  int_rst                                               | PWM          |
         |               +------------------+                                          +--------------+
         +--- shunt ---->| idac: P and N    |<--------------------------------------------+ dac_pos
                         | cascoded units,  |                                               dac_neg
                         | 3-way steering   |     bias: iref (100 nA) -> one current per block, vocm
                         +------------------+
```

## Pins

| modulator pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| in_p | analog in | working electrode; a current into in_p reads as a positive code |
| in_n | analog in | the second electrode of the pair |
| vcm | analog in | 0.35 V input common-mode target, also the DAC's shunt node |
| iref | current in | 100 nA reference current into the bias block |
| strobe, cmp_rst, int_rst, dac_pos, dac_neg | logic in | from camdelta_logic |
| q | logic out | comparator decision, held by the SR latch between strobes |

| camdelta_logic pin | direction | function |
|---|---|---|
| clk | in | 160 kHz, 16 slots of 6.25 us per sample |
| rst_n | in | asynchronous reset, released through two synchronising flip-flops |
| q | in | comparator decision |
| strobe | out | high from the falling clock edge in slot 15 to the one in slot 0 |
| cmp_rst, int_rst | out | high in reset, released together at a slot 0 |
| dac_pos, dac_neg | out | DAC pulses in slots 1 to abs(d), on dac_pos for d > 0 and dac_neg for d < 0 |
| code[4:0] | out | the accumulator s, two's complement, -13 to +13 |
| code_valid | out | high for one clock after each update |
| overflow | out | set while s is outside -10..+10 |

Every logic output is registered. Drive the modulator's logic inputs from the logic's outputs directly, and
connect q to the logic's q input.

## Slot timing

A sample is 16 slots of one clock period each. The predictor updates once per sample at the rising edge that
starts slot 0: it takes q, sets s[n] = sat(s[n-1] + q[n], +-13) and d[n] = s[n] + q[n], and presents s on
code[4:0] with code_valid for one clock.

| slot | what happens |
|---|---|
| 0 (rising edge) | q is taken, s, d, code, code_valid and overflow are updated |
| 0 (falling edge) | strobe falls and the comparator returns to its reset phase |
| 1 to abs(d) | the DAC steers both 100 nA units for abs(d) slots, so it returns d x 12.5 nA on average |
| abs(d) + 1 to 15 | the DAC is parked on the shunt, and the electrode hands its charge to Cint |
| 15 (falling edge) | strobe rises, after every pulse has ended, and the comparator decides |

A positive d makes the N unit draw from in_p and the P unit feed in_n, and d = 0 sends both units to vcm. While
rst_n is low the integrator's differential reset is closed, the DAC is parked on the shunt, s = 0 and the SR latch
is reset. The reset opens at a slot 0, and the first decision comes at the end of that free cycle.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 70 | C |
| clock | | 160 | | kHz |
| reference current into iref | | 100 | | nA |
| vcm | | 0.35 | | V |
| input current, full scale | -100 | | +100 | nA |
| electrode | 1 nF parallel 10 MOhm, in series with 1 kOhm, per input | | | |

## Electrical characteristics

Each figure comes from the CI run on a clean clone at commit 67e069e (`bash .ci/run`), except where its source
names another run. The three values are at tt, ss and ff where a figure is taken at every corner; min and max are
the lower and higher of those. "Extracted" runs have every block of the modulator extracted from its layout
(capacitance only), with each device's parallel fingers merged.

| parameter | min | typ (tt) | max | unit | source |
|---|---|---|---|---|---|
| input range, full scale | -100 | | +100 | nA | design |
| resolution (one code) | | 12.5 | | nA | design |
| output rate | | 10 | | kS/s | design |
| DC transfer error at +55 and -30 nA, mean of 24 codes after 8 | | 0.2083 | 0.2083 | % FS | extracted, transfer rows |
| DAC charge error, codes +7 and -5, 40 mismatch samples at ss, 0 and 70 C | | | 0.55 | % FS | extracted, dac_charge_error |
| DAC extra charge per pulse, either sign, the same samples | | | 0.89 | fC | extracted, dac_charge |
| DAC gain error, the same samples | -0.63 | | 0.32 | % | extracted, dac_charge |
| input offset current, 40 mismatch samples at tt (sigma 0.262) | -0.604 | 0.064 | 0.488 | nA | extracted, `make input-offset` at commit 0648107 |
| input-referred noise, 1 to 20 Hz (.noise estimate, DAC held on) | 1.148 | 1.170 | 1.188 | pA/rtHz | extracted, input_noise and input_noise_low |
| SNDR, 1 to 20 Hz, -6 dBFS sine, noise on | 74.10 | 74.59 | 74.74 | dB | model |
| SQNR, noise off, the same sine | 76.96 | 79.40 | 79.40 | dB | model |
| SQNR of the single-bit loop at the same comparator rate | 61.93 | 64.56 | 64.56 | dB | model |
| SQNR advantage over the single-bit loop | 14.11 | 14.84 | 15.03 | dB | model |
| model against transistors, mean code at +55 nA over 96 samples | | 0 | 0.2604 | % FS | model and extracted, model_agreement |
| integrator DC gain | 74.83 | 87.33 | 88.12 | dB | extracted, model bench's block run |
| integrator linear swing per side (6 dB gain drop), lower of both directions | 0.3227 | 0.3674 | 0.459 | V | extracted, model bench's block run |
| integrating capacitance per side | 22.8 | 25.15 | 27.64 | pF | extracted, model bench's block run |
| electrode pole | 14.957 | 16.081 | 18.028 | us | extracted, integrator_loop |
| integrator output common mode less vocm, DC with the reset open | -1.13 | -1.13 | 1.36 | mV | extracted, integrator_cm_error |
| output common-mode loop phase margin | 86.39 | 87.54 | 88.25 | deg | extracted, ota_cmfb_phase_margin |
| input common-mode loop phase margin, lowest of -100, 0 and +100 nA | 60.59 | 75.33 | 75.33 | deg | extracted, input_cm_phase_margin |
| integrator loop phase margin | 93.66 | 93.86 | 94.14 | deg | extracted, integrator_phase_margin |
| gain-boost loop phase margin, weaker side | 80.57 | 80.57 | 83.68 | deg | extracted, boost_phase_margin |
| comparator offset, 40 mismatch samples at ss and 39 of 40 at ff (sigma 1.06 and 1.73) | | | 4.0 | mV | extracted, comparator bench at commit 594875f |
| comparator decision time, 1 and 50 mV | 1.716 | 2.338 | 4.479 | ns | extracted, model bench's block run |
| start-up, inputs within 10 mV of 0.35 V after a 100 us supply ramp, electrodes discharged, no electrode current before the ramp, ss | | | 1.2508 | ms | extracted, startup_time |
| power, analog, idle | | 9.865 | | uW | extracted, total_power |
| power, logic, routed netlist with a +55 nA conversion's activity | | 0.3521 | | uW | routed netlist, total_power |
| power, total at 1.2 V | | 10.22 | | uW | total_power |
| logic setup slack, slow and fast Liberty, 5 % derate | 1873.3558 | | | ns | routed netlist, flow |
| logic hold slack, slow and fast Liberty, 5 % derate | 0.1232 | | | ns | routed netlist, flow |

The model's SNDR is limited by noise and quantization together. Its parameters at each corner come from the model
bench's own block runs on the extracted core (integrator DC gain and swing, Cint, the electrode pole, the DAC's unit
currents and per-pulse charges for both signs, the comparator's offset, and a white plus 1/f fit to the .noise
PSD), and `make model-sweep` shows where the SNDR is lost: at typical parameters it first falls below 66 dB at an
extra charge of 16 fC on every pulse of either sign.

## Curves

These plots are made by `doc/plots.py` (`make plots`) from recorded runs, and each names its run in its caption.
The loop gain, noise and start-up come from the run folders of the CI run at commit 868cba1, on the fully drawn
modulator, and the transistor transfer points from those of the CI run at commit 0cad5a5 (the same window means,
0.2083 % FS). The SNDR sweep and the model's transfer come from `make model-sweep`, the spectrum from the model at
the typical parameters of that sweep, and the steps from `make step`.

![output spectrum](plots/spectrum.png)

The output spectrum of the IIR loop and of the single-bit loop at the same 10 kHz comparator rate, for a -6 dBFS
sine at 2.594 Hz (model).

![SNDR against amplitude](plots/sndr.png)

SNDR against input amplitude for both loops (model, `make model-sweep`).

![DC transfer and INL](plots/transfer.png)

DC transfer and INL from -100 to +100 nA (model, mean of 1024 codes), with the transistor channel's points at
+55 and -30 nA.

![loop gain](plots/loops.png)

Loop gain of the output and input common-mode loops at tt, ss and ff (fully drawn modulator).

![start-up](plots/startup.png)

The inputs after a 100 us supply ramp at ss from discharged electrodes (fully drawn modulator). An electrode current
that flows before the supply is up charges the working electrode above 0.35 V, which the input common-mode loop
pulls down only with its fixed sinks of about 70 nA per input, so with +55 nA flowing from before power-up the
start-up at ss fails the specification's 2 ms limit.

![noise](plots/noise.png)

Input-referred noise PSD at tt, ss and ff. This is a .noise estimate with the DAC held on: the circuit is
clocked, and ngspice has no periodic noise analysis.

![steps](plots/step.png)

Step settling and overload recovery (model, and three cases on transistors at tt).

The modulator's layout is shown in `doc/layout` ([OTA](layout/integrator_ota.png),
[capacitors](layout/integrator_cint.png), [reset switch](layout/integrator_reset.png), [DAC](layout/idac.png),
[input common-mode loop](layout/cmloop_core.png), [bias](layout/bias.png), [comparator](layout/comparator.png)),
198,674 um2 for the seven cells.

## Steps and overload

The predictor moves by one code per sample, so a large input change takes tens of samples to settle. The table
is from `make step`: the model at typical parameters (tau 16 us, 80 dB, 0.6 V differential swing, no noise) for
every case, and the extracted channel at tt for three of them. A case has settled once every later code stays
within 1.5 codes (18.75 nA) of the mean of the last 24 codes, counted from the first decision after the step.

| case | model (samples) | transistors at tt (samples) |
|---|---|---|
| from reset to +-25 nA | 0 | not run |
| from reset to +-50 nA | 12 | not run |
| from reset to +-75 nA | 32 | not run |
| from reset to +-100 nA | 36 | 36 (+100 nA) |
| -50 to +50 nA during conversion | 36 | 60 |
| 0 to +100 nA during conversion | 36 | not run |
| +100 to -100 nA during conversion | 45 | not run |
| 20 samples at +200 nA, then 0 | 93 | not run |
| 20 samples at +250 nA, then +50 nA | 78 | 95 |
| 20 samples at -250 nA, then 0 | 94 | not run |

The transistor channel settles later than the model after a large step during conversion and after an overload,
because its integrator reaches 1.12 to 1.19 V differential on the way without losing charge, where the model
at typical parameters clips at 0.6 V (the model bench takes the swing from the integrator's 6 dB gain drop,
0.735 V differential at tt). With a 1.2 V swing the model
gives the transistors' codes for -50 to +50 nA (60 samples) and 95 samples for the overload. During the +250 nA
hold, in_p rose to 0.554 V, about 0.2 V above its 0.35 V target. Every case ends within 1.04 nA of its input.
For a conversion that must be right from its first sample, hold the channel in reset until the input has
settled, and discard the first 40 samples after a full-scale step or 100 samples after an overload.

## What is not measured

- Noise is a .noise estimate with the DAC held on. ngspice has no periodic noise analysis, so the noise of the
  clocked circuit is not measured.
- The SNDR, the SQNR and the spectra are from the model. A transistor run of 65536 samples is out of reach.
- Steps and overload were run on transistors at tt for three cases only.
- Mismatch is sampled for the DAC charge error (ss), the input offset current (tt) and the comparator offset (ss
  and ff). One of the comparator's 40 samples at ff stopped with "timestep too small" and is missing from its
  figures.
- The logic's power is taken at the typical Liberty only, so the total power is given at tt only.
