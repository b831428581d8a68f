<!-- doc/datasheet.md is generated from doc/datasheet.md.in by doc/datasheet.py (make datasheet); edit those two -->
# secdl datasheet

secdl is a differential sampled-analog delay line, a hard macro on SKY130. Every sample taken
at 200 MS/s appears at the output exactly three clock periods later. Four cells rotate, each
with capacitor-bootstrapped input switches and 1 pF MIM hold capacitors per side, sampled on
the capacitors' hold nodes (bottom-plate sampling). One global switch per side, opened from
the clock through a single path, freezes most of the held charge, and each cell's own clamp,
released from the same path, freezes the rest, so the cell-select ring's skew barely reaches
the sampling instant. The output drives the gate load of the four-input adders of the next
stage of a radix-4 pipeline analog FFT.

Every figure on this page comes from the `signoff run` of commit 2e51503 that finished at
2026-12-21 18:20 UTC (verdict SIGNOFF PASS), and from the `signoff run signoff/hold_array.toml`
of the same commit that finished at 2026-12-21 18:04 UTC (SIGNOFF PASS), unless another run
is named. The line was simulated with every analog block on transistors in ngspice: the hold
array from its Magic extraction (capacitance only), the other blocks from their schematics
with estimated junction and wire loads.

## Pins

| pin | direction | function |
|---|---|---|
| `in_p`, `in_n` | analog input | differential input, 0.9 V common mode, 0.6 Vpp differential full scale |
| `out_p`, `out_n` | analog output | differential output, three periods late, 1.04 V common mode at tt |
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
The ring resets to `0001` and rotates upward. The input is sampled 270 ps
after the rising clock edge at tt (the sampling delay fitted by the `line` bench), and the
sample is valid at the output from the next read phase's settling until the clock edge three
periods after it was taken. The measurement reads each output 200 ps before the clock edge.

The input must stay steady until the tracking cell's own clamp opens. The global switches
open as `smpb` rises, but until the cell's `bpb` rises its hold node stays joined to the
side's shared node, whose capacitance keeps taking charge from the hold capacitor while the
input switch still tracks, so a change of the input in that time still enters the sample in
part. An input that changes once a period, such as the output of a previous sampled stage,
must therefore hold its level until that clamp has opened. `smpb` crosses half the supply
0.44, 0.60 and 0.36 ns after the rising clock
edge at tt, ss_cold and ff_hot (the mean over the counted edges of each corner's `line` run).
The clamp is released from `smpb` through three sensing stages and the cell's clamp gates, so
it opens later still; no run records its edge, and this page gives no time for it.

## Reset and start of operation

While `rst_n` is low every hold node is clamped, every cell tracks the input in the clock-low
half, and the follower gates float low, so both outputs sit near vss (`out_p`
17.0 mV and `out_n` 17.0 mV at tt). After release the output
common mode comes within 5 mV of its final 1.040 V in 111 ns,
and the read level `vrd` within 1 mV of its final 0.724 V in 86 ns,
because each read dumps charge into it. Both move the common mode. Every bench discards the
first eight output samples after release, the first of them taken at the first clock edge
after release, so the first counted samples still see the last of the common-mode settling,
while every row is taken on the differential output. These figures come from the `line` run
at tt, read at the end of each read phase.

## Supply steps

When the supply steps up from 1.8 to 1.98 V, `vhold` follows vdd until the replica loop's
amplifier (5 uA into 1.8 pF on `vg`) has moved `vg` to its new level, and the `smpb` edge
kicks the hold nodes above `vhold` meanwhile. At a static supply `vhold` stays at or below
its level at 1.98 V at every corner (the `vhold_peak` row). The figures below come from the
last `make supply_step` (the bias block alone, schematic, supply stepped from 1.8 to 1.98 V)
and are the peak of `vhold` above the level it settles at, in mV.

| slew (V/us) | 18 | 3.6 | 1.8 | 0.9 | 0.6 | 0.36 | 0.18 | 0.036 | 0.0018 |
|---|---|---|---|---|---|---|---|---|---|
| ff, 85 C | 37.2 | 31.4 | 24.0 | 16.6 | 12.5 | 8.1 | 3.4 | 0.1 | 0.0 |
| tt, 27 C | 71.0 | 62.0 | 48.7 | 34.4 | 26.9 | 18.9 | 10.6 | 0.8 | 0.0 |
| ss, -40 C | 169.2 | 165.7 | 157.6 | 131.8 | 108.6 | 84.3 | 58.9 | 24.1 | 3.1 |

With ff devices at 85 C, where `switch_stress` leaves about 30 mV to the 1.98 V limit
(see Performance), a step no faster than 1.8 V/us keeps the overshoot inside that margin.
With ss devices at -40 C the amplifier starts railed at 1.8 V and must slew `vg` down, so
the overshoot is larger. The stress with tt or ss devices at 1.98 V has not been run on the
whole line with this bias block, so no slew is stated for them.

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
| switch_stress | tt | at most 1.98 | 1.859 | V | 0.121 | schematic, extracted array | `line` |
| switch_stress | ss_cold | at most 1.98 | 1.723 | V | 0.257 | schematic, extracted array | `line` |
| switch_stress | ff_hot | at most 1.98 | 1.95 | V | 0.0304 | schematic, extracted array | `line` |
| sfdr | tt fin_bin=31 vin_pp=0.4 | at least 50 | 76.43 | dBc | 26.4 | schematic, extracted array | `sfdr` |
| sfdr | ss_cold fin_bin=31 vin_pp=0.4 | at least 50 | 78.55 | dBc | 28.5 | schematic, extracted array | `sfdr` |
| sfdr | ff_hot fin_bin=31 vin_pp=0.4 | at least 50 | 74.54 | dBc | 24.5 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | tt fin_bin=31 vin_pp=0.6 | at least 56 | 76.47 | dBc | 20.5 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | ss_cold fin_bin=31 vin_pp=0.6 | at least 56 | 77.49 | dBc | 21.5 | schematic, extracted array | `sfdr` |
| sfdr_wide (stretch) | ff_hot fin_bin=31 vin_pp=0.6 | at least 56 | 74.25 | dBc | 18.2 | schematic, extracted array | `sfdr` |
| offset | tt, 3sigma of 20 samples | within 3 | -0.859 to 0.7711 | mV | 2.14 | schematic, extracted array | `mismatch` |
| gain_spread | tt, 3sigma of 20 samples | within 0.5 | -0.0328 to 0.01328 | % | 0.467 | schematic, extracted array | `mismatch` |
| droop | tt temp=85 | at most 0.5 | 0.1543 | mV | 0.346 | schematic, extracted array | `droop` |
| droop | ss_cold temp=85 | at most 0.5 | 0.231 | mV | 0.269 | schematic, extracted array | `droop` |
| droop | ff_hot temp=85 | at most 0.5 | 0.1282 | mV | 0.372 | schematic, extracted array | `droop` |
| noise | tt | at most 400 | 311.8 | uV rms | 88.2 | schematic, extracted array | `noise` |
| power | tt | at most 5 | 2.114 | mW | 2.89 | schematic, extracted array | `line` |
| power_low (stretch) | tt | at most 3 | 2.114 | mW | 0.886 | schematic, extracted array | `line` |
| bias_loop_stability | tt vdd=1.98 | at least 45 | 85.75 | degrees | 40.7 | schematic | `bias` |
| bias_loop_stability | ss_cold vdd=1.98 | at least 45 | 85.41 | degrees | 40.4 | schematic | `bias` |
| bias_loop_stability | ff_hot vdd=1.98 | at least 45 | 85.99 | degrees | 41 | schematic | `bias` |
| bias_startup | tt ramp_us=1 | at most 5 | 0.4418 | us | 4.56 | schematic | `bias` |
| bias_startup | tt ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| bias_startup | ss_cold ramp_us=1 | at most 5 | 0.7923 | us | 4.21 | schematic | `bias` |
| bias_startup | ss_cold ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| bias_startup | ff_hot ramp_us=1 | at most 5 | 0.165 | us | 4.83 | schematic | `bias` |
| bias_startup | ff_hot ramp_us=100 | at most 5 | 0 | us | 5 | schematic | `bias` |
| model_agreement | tt fin_bin=7 vin_pp=0.6 | at most 3 | 0.11 | dB | 2.89 | model against the line (schematic, extracted array) | `model` |
| logic_bench | tt | at most 0 | 0 | checks | 0 | RTL and model (Icarus) | `logic` |
| logic_reset | tt | at most 0 | 0 | bits | 0 | RTL and model (Icarus) | `logic` |
| flow_violations | tt | at most 0 | 0 | violations | 0 | routed ring (OpenROAD) | `flow` |
| setup_slack | tt | at least 0 | 1.8 | ns | 1.8 | routed ring (OpenROAD) | `flow` |
| hold_slack | tt | at least 0 | 0.1202 | ns | 0.12 | routed ring (OpenROAD) | `flow` |
| sfdr_skewed_ring | tt fin_bin=31 vin_pp=0.4 | at least 50 | 76.37 | dBc | 26.4 | schematic, extracted array | `sfdr_skew` |
| sfdr_skewed_ring | ss_cold fin_bin=31 vin_pp=0.4 | at least 50 | 78.83 | dBc | 28.8 | schematic, extracted array | `sfdr_skew` |
| sfdr_skewed_ring | ff_hot fin_bin=31 vin_pp=0.4 | at least 50 | 73.74 | dBc | 23.7 | schematic, extracted array | `sfdr_skew` |
| track_settling | tt | at most 250 | 244.4 | ps | 5.59 | schematic, extracted array | `track` |
| third_order | tt fin_bin=7 vin_pp=0.6 | within 0.5 | -0.2838 | %/V^2 | 0.216 | schematic, extracted array | `model` |
| vhold_peak | tt | at most 1.83 | 1.744 | V | 0.0857 | schematic | `bias` |
| vhold_peak | ss_cold | at most 1.83 | 1.801 | V | 0.0288 | schematic | `bias` |
| vhold_peak | ff_hot | at most 1.83 | 1.69 | V | 0.14 | schematic | `bias` |
| switch_stress_ff_cold | ff_hot temp=-40 | at most 1.98 | 1.962 | V | 0.0184 | schematic, extracted array | `line` |
| array_gain_spread | tt, 3sigma of 20 samples | within 0.5 | -0.01728 to -0.005057 | % | 0.483 | extracted | `array` |

![Output spectrum at bin 31](datasheet_spectrum.png)

The output spectrum of the `sfdr` run at tt, 0.4 Vpp at bin 31 of 64, without a window:
SFDR 76.4 dBc, largest spur at bin 15.

![Delayed samples against the input](datasheet_samples.png)

The `line` run at tt: each output sample, divided by the fitted gain of 0.826,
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
| transistor SFDR, bin 7, 0.6 Vpp | 80.00 dBc |
| model SFDR, bin 7, 0.6 Vpp | 80.12 dBc |
| difference (`model_agreement`, at most 3 dB) | 0.11 dB |
| model SFDR, bin 31, 0.4 Vpp | 73.84 dBc |
| model SFDR, bin 31, 0.6 Vpp | 70.32 dBc |
| track time constant at u = 0 (`tau0`) | 242.4 ps |
| cubic term (`a3`) | -0.2838 %/V^2 |

| cell | gain | offset (mV) | share of previous output (%) | share of own previous sample (%) | droop per extra period (mV) |
|---|---|---|---|---|---|
| 0 | 0.82697 | -0.056 | -0.042 | -0.003 | -0.0270 |
| 1 | 0.82714 | -0.052 | -0.066 | -0.003 | -0.0230 |
| 2 | 0.82709 | -0.052 | -0.063 | -0.003 | 0.0015 |
| 3 | 0.82711 | -0.003 | -0.051 | -0.003 | -0.0033 |

The cubic term comes from a slow full-scale ramp alone, and the share of a cell's own
previous sample is fitted as one value for all cells. At bin 7 the transistors' largest spur
lies at bin 16 and the model's at bin 16.
At bin 31 the model's largest spur is the second harmonic (bin 2), from the linear term of
its track time constant, which the differential transistor line shows far weaker, so the
model's bin-31 figures lie below the transistors' (its 70.3
dBc at 0.6 Vpp against the `sfdr_wide` figure at tt above; see the design notes, under Model).

![SFDR against amplitude](datasheet_sfdr_amplitude.png)

SFDR against amplitude at bin 31, from the model fitted at tt. These records are too long
for the transistor benches, so they come from the model alone. The largest spur lies at bin 16 from 0.05 to 0.3 Vpp and at bin 2 from 0.35 to 0.8 Vpp.

## Layout

![Hold array](hold_array_layout.png)

The four-cell hold array, eight 1 pF MIM capacitors as 32 units in common centroid inside a
ring of dummies (metal3, metal4 and capm as outlines). It passes the kit's DRC and LVS in
the `signoff run signoff/hold_array.toml` named above, and the line benches simulate its
extraction.
