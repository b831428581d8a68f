# secdl design notes

secdl is built from six analog blocks, each a hand-written SPICE subcircuit in `circuit/`,
and one piece of logic, the cell-select ring in `rtl/`. The rows at every corner are in the
datasheet.

## Blocks

| block | file | content |
|---|---|---|
| bootstrap switch | `circuit/bootstrap_switch.spice` | 24 um NMOS switch, 10 x 10 um bootstrap MIM, protected discharge path; its logic runs between `vlow` and `vhold` |
| hold array | `circuit/hold_array.spice`, drawn by `layout/hold_array.tcl` | eight 1 pF MIMs as 32 units in common centroid, every cell with the same neighbours, vss shields between all units, tracks and phase buses, a dummy ring, 40 um cell and 120 um global clamp PMOS, low-threshold read NMOS to `vrd` |
| read mux | `circuit/read_mux.spice` | transmission gates from each hold node to the follower gates, `gp` to `gn` reset gate |
| follower | `circuit/follower.spice` | `nfet_01v8_lvt` followers in deep n-well at 160 uA, cascode sinks, 270 fF output MIMs, a transmission gate that shorts the outputs during the reset |
| non-overlap generator | `circuit/nonoverlap.spice` | delay-line gap, latched clamp release, cross-coupled track and read gates per cell, reset from fixed taps |
| bias | `circuit/bias.spice` | wide-swing cascode mirrors from `ibias` with a start-up device, `vrd` diode, `vhold` clamp on a replica loop, `vlow` rail |
| core | `circuit/secdl_core.spice` | the macro: ring bridges, `buf_2` drivers, the six blocks and estimated wire loads outside the array |
| ring | `rtl/ring.sv` | four-state one-hot ring, rotating upward from `0001` |

Cell k tracks while `sel[k]` is high and is read while `sel[k+3 mod 4]` is high. At each
rising clock edge `smpb` rises first and opens the global switches, which freeze most of
the held charge. The tracking cell's track request is latched while `smpb` is high, so its
own clamp, which freezes the rest, opens only after `smpb` has risen, from the same clock
path, and its `trk` falls after the clamp. The read gate of the cell that was read opens,
`gp` and `gn` are shorted from the tenth to the twenty-third stage of the delay line, and
the next cell's read gate closes after the short. The cell that was read is clamped before
its input switch closes.

The follower outputs are shorted together with the gates. A reset of the gates alone ended
while the outputs were still slewing toward the common mode, and the followers' gate-source
capacitance then left a cubic of the previous output on the floating gates, which set the
line's third-order term. The long reset lets the outputs settle at ss_cold, where the output
short conducts weakly (see Design failures, under Previous output's cube left on
the follower gates).

The hold nodes clamp to `vhold`. A 400 uA PMOS feed from vdd supplies it and a PMOS
follower clamps it to 1.9 times `vz`, an NMOS diode biased near its
zero-temperature-coefficient current, so the clamp level does not rise at the cold end. An
amplifier sets the follower's gate on a replica (a twentieth of the feed into a clamp of
15 um against the main clamp's 320 um) and never sees `vhold` itself. Its divider draws about
2.4 uA, an eighth of the replica feed, so the loop takes over as soon as the supply leaves
the feed some 10 mV, and `vhold` never rises above its level at 1.98 V. In the `bias` testbench at 1.98 V, `vhold` sits at 1.690 V (ff,
85 C), 1.744 V (tt, 27 C) and 1.801 V (ss, -40 C), and the clamp also regulates at tt's
1.8 V (1.741 V). Where the supply is too low for the clamp, `vhold` follows vdd (1.620 V at
ss_cold), and the supply sweep finds its highest value at 1.98 V at every corner. The `smpb` edge lifts the hold nodes about 0.15 V above `vhold`, so
this keeps them inside the 1.98 V stress limit. `vrd` comes from an NMOS diode fed with
20 uA and is highest with slow devices (0.739 V at ss, -40 C). `vlow` sits about 20 mV
above vss at rest, from a feed into a poly resistor. The switch logic and the `trk` drivers run between
`vlow` and `vhold`, so no node kicked by an edge passes a rail by more than the limit
allows. In the core the hold array's `vdd` pin (its wells and global clamp sources) is tied
to `vhold`. The layout of the array is described in the document Hold array layout, under Floorplan.

## Benches

The benches are plain ngspice decks in `benches/`. Each feeds the input from a 100 ohm
differential source at 0.9 V common mode, loads each output with four `nfet_01v8` adder
inputs (W/L = 20), takes the supply from `{vdd}`, holds `rst_n` low for at least two
periods and discards its first eight output samples. The post scripts use the measurement
package `secdl_meas`, which reads each output 200 ps before the clock edge.

| bench | stimulus | figures | CPU time per run |
|---|---|---|---|
| `line` | ramp, 0.6 Vpp bin-8 sine, full-scale steps, 263 ns | `lag_periods`, `order_errors`, `gain`, `sampling_delay_ps`, `stress_v`, `power_mw`, `carry_over_pct`, `carry_over_spread_pct` | 5.0 min |
| `sfdr` | coherent sine at `{fin_bin}` of 64, 369 ns | `sfdr_dbc`, `spur_bin`, `hd3_dbc` | 7.6 min |
| `sfdr_skew` | as `sfdr`, ring outputs 7, 20 and 13 ps late | as `sfdr` | 7.7 min |
| `mismatch` | two dc levels, each cell's second sample of each counted, 109 ns | `offset_mv`, `gain_spread_pct` | 2.4 min a sample |
| `droop` | dc at plus and minus full scale, clock stopped for three periods twice | `droop_mv` | 3.5 min |
| `noise` | `.noise` in the track, read and reset states, the track state as the differential held charge | `noise_uv` and its parts | under 10 s |
| `array` | the extracted hold array alone, two levels per cell | `gain_spread_pct` | under 10 s |
| `track` | one differential cell alone, stepped to -0.3, 0 and +0.3 V while it tracks | `tau_neg_ps`, `tau_mid_ps`, `tau_pos_ps`, `track_tau_ps` | 30 s |
| `bias` | the bias block alone: loop gain from an ac run, supply ramp of `{ramp_us}`, 1 uA bias step, 200 uA load steps on `vhold`, dc supply sweep from 1.62 to 1.98 V | `phase_margin_deg`, `startup_us`, `vhold_v`, `vhold_peak_v`, `vhold_peak_vdd_v`, `loop_overshoot_mv`, `dip_mv`, `load_shift_mv` | 1 to 4 s |
| `model` (command) | a `line` run, a slow ramp, a bin-7 sine, a clock stall and the `track` step, then the fitted model | `sfdr_error_db`, both SFDRs, the fitted parameters | 25.6 min (10.0 min wall) |
| `logic` (command) | the ring's reset test and the self-checking testbench around the model, in Icarus | `bench_failures`, `reset_unknowns` | 5 s |
| `flow` (command) | the ring through the stock OpenROAD flow on sky130hd | `route_violations`, `setup_slack_ns`, `hold_slack_ns` | 2.4 min |
| `supply_step` (`make supply_step`) | the bias block alone, supply stepped from 1.8 to 1.98 V | `overshoot_mv` | 3 s a run |
| `carry` (`make carry`) | levels from -0.3 to +0.3 V, each followed by two zero inputs, 260 ns | `carry_pct`, `carry_cubic_pct_per_v2`, `memory_pct` | 6 min |

The `track` testbench drives one cell's phases from sources with 50 ps edges through 100 ohm,
its `trk` through a copy of the generator's driver, and reads the time constant from the
differential x node between 20 % and 2 % of the step (tau = (t2 - t20) / ln 10). It prints
no figure where x ends more than 3 mV from the input, as for a switch that never turns on.

The `carry` testbench runs the whole line with thirteen levels from -0.3 to +0.3 V, each
followed by two zero inputs, so that every cell reads zero inputs after a level. The outputs
whose own input was zero are fitted as an offset per cell plus c p + c3 p^3 of the previous
output p and m times the cell's own previous input. c3 is the part of the line's
third-order term that the read path carries over from one sample to the next, referred to
the output. It runs outside CI, through `make carry` at the three locked corners, because the
`third_order` row on the model bench already holds the whole term.

The `bias` testbench feeds the bias block alone from a PMOS mirror, with no input or clock.
The loop gain of the `vhold` replica loop is found without opening it. An ac current into
`vz`, the amplifier's reference input, gives H = v(vdiv) / v(vz) = T / (1 + T), so
T = H / (1 - H). A phase margin is printed only where the loop regulates in the operating
point (`vdiv` within 5 mV of `vz`, a loop gain above one at 1 Hz and the full bench current),
which rules out ss_cold at 1.62 V, where the amplifier rails. The locked row takes it at
1.98 V. At tt and 1.8 V the loop regulates, with 29.1 dB of loop gain and a margin of
89.6 degrees. A dc sweep of the supply from 1.62 to 1.98 V in 5 mV steps prints the highest
`vhold` and the supply where it occurs, and prints nothing where the reference branch is
short of the bench current at any point of the sweep. The start-up time is taken from the
end of the supply ramp until `vbn`, `vbc`, `vrd`, `vhold` and `vlow` stay within 1 % of their
levels at the end of a long transient. It is zero where they settle with the supply, and no
figure is printed where the reference branch does not carry `ibias` within 5 % at the end.
With the start-up device's gate tied to ground in a scratch copy, every ramp run ended with
the reference branch dead and printed no figure.
CPU times were read with `time` on `signoff sim` runs at tt, two at once beside two other
simulations on this 8-core machine (`sfdr` at 0.4 Vpp, `droop` at 85 C, `mismatch` with two
samples); they vary with the corner. The decks use ngspice's KLU solver, which took about a
third less CPU time than the default sparse solver on the same `mismatch` sample, with the
same outputs within 0.03 mV.
A whole clean-clone run of `.ci/run` is timed in the README, under CI.

`stress_v` is the largest gate-source or gate-drain voltage of every device in the eight
bootstrap switches and every device on x and h, from reset release on. The `line` deck
starts with hold nodes set apart by `.ic`, as after a long reset, to show that the reset
state clamps them. An output sample counts as out of order when it lies more than 30 mV
from the fitted line through the input three periods earlier, or nearer the place of the
input one period earlier or later, which is where a slipped or swapped cell puts it. The
input is taken at the fitted sampling delay after each clock edge (0 to 1 ns).

The carry-over figures of `line` come from a fit, for each cell, of `y[n] = g u[n-3] + c
y[n-1] + m u[n-7] + o` over the counted samples. Here c is the share of the previous output
sample, read out of the preceding cell through the follower gates, that stays in the next
one, and m is the share of the cell's own previous sample. `carry_over_pct` is the mean of
c over the four cells and `carry_over_spread_pct` the largest minus the smallest, both in
percent of the previous sample. On the ramp and the sine a carry-over c looks like a
sampling instant -c periods later, so the sampling delay is fitted again together with c.
The steps after 200 ns give every cell one sample just after the previous output changed
sign and one just after its own previous sample did. A record that leaves a cell's
carry-over undetermined stops the post script with an error instead of giving a figure. A
line with order errors gets no carry-over figures, and the post script says so on its
error output. The `line.py --print` table lists g, c with its standard error, and m for
each cell.

Four faults are planted in copies of the project by `signoff run`:

| fault | patch | caught by |
|---|---|---|
| two cells' read gates crossed in the non-overlap generator | `tests/faults/crossed_read.patch` | `function_typ` |
| the bootstrap capacitor drawn 5 um square, a quarter of its area | `tests/faults/small_bootstrap.patch` | `track_settling` |
| the ring rotating downward | `tests/faults/ring_downward.patch` | `logic_bench` |
| one capacitor unit of the drawn array moved to another cell | `tests/faults/moved_unit.patch` | LVS of the hold array |

The quarter-size bootstrap capacitor is the circuit fault that moves the model. In one run
of `make model` at tt on a patched copy, the fitted track time constant tau0 rose from
238.9 to 968.2 ps and tau2 from 7.3 to 828.7 ps/V^2, and the slow ramp's cubic term went
from -1.27 to -49.0 %/V^2. The transistors' SFDR at bin 7 and 0.6 Vpp fell from 72.55 to
45.76 dBc and the model's to 20.27 dBc, so `model_agreement` missed by 25.5 dB. The fault is
caught by `track_settling` at tt (1062.8 ps against 250 ps), which takes 30 s, so the model
bench is not rerun for it.

## Model

`model/secdl_model.sv` is a real-number model of the whole line, with `rtl/ring.sv`
picking the cell as in the circuit. With cell k sampling at edge n and u the differential
input it reads:

    track:  dv/dt = (u(t) - v) / tau(u),     tau(u) = tau0 + tau1 u + tau2 u^2
    held:   q[n] = v at delay_s after the edge
    read:   y[n+3] = g[k] (q[n] + a3 q[n]^3) + o[k] + c[k] y[n+2] + m[k] q[n-4] + p d[k]

where p counts the periods held beyond the two of steady operation. A cell tracks for one
period, from the sampling instant of the cell before it to its own, starting at the value
it last held. The track is solved in 5 ps steps, exactly for an input that moves linearly
within a step, and a read-out takes effect at the sampling instant of the edge that starts
the read. The model freezes each sample at the one instant delay_s after its edge, so it
does not show the share of an input change that still enters the transistors' sample after
it, before the cell's own clamp opens. Every parameter comes from a file (`+secdl_params`)
that the `model` bench writes, and the model stops on a missing, repeated or garbled one.

The `model` bench (`model/run.py`) runs five transistor simulations side by side at the
corner it is given, one thread each, through the configuration's own netlists:

| run | deck | parameters |
|---|---|---|
| the `line` stimulus | `benches/line.sp` | g, c and o per cell, the common memory m, the sampling delay |
| a slow ramp, -0.3 to +0.3 V over 52 periods | `benches/ramp.sp` | a3 |
| one cell stepped while it tracks | `benches/track.sp` | tau0, tau1, tau2 |
| a clock stall at the corner's temperature | `benches/droop.sp` | d per cell |
| a coherent sine at `{fin_bin}` and `{vin_pp}` | `benches/sfdr_body.inc` | none; it is the reference |

The line fit solves `y[n] = g (u + a3' u^3) + c y[n-1] + m u[n-7] + k u''[n] + o` per cell,
with m, a3' and k common, where u'' is the input's curvature at the sampling instant. The
curvature term stands for the second pole of the track, which a single time constant does
not give, and a3' keeps the cubic out of the linear terms. Neither goes into the model. The
own-cell memory is fitted as one common value, because the line record does not fix it per
cell. The model's delay is the line's fitted sampling delay plus tau0, because the model's
own track lags by that much.

a3 comes from the slow ramp alone, as a per-cell gain and offset with one common cubic. On a
ramp the previous output is the present one less one step, so carry-over and memory only
scale each cell's gain and shift its offset. The counted samples start one rotation into the
ramp, 119 ns after reset release, because `vrd` settles for about 100 ns and a drift during a
ramp reads as a bend. A falling ramp gave the same a3 within 0.006 %/V^2.

At tt the transistors and the model both have their largest spur at bin 16, where the cells'
offset differences fall (-80.00 and -80.12 dBc at bin 7 and 0.6 Vpp), and the third harmonic
at bin 21 lies at -89.5 dBc on the transistors and -82.8 dBc in the model. Before the read
reset was lengthened, a cube of the previous output set that harmonic at about -73 dBc, and
the ramp's a3 could not tell it from a cube of the present sample, so the two harmonics
agreed in magnitude but not in phase (see Design failures, under Previous
output's cube left on the follower gates).

At bin 31 the model's largest spur is the second harmonic at bin 2, from the linear term
tau1 of its track time constant, which the `track` testbench gives as -2.5 ps/V. With tau1
set to zero in a scratch copy of the fitted parameters, the model gave 76.43 dBc at 0.6 Vpp
and bin 31 against the transistors' 76.47 dBc, so its bin-31 figures in the datasheet lie
below the transistors' for that reason.

## Logic and flow

The ring has two testbenches in `tests/logic/`, run by `tests/logic/run.py`, which compiles
them in Icarus at every run. The reset test forces the ring's state unknown, clocks it,
asserts `rst_n` between edges and counts every output bit that is X or Z after reset and
over the following cycles. The self-checking testbench runs the model with the ring through
a reset, 37 edges, a reset asserted mid-run and 45 more edges. It checks one-hot at every
edge, the upward rotation from `0001`, and every output against the input taken three
periods earlier through the cell's gain, offset, cubic term, carry-over and memory from the
same parameter file as the model. It runs once with `tests/cases/model_nominal.txt` and once
with `tests/cases/model_spread.txt`, whose cells all differ, so that a sample read from the
wrong cell also fails.

The ring's hardened view goes through the stock OpenROAD flow on sky130hd by `flow/run.sh`,
with `CORNERS = slow fast` and the PDK's `ss_100C_1v60` and `ff_n40C_1v95` Liberty exported
by the script, because the platform sets neither list. `flow/constraint.sdc` gives a 5 ns
clock, 1 ns input and output delays, and the 5 % derate. The figures come from the flow's
final reports. `flow/corners.tcl` times the final layout again with one corner loaded at a
time, which agreed with the flow's two-corner figures within 1.2 ps. The circuit keeps the
ring as its `d_cosim` model.

## Crossed corners

The locked corners tie the slow process to low supply and cold, and the fast process to
high supply and heat. `make crossed` runs `line` and `sfdr` (0.4 Vpp) at the crossings that
the specification's ranges also allow, and the `bias` testbench at every corner, with the
configuration in `benches/corners/crossed.toml`, outside CI. Every figure below is from
the last `make crossed` (30.7 minutes and 173 CPU minutes on this machine), on the schematic
with the extracted hold array. That run predates the replica divider of item W1 and the
longer read reset of item W7 of the design review, and has not been repeated since.

| corner | process | vdd | temp | passives | order_errors | gain | stress_v | power | carry-over spread | sfdr |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 85 C | high | 0 | 0.836 | 1.720 V | 1.55 mW | 0.146 % | 76.69 dBc |
| ss_cold_high | ss | 1.98 V | -40 C | high | 0 | 0.842 | 1.954 V | 2.74 mW | 0.086 % | 76.39 dBc |
| ff_cold | ff | 1.98 V | -40 C | low | 0 | 0.811 | 1.961 V | 2.74 mW | 0.070 % | 75.56 dBc |
| ff_hot_low | ff | 1.62 V | 85 C | low | 0 | 0.803 | 1.738 V | 1.56 mW | 0.112 % | 74.42 dBc |
| ss_cold_fast_passives | ss | 1.62 V | -40 C | low | 0 | 0.805 | 1.733 V | 1.53 mW | 0.136 % | 77.65 dBc |
| ff_hot_slow_passives | ff | 1.98 V | 85 C | high | 0 | 0.840 | 1.932 V | 2.86 mW | 0.062 % | 76.03 dBc |
| sf | sf | 1.8 V | 27 C | typical | 0 | 0.824 | 1.804 V | 2.25 mW | 0.062 % | 76.09 dBc |
| fs | fs | 1.8 V | 27 C | typical | 0 | 0.825 | 1.929 V | 1.83 mW | 0.047 % | 76.46 dBc |

Every crossing gives lag 3 and meets the stress limit. Before the `vhold` clamp, `vhold`
sat at vdd wherever thresholds were high, and `stress_v` was 2.105 V at ss_cold_high and
2.128 V at ff_cold. At those two corners the power rose by 0.75 mW, because the 400 uA feed
now runs into the clamp, where the old rail sat at vdd and drew almost nothing. The cells'
shares of the previous output differ by more than 0.1 % at every corner with a 1.62 V
supply, which is listed with the ss_cold figure in `signoff/pending`. The `bias` testbench
gives `vhold` at 1.785 V (tt), 1.620 V (ss_cold) and 1.700 V (ff_hot), and at 1.68 to 1.80 V
wherever the supply is 1.98 V.

