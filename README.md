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
| `out_p`, `out_n` | output | differential output, three periods late, about 0.9 V common mode at tt |
| `clk` | input | 200 MHz clock, rising edge samples |
| `rst_n` | input | asynchronous reset, active low; every cell tracks while it is low |
| `ibias` | input | 10 uA bias current into the pin |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Results

Every figure below comes from the schematic (transistor netlists with estimated junction,
plate and wire capacitance); no layout is drawn yet and the model is not built yet. Limits
are the specification's. The run is `signoff run signoff/secdl.toml` of this tree.

RESULTS_TABLE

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

BENCH_TABLE

An output sample counts as out of order when it lies more than 30 mV from the fitted line
through the input three periods earlier, or nearer the place of the input one period
earlier or later, which is where a slipped or swapped cell puts it.

## Use

Two commands after a clone do all the set-up and checking:

```
make typ     # the whole line at typical with a ramp and a sine, delayed samples beside the input
make test    # pytest, then signoff run on every configuration in signoff/, then signoff/pending
```

`make build` compiles the ring for ngspice's `d_cosim` with `ngspice vlnggen` (Verilator).
The project needs ngspice 45 with XSPICE and Verilator, the sky130A PDK under `$PDK_ROOT`,
Python 3 with numpy, scipy and pytest, and `signoff`, the project's sign-off tool. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. While
rows or parts stand in `signoff/pending` the verdict is SIGNOFF OPEN.

CI_NOTE
