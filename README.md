# secdl

secdl is a differential sampled-analog delay line for SKY130, built as a hard macro. Every
sample taken at 200 MS/s comes out exactly three clock periods later. It is the last delay
of a radix-4 pipeline analog FFT in a software-defined radio receiver, so its outputs drive
the gate load of the next stage's four-input adders.

Four identical cells rotate. In each period one cell tracks the input, two hold and one is
read. Each cell samples through capacitor-bootstrapped NMOS switches onto 1 pF MIM
capacitors, and the charge is frozen on the capacitor's hold node (bottom-plate sampling).
One global switch per side, opened from the clock through a single path, freezes most of
the held charge, and each cell's own clamp, released from the same path, freezes the rest,
so the ring's skew barely reaches the sampling instant. A one-hot ring in SystemVerilog
picks the cell and a non-overlap generator forms the switch phases.

```
            +---------------- hold_array (drawn, 4 cells x 2 sides, 1 pF each) -------------+
 in_p/in_n  |  bootstrap_switch x8     x  ||  h     cell PMOS -- global PMOS (smpb) -- vhold |
 ---------->|  in ----/ /---- x -------- MIM ------+---------------------------------------  |
            |                 |                    |                                         |
            |        read NMOS (rd) to vrd         +-- read_mux TG (rd/rdb) --> gp/gn        |
            +---------------------------------------------------------------|----------------+
                                                                            |  gp-gn reset (rst)
                                                                      follower (lvt, DNW) --> out_n/out_p
                                                                                  out_p-out_n reset (rst)
 clk, rst_n --> ring (d_cosim) --> buf_2 x4 --> nonoverlap --> smpb, trk, bpb, rd, rdb, rst
 ibias -------> bias --> vbn, vbc (follower sinks), vrd (read level), vhold, vlow (switch rails)
```

The documents in `doc/` carry the detail. The secdl datasheet gives the pins, operating
conditions, timing, reset behaviour and every row at every corner. The secdl design notes
describe the blocks, benches, model, logic and flow, Hold array layout the drawn array,
Design review the review of the plan, and Design failures the failures met on the way.

## Pins

| pin | direction | function |
|---|---|---|
| `in_p`, `in_n` | input | differential input, 0.9 V common mode, 0.6 Vpp differential full scale |
| `out_p`, `out_n` | output | differential output, three periods late |
| `clk` | input | 200 MHz clock, rising edge samples |
| `rst_n` | input | asynchronous reset, active low |
| `ibias` | input | 10 uA bias current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Results

The figures below come from the `signoff run signoff/secdl.toml` of a clean-clone `.ci/run`
of commit 1b455ab on this machine, with every analog block on transistors in ngspice: the
hold array from its Magic extraction (capacitance only), the other blocks from their
schematics with estimated junction and wire loads. The array's own row comes from `signoff
run signoff/hold_array.toml` in the same run. The datasheet lists every row at every corner
with its margin. Limits are the specification's, and the rows marked project are the
project's own.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| function_typ | 0 samples | 0 | | | schematic, extracted array |
| delay | 3 periods | 3 | 3 | 3 | schematic, extracted array |
| sample_order | 0 samples | 0 | 0 | 0 | schematic, extracted array |
| switch_stress | at most 1.98 V | 1.859 V | 1.723 V | 1.950 V | schematic, extracted array |
| sfdr (0.4 Vpp, bin 31) | at least 50 dBc | 76.43 | 78.55 | 74.54 | schematic, extracted array |
| sfdr_wide (stretch, 0.6 Vpp) | at least 56 dBc | 76.47 | 77.49 | 74.25 | schematic, extracted array |
| offset (3 sigma, 20 samples) | within 3 mV | -0.86 to 0.77 mV | | | schematic, extracted array |
| gain_spread (3 sigma, 20 samples) | within 0.5 % | -0.033 to 0.013 % | | | schematic, extracted array |
| droop (85 C) | at most 0.5 mV | 0.154 | 0.231 | 0.128 | schematic, extracted array |
| noise (estimate from `.noise`) | at most 400 uV rms | 312 | | | schematic, extracted array |
| power | at most 5 mW | 2.11 mW | | | schematic, extracted array |
| power_low (stretch) | at most 3 mW | 2.11 mW | | | schematic, extracted array |
| bias_loop_stability (1.98 V) | at least 45 degrees | 85.7 | 85.4 | 86.0 | schematic |
| bias_startup (1 us and 100 us ramps) | at most 5 us | 0.44, 0 | 0.79, 0 | 0.17, 0 | schematic |
| model_agreement (0.6 Vpp, bin 7) | at most 3 dB | 0.11 | | | model against the line |
| logic_bench, logic_reset | 0 checks, 0 bits | 0, 0 | | | RTL and model in Icarus |
| flow_violations, setup_slack, hold_slack | 0, 0 ns, 0 ns | 0, 1.80 ns, 0.12 ns | | | routed ring |
| array_gain_spread (drawn array alone) | within 0.5 % | -0.017 to -0.005 % | | | extracted |
| track_settling (project) | at most 250 ps | 244.4 ps | | | schematic, extracted array |
| sfdr_skewed_ring (project, 0.4 Vpp) | at least 50 dBc | 76.37 | 78.83 | 73.74 | schematic, extracted array |
| third_order (project, model bench's slow ramp) | within 0.5 %/V^2 | -0.284 %/V^2 | | | schematic, extracted array |
| vhold_peak (project, supply swept 1.62 to 1.98 V) | at most 1.83 V | 1.744 V | 1.801 V | 1.690 V | schematic |
| switch_stress_ff_cold (project, ff, 1.98 V, -40 C) | at most 1.98 V | | | 1.962 V | schematic, extracted array |

At bin 7 and 0.6 Vpp the transistors give 80.00 dBc and the model 80.12 dBc. The third
harmonic at bin 31 and 0.6 Vpp (`hd3_dbc` of the `sfdr` bench) lies at -91.6, -77.5 and
-93.7 dBc at tt, ss_cold and ff_hot, where it was -73.8, -73.1 and -79.6 dBc before the
follower outputs were reset with the gates and the reset was lengthened. The skew goal, that
the worst skewed-ring figure lies within 1 dB of the worst plain one, is met with 0.80 dB.
The ring's routed view has 13 logic cells and 16 taps in 216.5 um2, and the flow puts its
power at 84 to 120 uW. What is not met or not built yet is listed with its reason in
`signoff/pending`, which `make test` prints: the cells' spread of carry-over at ss_cold
(0.159 % against an aim of 0.1 %), the track window at ss_cold (8.8 time constants against
the 13 of the budget), and the five leaf blocks and the analog core that are not drawn yet.

With a static supply `vhold` stays at or below its level at 1.98 V at every corner. When
the supply steps from 1.8 to 1.98 V, `vhold` follows vdd until the replica loop brings its
clamp in. With ff devices at 85 C, `switch_stress` holds for steps no faster than 1.8 V/us,
which keep `vhold` within the 30 mV left to the limit at 1.98 V. The stress with tt and ss
devices at 1.98 V has not been run on the whole line with the present bias block, so no slew
is stated for them. The datasheet gives the overshoot at each slew from the last
`make supply_step`.

The routed ring is the hardened view of `rtl/ring.sv`. The line simulates the same RTL
through ngspice's `d_cosim` with Verilator, followed by kit buffers.

## Use

Two commands after a clone do all the set-up and checking:

```
make typ     # the whole line at typical with a ramp and a sine, delayed samples beside the input
make test    # pytest and signoff run on every configuration in signoff/, side by side, then signoff/pending
```

| target | what it does |
|---|---|
| `make build` | compiles the ring for ngspice's `d_cosim` with `ngspice vlnggen` (Verilator) |
| `make gds` | draws the hold array with Magic into `build/layout/hold_array.gds` |
| `make layout` | draws the array, runs `signoff run signoff/hold_array.toml` (DRC, LVS, extraction, the array bench, the layout fault), then the `line` and `sfdr` benches at tt on the extracted array |
| `make model` | fits the real-number model from transistor runs at tt and compares its SFDR at bin 7 with the transistors' |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the runs of the last `make test` |
| `make logic` | the ring's reset test and the self-checking testbench around the model, in Icarus |
| `make flow` | the ring through the stock OpenROAD flow on sky130hd at its slow and fast corners |
| `make picture` | writes `doc/hold_array_layout.png` from the GDS |
| `make tolerance` | reruns `sfdr` at tt with ten times tighter `reltol` and prints both figures |
| `make crossed` | runs `line`, `sfdr` and `bias` at the crossed corners of `benches/corners/crossed.toml`, outside CI |
| `make carry` | runs the `carry` bench at tt, ss_cold and ff_hot: the previous output's share in the next sample and its cube, outside CI |
| `make supply_step` | the bias block alone, with the supply stepped from 1.8 to 1.98 V at slews from 18 V/us to 1.8 mV/us, outside CI |

The project needs ngspice 45 with XSPICE, Verilator, Icarus Verilog, Magic and netgen,
Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`), KLayout's Python module, the sky130A PDK
under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest and matplotlib, and `signoff`, the
project's sign-off tool. The last line of `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. While rows or parts stand in `signoff/pending` the verdict of the whole
line is SIGNOFF OPEN.

## CI

`.ci/run` installs what it uses (make, g++ and perl from Debian, numpy, scipy, pytest and
matplotlib from PyPI), checks that the tools above are present, and calls `make test`.

Its last clean-clone run, of commit 1b455ab with an empty HOME and CI=true, passed 175
tests, ended with SIGNOFF PASS for the hold array and for the line, and exited with 0. All
four planted faults were caught: the crossed read gates with 37 order errors, the
quarter-size bootstrap capacitor with a 1029.2 ps track time constant, the downward ring
with 240 failed checks and the moved capacitor unit by LVS. It took 30.1 minutes and
187.5 CPU minutes on this 8-core machine with nothing else running. `make test` runs pytest
and both configurations side by side, so the hold array's run (about 2 minutes, with its
DRC, LVS, extraction, array bench and fault) and pytest (1.8 minutes) lie under the line's.
The line's spec rows took 24.4 minutes and its three faults 5.2 minutes. The `model` bench
took 25.6 CPU minutes (10.0 minutes), and the run before, of the same circuit, 36.2 minutes
and 218.2 CPU minutes with the configurations one after another, so the machine's speed
moves by up to a fifth between runs. The bench table of the secdl design notes gives the
CPU time of single runs at tt. A 2-core machine would need at least 94 minutes, the CPU
minutes of this run over two cores.
