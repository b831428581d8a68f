Design failures
===============

Each entry is a failure met while building the line, with its cause and the fix. Figures
name the run that showed them; every run was of the schematic.

Bias block left ``vbn`` undriven
--------------------------------

The first bias cut took the reference diode's gate from the ``ibias`` node and never
connected the ``vbn`` port, so the follower sinks had no gate voltage (``vbn`` read 0 V in
an operating-point run at tt). A subcircuit cannot join two ports without an element, so a
replica wide-swing stack fed from the PMOS mirror now drives ``vbn``.

Line deck limited to 2 ps steps
-------------------------------

The first ``line`` deck asked for ``tran 2p``. ngspice takes the print step as the largest
time step when none is given, so 263 ns needed over 130,000 steps and had not finished after
nine CPU minutes. The decks now print every 50 ps and let the step control refine the edges.

Floating hold nodes stalled the solver
--------------------------------------

h, x and g float for whole periods. With no path to ground the transient took about 20
Newton iterations per time point and the ``line`` run at tt stopped at 64 ns with
"timestep too small". Every transient bench now sets ``rshunt=1e10``, which adds at most
180 pA to a node, against the 7 nA leakage budget of h and g. A 20 ns test went from 100 s
to 17 s.

Non-overlap generator too large for the benches
-----------------------------------------------

The first generator held each phase in its own latch with handshakes for ``rst`` and the
read gates, about 500 transistors. It met every order at the three corners, but drew
707 uW at tt, its gap from the clock edge to a new read was 0.91 to 0.94 ns at tt, and the
whole line with it ran for more than 15 CPU minutes at tt. It was replaced by a delay-line
gap with cross-coupled track and read gates in each cell, about 230 transistors, 481 uW
and a 0.85 ns gap at tt, with every order met at tt, ss_cold and ff_hot in the block
testbench.

Reset pulse overlapped the read gate
------------------------------------

In the second generator the old read gate fell about 400 ps after the clock edge, through
a gated enable, while ``rst`` rose from a fixed tap of the delay line at about 330 ps, so
``gp`` and ``gn`` were shorted with a cell still on the follower. ``rst`` now also waits
for every ``rdb`` to be high, and the read enable is taken straight from the gap.

Reset entry left a read gate on
-------------------------------

A cell in read when ``rst_n`` fell kept ``rd`` high, because its clamp waited for the read
gate to open and the read gate waited for the clamp. The read enable is now the NOR of
the gap and reset, so reset opens every read gate first and the clamp follows.

Cold start left the input switches unboosted
--------------------------------------------

With every ``trk`` held high from the start of reset, the bootstrap capacitors were never
charged, so the input switches were on with no boost. In the ``line`` deck, whose hold
nodes start apart by ``.ic``, the clamp lifted x 1.4 V above the input and it was still
1.1 V above after reset, which gave a 2.35 V gate-drain voltage at the first read. In
reset the cells now track only while the clock is low, so each bootstrap capacitor
recharges in every clock-high half.

Bootstrap bottom plate pulled below ground
------------------------------------------

Releasing the bootstrap capacitor's bottom plate with the inverted ``trk`` let it fall to
-0.5 V when the gate drive shared its charge. The plate is now held by a device whose
gate follows the gate-discharge node, so it is released only once the switch gate is up.

Logic nodes overshoot the rails at ff_hot
-----------------------------------------

At 1.98 V any node held at a rail and kicked by a fast edge puts more than 1.98 V across a
device whose other terminal sits at the opposite rail. In the bootstrap switch testbench
at ff_hot, ``pg`` rises above vdd on the ``trk`` edge while the gate is at 0 V (2.050 V),
and the inverted ``trk`` overshoots in the same way (2.040 V). A current-limited supply for
the inverters made them too weak at ss_cold, and a diode that held the discharged gate
above ground cost too much boost. The row stays open.

Output bridge delays ignored
----------------------------

The skewed ring of review item R3 was first written with ``rise_delay`` on the
``dac_bridge`` models, which ngspice ignores with a warning, so all four outputs switched
together. The skewed deck now gives each output bridge a slower edge instead, which moves
its mid-supply crossing by 7, 20 and 13 ps.

Third harmonic at bin 31
------------------------

The first ``sfdr`` run at tt gave 30.1 dBc for 0.4 Vpp at bin 31, with the largest spur at
bin 29, which is the third harmonic folded about the sampling rate. The same record showed
a cell-to-cell gain spread of about 3 % with no mismatch in the ``mismatch`` deck, and the
``line`` deck's residuals against a single gain and offset reach 25 mV where the bin-8
sine is steepest. No fix has been tried yet. The first suspects are the track phase, which
starts about 1.2 ns into the period at tt and leaves each cell less settling time than
planned, and the charge that the shared bottom-plate node hands back to the hold node when
the cell's own switch opens while its input switch is still tracking.

Non-converging time steps
-------------------------

Some whole-line runs stop with "timestep too small", always at a quiet point between clock
edges and always reported on the branch of a source that drives only gates (``rst_n`` or a
ring output bridge). The failure moves when the stop time or the tolerances change, so it
is not tied to one event. Raising ``gmin`` to 100 pS and ``abstol`` to 100 pA let the two
short cases that had failed run through, but the whole runs still stop at some corners.
ngspice reduces the truncation tolerance to 1 when XSPICE devices are present, and the
digital bridges cannot step back in time after a rejected step ("XSPICE time is behind"),
which is the likely cause. A run that stops is void, and its rows stay open.

Whole run over CI's time
------------------------

With the ``line``, ``sfdr``, ``sfdr_skew``, ``mismatch``, ``droop`` and ``noise`` decks all
entered, eight runs shared the machine and each ran two to three times slower than alone:
the ``line`` runs took 40 to 57 CPU minutes and the ss_cold ``sfdr`` runs more than 57. The
whole run would have passed CI's 120 minutes, so only ``line`` and ``noise`` stay entered
until the decks or the circuit run faster.
