<!-- doc/datasheet.md is generated from doc/datasheet.md.in by doc/datasheet.py (make datasheet); edit those two -->
# secdl datasheet

secdl is a differential sampled-analog delay line, a hard macro on SKY130. Every sample taken
at 200 MS/s appears at the output exactly three clock periods later. Four cells rotate, each
with capacitor-bootstrapped input switches and 1 pF MIM hold capacitors per side, sampled on
the capacitors' hold nodes (bottom-plate sampling). One global switch per side, opened from
the clock through a single path, sets the sampling instant, so the cell-select ring's skew
does not move it. The output drives the gate load of the four-input adders of the next
stage of a radix-4 pipeline analog FFT.

Every figure on this page comes from the `signoff run` of commit 01c9d33 that finished at
2026-12-21 00:16 UTC (verdict SIGNOFF OPEN), and from the `signoff run signoff/hold_array.toml`
of the same commit that finished at 2026-12-20 23:52 UTC (SIGNOFF PASS), unless another run
is named. The line was simulated with every analog block on transistors in ngspice: the hold
array from its Magic extraction (capacitance only), the other blocks from their schematics
with estimated junction and wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| `in_p`, `in_n` | analog input | differential input, 0.9 V common mode, 0.6 Vpp differential full scale |
| `out_p`, `out_n` | analog output | differential output, three periods late, 1.08 V common mode at tt |
| `clk` | digital input | 200 MHz clock; the rising edge samples |
| `rst_n` | digital input | asynchronous reset, active low |
| `ibias` | analog input | 10 uA bias current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 85 | C |
| clock frequency | | 200 | | MHz |
| input common mode | | 0.9 | | V |
| differential input | | | 0.6 | Vpp |
| source impedance, differential | | 100 | | ohm |
| bias current into `ibias` | | 10 | | uA |
| load per output | | four `nfet_01v8` gates, W/L = 20 | | |

## Timing

Cell k tracks while the ring's `sel[k]` is high and is read while `sel[k+3 mod 4]` is high.
The ring resets to `0001` and rotates upward. The input is sampled 310 ps
after the rising clock edge at tt (the sampling delay fitted by the `line` bench), and the
sample is valid at the output from the next read phase's settling until the clock edge three
periods after it was taken. The measurement reads each output 200 ps before the clock edge.

## Reset and start of operation

While `rst_n` is low every hold node is clamped, every cell tracks the input in the clock-low
half, and the follower gates float low, so both outputs sit near vss (`out_p`
17.0 mV and `out_n` 17.0 mV at tt). After release the output
common mode comes within 5 mV of its final 1.081 V in 46 ns,
and the read level `vrd` within 1 mV of its final 0.724 V in 106 ns,
because each read dumps charge into it. Both move the common mode. Every bench discards the
first eight output samples after release, the first of them taken at the first clock edge
after release, so the first counted samples still see the last of the common-mode settling,
while every row is taken on the differential output. These figures come from the `line` run
at tt, read at the end of each read phase.

## Supply steps

The `vhold` clamp acts only where the supply leaves it room. When the supply steps up from
1.8 to 1.98 V, `vhold` follows vdd until the replica loop's amplifier (5 uA into 1.8 pF on
`vg`) brings the clamp in, and the `smpb` edge kicks the hold nodes above `vhold` meanwhile.
The figures below come from the last `make supply_step` (the bias block alone, schematic,
supply stepped from 1.8 to 1.98 V) and are the peak of `vhold` above the level it settles
at, in mV.

| slew (V/us) | 18 | 3.6 | 0.9 | 0.6 | 0.36 | 0.18 | 0.036 | 0.0018 |
|---|---|---|---|---|---|---|---|---|
| ff, 85 C | 64.9 | 55.6 | 34.6 | 29.3 | 23.8 | 18.4 | 12.7 | 11.0 |
| tt, 27 C | 154.5 | 143.9 | 98.9 | | 72.5 | 59.3 | 43.4 | 37.2 |
| ss, -40 C | 176.0 | 176.0 | 176.0 | | 176.0 | 175.9 | 105.0 | 47.7 |

With ff devices at 85 C, where `switch_stress` is 1.950 V at 1.98 V, a step no faster than
0.6 V/us keeps the overshoot within the 30 mV left to the 1.98 V limit. With tt and ss
devices `vhold` rises above its 1.98 V level even for a static supply just below the point
where the clamp takes over, so that margin does not apply there. With ss devices at -40 C the
static peak is 38.6 mV at a supply of 1.844 V, and a `line` run at that supply
(`signoff sim signoff/secdl.toml line --corner ss_cold --at vdd=1.844`) gave `switch_stress`
1.963 V, lag 3 and no order error. Only the slowest slew tried, 1.8 mV/us, keeps the ss
overshoot within 10 mV of that static peak. Faster supply steps with tt or ss devices were
not run on the whole line, so `switch_stress` is not shown for them.

## Performance

Limits are those of the specification, and of the project's own rows where marked. Margin is
the distance to the nearest limit. Mismatch rows give three sigma of 20 fixed-seed samples
about the mean, at tt. A stretch row is printed and gates nothing. Rows not measured in the
run: none.

| row | where | limit | figure | unit | margin | source | bench |
|---|---|---|---|---|---|---|---|
| function_typ | tt | at most 0 | 0 | samples | 0 | schematic, extracted array | `line` |
| delay | tt | exactly 3 | 3 | periods | 0 | schematic, extracted array | `line` |
| delay | ss_cold | exactly 3 | 3 | periods | 0 | schematic, extracted array | `line` |
| delay | ff_hot | exactly 3 | 3 | periods | 0 | schematic, extracted array | `line` |
| sample_order | tt | at most 0 | 0 | samples | 0 | schematic, extracted array | `line` |
| sample_order | ss_cold | at most 0 | 0 | samples | 0 | schematic, extracted array | `line` |
| sample_order | ff_hot | at most 0 | 0 | samples | 0 | schematic, extracted array | `line` |
| switch_stress | tt | at most 1.98 | 1.909 | V | 0.0706 | schematic, extracted array | `line` |
| switch_stress | ss_cold | at most 1.98 | 1.72 | V | 0.26 | schematic, extracted array | `line` |
| switch_stress | ff_hot | at most 1.98 | 1.95 | V | 0.0301 | schematic, extracted array | `line` |
| sfdr | tt fin_bin=31 vin_pp=0.4 | at least 50 | 76.49 | dBc | 26.5 | schematic, extracted array | `sfdr` |
| sfdr | ss_cold fin_bin=31 vin_pp=0.4 | at least 50 | 77.44 | dBc | 27.4 | schematic, extracted array | `sfdr` |
| sfdr | ff_hot fin_bin=31 vin_pp=0.4 | at least 50 | 74.65 | dBc | 24.7 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | tt fin_bin=31 vin_pp=0.6 | at least 56 | 73.77 | dBc | 17.8 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | ss_cold fin_bin=31 vin_pp=0.6 | at least 56 | 73.09 | dBc | 17.1 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | ff_hot fin_bin=31 vin_pp=0.6 | at least 56 | 75.32 | dBc | 19.3 | schematic, extracted array | `sfdr` |
| offset | tt, 3sigma of 20 samples | within 3 | -0.7524 to 0.5923 | mV | 2.25 | schematic, extracted array | `mismatch` |
| gain_spread | tt, 3sigma of 20 samples | within 0.5 | -0.04706 to 0.02933 | % | 0.453 | schematic, extracted array | `mismatch` |
| droop | tt temp=85 | at most 0.5 | 0.1211 | mV | 0.379 | schematic, extracted array | `droop` |
| droop | ss_cold temp=85 | at most 0.5 | 0.2322 | mV | 0.268 | schematic, extracted array | `droop` |
| droop | ff_hot temp=85 | at most 0.5 | 0.1287 | mV | 0.371 | schematic, extracted array | `droop` |
| noise | tt | at most 400 | 297 | uV rms | 103 | schematic, extracted array | `noise` |
| power | tt | at most 5 | 1.855 | mW | 3.14 | schematic, extracted array | `line` |
| power_low (stretch) | tt | at most 3 | 1.855 | mW | 1.14 | schematic, extracted array | `line` |
| bias_loop_stability | tt vdd=1.98 | at least 45 | 87.69 | degrees | 42.7 | schematic | `bias` |
| bias_loop_stability | ss_cold vdd=1.98 | at least 45 | 87.58 | degrees | 42.6 | schematic | `bias` |
| bias_loop_stability | ff_hot vdd=1.98 | at least 45 | 87.6 | degrees | 42.6 | schematic | `bias` |
| bias_startup | tt ramp_us=1 | at most 5 | 0.9019 | us | 4.1 | schematic | `bias` |
| bias_startup | tt ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| bias_startup | ss_cold ramp_us=1 | at most 5 | 0.7822 | us | 4.22 | schematic | `bias` |
| bias_startup | ss_cold ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| bias_startup | ff_hot ramp_us=1 | at most 5 | 0.195 | us | 4.8 | schematic | `bias` |
| bias_startup | ff_hot ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| model_agreement | tt fin_bin=7 vin_pp=0.6 | at most 3 | 1.81 | dB | 1.19 | model against the line (schematic, extracted array) | `model` |
| logic_bench | tt | at most 0 | 0 | checks | 0 | RTL and model (Icarus) | `logic` |
| logic_reset | tt | at most 0 | 0 | bits | 0 | RTL and model (Icarus) | `logic` |
| flow_violations | tt | at most 0 | 0 | violations | 0 | routed ring (OpenROAD) | `flow` |
| setup_slack | tt | at least 0 | 1.8 | ns | 1.8 | routed ring (OpenROAD) | `flow` |
| hold_slack | tt | at least 0 | 0.1202 | ns | 0.12 | routed ring (OpenROAD) | `flow` |
| sfdr_skewed_ring | tt fin_bin=31 vin_pp=0.4 | at least 50 | 74.4 | dBc | 24.4 | schematic, extracted array | `sfdr_skew` |
| sfdr_skewed_ring | ss_cold fin_bin=31 vin_pp=0.4 | at least 50 | 75.9 | dBc | 25.9 | schematic, extracted array | `sfdr_skew` |
| sfdr_skewed_ring | ff_hot fin_bin=31 vin_pp=0.4 | at least 50 | 73.52 | dBc | 23.5 | schematic, extracted array | `sfdr_skew` |
| track_settling | tt | at most 250 | 240.3 | ps | 9.66 | schematic, extracted array | `track` |
| array_gain_spread | tt, 3sigma of 20 samples | within 0.5 | -0.01728 to -0.005057 | % | 0.483 | extracted | `array` |

![Output spectrum at bin 31](datasheet_spectrum.png)

The output spectrum of the `sfdr` run at tt, 0.4 Vpp at bin 31 of 64, without a window:
SFDR 76.5 dBc, largest spur at bin 16.

![Delayed samples against the input](datasheet_samples.png)

The `line` run at tt: each output sample, divided by the fitted gain of 0.823,
lies on the input taken three clock edges earlier.

## Model

`model/secdl_model.sv` is a real-number SystemVerilog model of the whole line, with the
ring's RTL picking the cell. It tracks through a first-order time constant that depends on
the input, holds the value at the fitted sampling instant, and reads it out through each
cell's gain, offset, share of the previous output, share of its own previous sample and
droop per extra held period, with a common cubic term. The `model` bench fits every
parameter from transistor runs that it makes itself at tt and compares the model with the
transistor line on a 0.6 Vpp sine at bin 7.

| figure | value |
|---|---|
| transistor SFDR, bin 7, 0.6 Vpp | 72.55 dBc |
| model SFDR, bin 7, 0.6 Vpp | 70.74 dBc |
| difference (`model_agreement`, at most 3 dB) | 1.81 dB |
| model SFDR, bin 31, 0.4 Vpp | 72.29 dBc |
| model SFDR, bin 31, 0.6 Vpp | 70.30 dBc |
| track time constant at u = 0 (`tau0`) | 238.9 ps |
| cubic term (`a3`) | -1.2716 %/V^2 |

| cell | gain | offset (mV) | share of previous output (%) | share of own previous sample (%) | droop per extra period (mV) |
|---|---|---|---|---|---|
| 0 | 0.82546 | -0.047 | -0.759 | -0.016 | -0.0373 |
| 1 | 0.82568 | -0.032 | -0.806 | -0.016 | -0.0071 |
| 2 | 0.82544 | -0.002 | -0.757 | -0.016 | -0.0123 |
| 3 | 0.82554 | 0.023 | -0.770 | -0.016 | -0.0330 |

The cubic term comes from a slow full-scale ramp alone, and the share of a cell's own
previous sample is fitted as one value for all cells. At bin 7 the transistors' largest spur
and the model's are both the third harmonic (bin 21), and they agree in magnitude but not in
phase: the transistors' harmonic behaves mostly as a cubic of the previous output, which a
ramp cannot tell from one of the present sample (see the design notes, under Model). The
model therefore puts the third harmonic at bin 31 higher than the transistors do (its
70.3 dBc at 0.6 Vpp against the `sfdr_wide` figure at tt above).

![SFDR against amplitude](datasheet_sfdr_amplitude.png)

SFDR against amplitude at bin 31, from the model fitted at tt. These records are too long
for the transistor benches, so they come from the model alone. The largest spur lies at bin 16 from 0.05 to 0.35 Vpp, at bin 1 from 0.4 to 0.5 Vpp and at bin 29 from 0.55 to 0.8 Vpp.

## Layout

![Hold array](hold_array_layout.png)

The four-cell hold array, eight 1 pF MIM capacitors as 32 units in common centroid inside a
ring of dummies (metal3, metal4 and capm as outlines). It passes the kit's DRC and LVS in
the `signoff run signoff/hold_array.toml` named above, and the line benches simulate its
extraction.
