# secdl

secdl is a differential sampled-analog delay line for SKY130, built as a hard macro. Every
sample taken at 200 MS/s comes out exactly three clock periods later. It is the last delay
of a radix-4 pipeline analog FFT in a software-defined radio receiver, so its outputs drive
the gate load of the next stage's four-input adders.

Four identical cells rotate. In each period one cell tracks the input, two hold and one is
read. Each cell samples through capacitor-bootstrapped NMOS switches onto 1 pF MIM
capacitors, and the charge is frozen on the capacitor's hold node (bottom-plate sampling).
The sampling instant is set by one global switch per side, opened from the clock through a
single path, so the ring's skew does not move it. A one-hot ring in SystemVerilog picks
the cell and a non-overlap generator forms the switch phases.

```
            +------------------ hold_array (4 cells x 2 sides, 1 pF each) ------------------+
 in_p/in_n  |  bootstrap_switch x8     x  ||  h     cell PMOS -- global PMOS (smpb) -- vdd   |
 ---------->|  in ----/ /---- x -------- MIM ------+---------------------------------------  |
            |                 |                    |                                         |
            |        read NMOS (rd) to vrd         +-- read_mux TG (rd/rdb) --> gp/gn        |
            +---------------------------------------------------------------|----------------+
                                                                            |  gp-gn reset (rst)
                                                                      follower (lvt, DNW) --> out_n/out_p
 clk, rst_n --> ring (d_cosim) --> buf_2 x4 --> nonoverlap --> smpb, trk, bpb, rd, rdb, rst
 ibias -------> bias --> vbn, vbc (follower sinks), vrd (read level)
```

## Pins

| pin | direction | function |
|---|---|---|
| `in_p`, `in_n` | input | differential input, 0.9 V common mode, 0.6 Vpp differential full scale |
| `out_p`, `out_n` | output | differential output, three periods late, about 1.0 V common mode at tt |
| `clk` | input | 200 MHz clock, rising edge samples |
| `rst_n` | input | asynchronous reset, active low; while it is low every hold node is clamped and every cell tracks the input in the clock-low half |
| `ibias` | input | 10 uA bias current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from the schematic (transistor netlists with estimated junction,
plate and wire capacitance); no layout is drawn yet and the model is not built yet. Limits
are the specification's. The last column names the run that made each figure; CI's own
run is `signoff run signoff/secdl.toml`.

| row | limit | figure | corner | from | run |
|---|---|---|---|---|---|
| function_typ | 0 samples out of order | 0 (lag 3, gain 0.893) | tt | schematic | a `signoff sim` run of `line` with default gmin and abstol, its waveform read by the present post script; the CI run with the present tolerances stops at 236 ns |
| delay | 3 periods | 3 | tt | schematic | the same `signoff sim` run |
| sample_order | 0 | 0 at tt; not measured at ss_cold and ff_hot | tt | schematic | the same run; the CI runs at ff_hot stop at 207 ns |
| switch_stress | at most 1.98 V | 1.962 V at tt, 2.124 V at ff_hot before its run stopped | tt, ff_hot | schematic | `signoff sim` at tt; CI run at ff_hot |
| power | at most 5 mW | 1.31 mW | tt | schematic | the same `signoff sim` run |
| power_low (stretch) | at most 3 mW | 1.31 mW | tt | schematic | the same run |
| noise | at most 400 uV rms | 308 uV rms (estimate from `.noise`) | tt | schematic | `signoff run` in CI |
| sfdr | at least 50 dBc | 30.1 dBc (0.4 Vpp, bin 31) | tt | schematic | a first `signoff run`, solver settings before the present ones |
| sfdr_wide (stretch) | at least 56 dBc | 35.2 dBc at tt, 26.3 dBc at ff_hot | tt, ff_hot | schematic | a `signoff run` with the present settings |
| offset | at most 3 mV, 3 sigma | -7.0 to 4.2 mV over 11 samples | tt | schematic | the same run, stopped after 11 of 20 samples |
| gain_spread | at most 0.5 %, 3 sigma | -3.8 to 3.5 % over 11 samples | tt | schematic | the same run |
| droop | at most 0.5 mV at 85 C | not measured | | | |
| model_agreement | at most 3 dB | not built | | | |

The noise estimate adds the read-state output noise integrated to 40 GHz (296 uV), the
sampled kT/C of both hold capacitors (83 uV) and the share of the reset noise left on the
follower gates after charge sharing with the cell (27 uV).

Rows not met, and every part not built yet, are listed with their reasons in
`signoff/pending`, which `make test` prints.

## Blocks

| block | file | content |
|---|---|---|
| bootstrap switch | `circuit/bootstrap_switch.spice` | 24 um NMOS switch, 10 x 10 um bootstrap MIM, protected discharge path, 16 devices |
| hold array | `circuit/hold_array.spice` | eight 1 pF MIMs, cell and global bottom-plate PMOS switches, read NMOS to `vrd` |
| read mux | `circuit/read_mux.spice` | transmission gates from each hold node to the follower gates, `gp` to `gn` reset gate |
| follower | `circuit/follower.spice` | `nfet_01v8_lvt` followers in deep n-well at 160 uA, cascode sinks, 270 fF output MIMs |
| non-overlap generator | `circuit/nonoverlap.spice` | delay-line gap, cross-coupled track and read gates per cell, reset pump |
| bias | `circuit/bias.spice` | wide-swing cascode mirrors from `ibias`, `vrd` diode with a PMOS decoupling capacitor |
| core | `circuit/secdl_core.spice` | the macro: ring bridges, `buf_2` drivers, the six blocks and estimated wire loads |
| ring | `rtl/ring.sv` | four-state one-hot ring, rotating upward from `0001` |

Cell k tracks while `sel[k]` is high and is read while `sel[k+3 mod 4]` is high. At each
rising clock edge `smpb` rises first (the sampling instant), the tracking cell's own
bottom-plate switch opens, the read gate of the cell that was read opens, `gp` and `gn` are
shorted once every read gate is open, and the next cell's read gate closes after the short.
The cell that was read is clamped (h to vdd) before its input switch closes.

## Benches

The benches are plain ngspice decks in `benches/`. Each feeds the input from a 100 ohm
differential source at 0.9 V common mode, loads each output with four `nfet_01v8` adder
inputs (W/L = 20), takes the supply from `{vdd}`, holds `rst_n` low for at least two
periods and discards its first eight output samples. The post scripts use the measurement
package `secdl_meas`.

| bench | stimulus | figures | CPU time per run here | in CI |
|---|---|---|---|---|
| `line` | ramp, 0.6 Vpp bin-8 sine, full-scale steps, 263 ns | `lag_periods`, `order_errors`, `gain`, `stress_v`, `power_mw` | 13 min alone at tt with default gmin and abstol; 45 min or more with the present settings | yes, every corner |
| `noise` | `.noise` in the track, read and reset states | `noise_uv` and its parts | under 1 min | yes, tt |
| `sfdr` | coherent sine at `{fin_bin}` of 64, 369 ns | `sfdr_dbc`, `spur_bin` | 40 to 60 min shared; not timed alone | not yet |
| `sfdr_skew` | as `sfdr`, ring outputs 7, 20 and 13 ps late | as `sfdr` | as `sfdr` | not yet |
| `mismatch` | ramp, each cell sampled six times, 169 ns | `offset_mv`, `gain_spread_pct` | 6 to 12 min shared | not yet |
| `droop` | dc at plus and minus full scale, clock stopped for three periods twice | `droop_mv` | no run has finished | not yet |

`stress_v` is the largest gate-source or gate-drain voltage of every device in the eight
bootstrap switches and every device on x and h, from reset release on. The `line` deck
starts with hold nodes set apart by `.ic`, as after a long reset, to show that the reset
state clamps them.

An output sample counts as out of order when it lies more than 30 mV from the fitted line
through the input three periods earlier, or nearer the place of the input one period
earlier or later, which is where a slipped or swapped cell puts it.

## Use

Two commands after a clone do all the set-up and checking:

```
make typ     # the whole line at typical with a ramp and a sine, delayed samples beside the input
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make typ` runs `signoff sim` on the `line` deck at tt and prints its samples. With the
present solver settings that run stops at 236 ns with "timestep too small", so the table
ends there; the failure is described in `doc/failures.rst`.

`make build` compiles the ring for ngspice's `d_cosim` with `ngspice vlnggen` (Verilator).
The project needs ngspice 45 with XSPICE and Verilator, the sky130A PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off tool. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While
rows or parts stand in `signoff/pending` the verdict is SIGNOFF OPEN.

## CI

`.ci/run` installs what it uses (make, g++ and perl from Debian, numpy and pytest from
PyPI), checks that ngspice, Verilator and `signoff` are present, and calls `make test`. With
the present solver settings each `line` run takes 45 CPU minutes or more, so on this 8-core
machine a CI run is expected to take about an hour; no CI run of this configuration had
finished when this was written. The measurement package uses numpy only so far, so scipy is
not installed.
