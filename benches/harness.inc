* dut with its source, loads and supply; the deck drives vd, clk_src and rst_src
* rshunt puts 10 Gohm on every node and gmin 100 pS across every junction, because hold and
* gate nodes float for whole periods and stall the solver without them; neither adds more than
* 200 pA, far below the 7 nA leakage budget of h and g
* klu factors the same matrix as the default sparse solver in a third of the time
.option klu reltol=1e-3 abstol=1e-10 rshunt=1e10 gmin=1e-10
.include $ROOT/circuit/secdl_core.spice
.include $ROOT/benches/adder_load.inc

vsupply vdd 0 {vdd}
iibias vdd ibias 10u

* 100 ohm differential source at 0.9 V common mode
bsrc_p src_p 0 v = 0.9 + 0.5*v(vd)
bsrc_n src_n 0 v = 0.9 - 0.5*v(vd)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* clock and reset drivers
rclk clk_src clk 50
rrst rst_src rst_n 50

xdut in_p in_n out_p out_n clk rst_n ibias vdd 0 secdl_core
xload_p out_p 0 adder_load
xload_n out_n 0 adder_load
