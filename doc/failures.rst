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

Hold nodes and switch logic passed the stress limit at ff_hot
-------------------------------------------------------------

At ff_hot the supply equals the 1.98 V limit, so any node pushed past a rail while its
partner sits at the other rail fails. When x moved during track (a step while a cell
tracks, or x jumping at track start) the 1 pF capacitor lifted h, which reached vdd only
through the cell and global clamps, and the ``line`` run at ff_hot gave 2.160 V (the read
gate against h). Inside the bootstrap switch, fast edges carried ``pg``, ``trkb``, ``rst``
and ``trk`` 20 to 60 mV past vdd, and ``trk``, the gate, ``dis`` and ``smpb`` dipped 10 to
35 mV below vss. A current-limited supply for the switch's inverters, tried first, made
them too weak at ss_cold.

Four attempts followed, each checked with the ``line`` bench at ff_hot and ss_cold:

#. h clamped to a ``vhold`` rail in the bias block, a PMOS feed into a two-diode PMOS stack
   that conducts only where thresholds are low, with the hold array's wells and global
   clamp sources on it. h then peaked at 1.851 V, but the switch nodes gave 2.040 V
   (``pg`` against the gate).
#. The switch's supply pin and the ``trk`` drivers also on ``vhold``. This gave 2.029 V,
   with ``trk``, the gate, ``dis`` and ``smpb`` still dipping below vss, and 3 order errors
   at ss_cold, because the bootstrap capacitors recharged from a rail still recovering
   from the deck's initial conditions.
#. The bootstrap recharge and the gate limiter kept on vdd, the switch logic and the
   ``trk`` drivers run from ``vhold``, and the gate, ``trk`` and ``smpb`` discharged to
   ``vlow``, a 30 to 80 mV rail from a 100 uA feed into a 200 ohm poly resistor, with a
   400 uA ``vhold`` feed. On the schematic this gave 1.956 V at ff_hot, 1.892 V at tt and
   1.705 V at ss_cold, with no order error and gain 0.899 at ss_cold.
#. With the drawn array the hold nodes carry their extracted wiring, and the same circuit
   gave 1.987 V at ff_hot (the read-gate NMOS against h, which the ``smpb`` edge lifts
   through the shared node). The ``vhold`` diodes were widened from 576 to 768 um. In an
   operating point of the bias block alone this lowers ``vhold`` at ff_hot from 1.828 to
   1.796 V and moves it by less than 3 mV at tt (1.789 V) and ss_cold (1.620 V). The
   ``line`` runs on the extracted array then gave 1.951 V at ff_hot, 1.925 V at tt and
   1.716 V at ss_cold.

Output bridge delays ignored
----------------------------

The skewed ring of review item R3 was first written with ``rise_delay`` on the
``dac_bridge`` models, which ngspice ignores with a warning, so all four outputs switched
together. The skewed deck now gives each output bridge a slower edge instead, which moves
its mid-supply crossing by 7, 20 and 13 ps.

Follower junction made the line nonlinear and stalled the solver
-----------------------------------------------------------------

The first line took the followers' p-well to deep n-well junction from the kit's
``sky130_fd_pr__model__parasitic__diode_pw2dn``. Its card scales a 900 pohm series
resistance with area and sets ``ikr`` to zero, so the instance had far less than an ohm in
series with a 91 fF junction, a node that ngspice cannot resolve. With the gates held
still the follower's vgs moved by 9 mV between the operating point and the transient. On
the whole line this gave the third harmonic at -30 dBc (0.4 Vpp, bin 31), cell gains up to
3.5 % apart and offsets of -7 to 4 mV with no mismatch, and the "timestep too small" stops,
which were always reported on a source that drives only gates. The junction is now a
plain junction card inside the follower with the kit's area and sidewall charge, leakage
and temperature terms and no series resistance. After the change a ``signoff sim`` run of
``line`` at tt finished in 1.6 CPU minutes with lag 3 and no order error, and ``sfdr`` at
tt gave 78.4 dBc at 0.4 Vpp.

Cells carried different shares of the previous sample
-----------------------------------------------------

With the junction repaired the cell gains still differed by 0.3 to 0.6 % with no mismatch.
The ``gp`` to ``gn`` reset was started by the NOR of the four read gates, whose series
PMOS switch later when the read that just ended sits on an upper input, so the reset began
409 to 494 ps after the clock edge depending on the cell and left a different part of the
previous sample on the follower gates. At bin 31 each previous sample is nearly minus the
present one, so these differences became gain differences and interleaving spurs at bins
15 and 17. The reset now starts and ends at fixed taps of the delay line (the tenth and
nineteenth stages), and the NOR only keeps it off while a read gate is still on. Every
cell now keeps the same share, about -0.6 % at tt, so a read-out that follows one of the
opposite sign is 1.2 % larger. In the ``line`` run at tt a full-scale step is read out
3.6 mV larger by the first cell after the sign change than by the others for this reason.
This common share is a linear term and adds no spur. A fit of each cell's share, added
later to the ``line`` post script, found the shares still 0.18 to 0.26 % apart on the
first drawn array (see Reset start still followed all_off at ff_hot).

Input switch turned on late at ss_cold
--------------------------------------

At ss_cold the first line misordered 11 samples and compressed (gain 0.807), and each
sample kept about 6 % of the difference from the same cell's previous one. Inside the
bootstrap switch the discharge node reaches only 0.78 to 0.88 V behind its protection
device there, so the minimum-size inverter that releases the bottom plate took about 2 ns,
and the gate reached the input plus 1 V only 1.8 ns after ``trk``. The inverter's NMOS is
now 4 um and its PMOS 0.42 um, and the cell and global clamp PMOS are twice as wide (40 and
120 um), so h reaches vdd in time. A ``signoff sim`` run of ``line`` at ss_cold then gave no
order error, gain 0.899, and a full-scale step read out by every cell within 0.79 mV.

Outputs read inside the last solver step
----------------------------------------

The post scripts read each output 50 ps before the clock edge. ngspice places a time point
on every clock breakpoint, and the read instant fell inside the last step before it, where
interpolation moved the value by 0.1 to 1.6 mV. Outputs are now read 200 ps before the
edge, well inside the settled read phase.

Input taken before the track lag
--------------------------------

The order check took the input at the rising edge of ``smpb``. The held value is the input
at a slightly different instant, because the track path has a time constant and the clamp
opens after the edge, so a single gain and offset left residuals of 11 to 14 mV where the
bin-8 sine is steepest. The post script now fits one delay after the clock edge, from 0 to
1 ns, at which the input best matches the output, and prints it as ``sampling_delay_ps``.
The ``line`` runs gave 180 ps at tt, 200 ps at ss_cold and 220 ps at ff_hot.

Ring skew reached the sample through the clamp
----------------------------------------------

With the ring outputs skewed by 7, 20 and 13 ps, ``sfdr_skew`` gave 58.6 dBc at ff_hot
against 79.9 dBc without skew, in the first whole ``signoff run`` with the skew deck. The
global switch opens at the ``smpb`` edge, but h stays joined to the shared node until the
cell's own clamp opens, and the charge then left on the shared node follows the input up
to that moment. Its capacitance is about 15 % of the hold capacitor once the clamps were
widened. The clamp was released by the cell's ring select, which reaches the generator
about 120 ps before ``smpb`` rises, so each cell's clamp edge carried its ring output's
skew. The track request is now latched while ``smpb_n`` is low, so the clamp of the cell
ending its track opens only after ``smpb_low`` falls, from the shared clock path.

Whole run over CI's time
------------------------

With the ``line``, ``sfdr``, ``sfdr_skew``, ``mismatch``, ``droop`` and ``noise`` decks all
entered, eight runs shared the machine and each ran two to three times slower than alone:
the ``line`` runs took 40 to 57 CPU minutes and the ss_cold ``sfdr`` runs more than 57. The
whole run would have passed CI's 120 minutes, so only ``line`` and ``noise`` stay entered
until the decks or the circuit run faster.

Read cell's clamp leaked during the droop stall
-----------------------------------------------

During the three-period stall of the ``droop`` deck one cell is read for 20 ns with h near
1.4 V, while its 40 um clamp PMOS had gate and source at vdd. The ``droop`` run at ff_hot
gave 1.144 mV, all from that cell. Its charge before the read moved 8 uV, while its h and g
moved 1.20 and 1.18 mV during the read. Alone at ff_hot and 85 C that PMOS leaks 64 nA with
0.58 V across it. With the clamp sources and wells on ``vhold`` the clamp is held off by
about 0.16 V of reverse gate drive at ff_hot and leaks 0.76 nA, and the schematic
``droop`` run at ff_hot gave 0.262 mV.

Drawn array left the read unsettled at ss_cold
----------------------------------------------

With the extracted array in the line, each x node carries about 96 fF and each h node about
85 fF of real wiring, against the 13 and 6 fF estimates. At ss_cold ``vrd`` is 0.748 V, so
the standard read NMOS had about 0.1 V of gate drive, and x was still up to 73 mV above
``vrd`` when the read ended. The ``line`` run at ss_cold gave 9 order errors and gain 0.575.
The standard device at twice the width gave 8 errors and gain 0.715. The read switches are
now ``nfet_01v8_lvt`` of the same size, which gave no order error and gain 0.843. In hold
their gate sits at 0 V and their source at ``vrd``, so they are held off by minus ``vrd``.

Unshielded array channel coupled the cells' hold nodes
------------------------------------------------------

The first drawn channel ran the x and h tracks at 1.2 um pitch with no shields. The h nodes
came out at 111.3 to 116.8 fF, the two tracks at the band edges about 5 fF lower, and
neighbouring h tracks of different cells shared 18 to 20 fF, in an extraction by
``signoff run signoff/hold_array.toml --only drc,lvs,pex``. A vss shield now runs beside
every track, which gives 129.0 to 129.4 fF and at most 1.9 fF between the h nodes of any two
cells.

Array bench stimulus set the gain spread
----------------------------------------

The first ``array`` deck changed the input level every rotation. A level change couples from
the tracking cell into the held ones, so at tt with 20 samples ``gain_spread_pct`` came out
at -0.117 or 0.113 %, the worst cell flipping between cells 0 and 3. Only samples with three
like samples on each side are now counted, and the spread is 0.027 %.

Skew sensitivity returned with the drawn array
----------------------------------------------

On the schematic with the latched clamp release the skewed ring cost 0.12 dB of SFDR at
ff_hot. With the extracted array the whole ``signoff run`` gave 63.29 dBc skewed against
65.37 dBc at ff_hot (0.90 dB at tt, none at ss_cold), and the limiting spur moved to bin 1,
an interleaving spur. The first suspect was the phase buses above and below the array,
where neighbouring ``bpb`` and ``rd`` lines share 12.6 fF and ``bpb0`` shares 12.5 fF with
``smpb``. A trial layout with a shield between every pair of bus lines removed every such
coupling above 1 fF, but ``signoff sim`` runs at ff_hot gave 65.76 and 63.75 dBc, the same
2.0 dB, so the trial was not kept. The same two benches with ``--schematic`` (the array's
devices without its wiring) gave 77.58 and 77.75 dBc at ff_hot, so the drawn array is the
cause. A sine fit per cell shows the array's systematic gain differences of up to 0.1 %
and timing differences of 0.5 ps, and the skew changing one cell's gain by 0.04 %. The
extraction gives each hold node about 1.5 fF to the sampling node of the cell before it and
0.7 fF to the others, except cell 0, whose hold node sees 0.7 fF from cell 3. This comes
from the vertical metal3 lines that join each clamp and read switch to the channel, which
alternate h and x at 3 um. A second trial put a vss shield between every two of those
lines, which made every cross-coupling 0.62 to 0.66 fF, but ``signoff sim`` at ff_hot then
gave 63.64 dBc unskewed and 61.92 dBc skewed, with the same pattern of cell gains (the cell
that samples second 0.1 % high), so that trial was not kept either. The cause of the cell
gain pattern was not found then. Two faults set it, and both are mended: the cells met
different neighbours in the drawn array (see Array cells met different neighbours) and
the reset start still followed ``all_off`` at ff_hot (see Reset start still followed
all_off at ff_hot). The whole ``signoff run`` after both repairs gave 73.40 dBc skewed
against 74.28 dBc at ff_hot, so the goal, which compares the worst figures, is met at
0.88 dB. At tt the skewed figure is still 2.05 dB lower (74.47 against 76.52 dBc).

Array cells met different neighbours
------------------------------------

In the first drawn array the cells had the same centroid but not the same neighbours. Units
of cells 0 and 1, and of cells 2 and 3, stood side by side four times on each side, cells 1
and 2 and cells 3 and 0 twice, and cells 0 and 2 never, so their h nodes shared 1.8, 1.2
and 0.6 fF and their x nodes 2.7, 2.0 and 1.3 fF. To find out how much of the SFDR loss
this explained, copies of the ff_hot ``sfdr`` deck at 0.4 Vpp were run with the extracted
capacitances rewritten. Unchanged they gave 65.61 dBc (bin 1). With every capacitance
between nodes of different cells moved to vss they gave 70.44 dBc (bin 1), and with every
capacitance replaced by its mean over the four cells 72.65 dBc (bin 17). The same mean
array gave 68.56 dBc with the skewed ring.

The array was redrawn (``layout/hold_array.tcl`` and the document Hold array layout, under
Floorplan). A first redraw turned row two through 180 degrees with the cell indices moved
by two, but kept its units in the same columns as before, so each column paired the p side
of one cell with the n side of another. The stubs of the two units of a column run side by
side through the channel and share 3.9 fF, so cells 0 and 2 saw that load between their own
sides and cells 1 and 3 between different cells, and the ``array`` bench gave a spread of
-0.18 %. Every column now holds the two sides of one cell. Vss shields in every column gap,
an extra vss track outside each channel edge, shields between the switch lines in the
channel and shield buses beside every ``bpb`` and ``rd`` line followed, each checked in the
extraction. The ``array`` bench then gave -0.012 % at tt, and ``signoff sim`` at ff_hot and
0.4 Vpp gave 66.97 dBc and 64.06 dBc with the skewed ring (67.83 and 65.60 dBc before the
shield buses).

A sine fit per cell of that run shows gains of +0.080, +0.039, -0.056 and -0.063 % in the
order the cells are read and timing within 0.13 ps. The same deck with every capacitance
of the new array replaced by its mean over the four cells gave 69.34 dBc and the same
pattern at nine tenths of the size, so the drawn array is no longer its main source. The
rest came from the reset timing, described next.

Reset start still followed all_off at ff_hot
--------------------------------------------

The gp-gn reset was timed from taps l10 and l19 of the delay line, with ``all_off`` as a
guard in the same nand. In a 100 ns copy of the ff_hot ``sfdr`` deck that wrote the
generator's nodes, l10 rose 350 ps after the clock edge and ``all_off`` 288 to 347 ps,
depending on which read had just ended, and the nand still moved the start of ``rst`` from
425 to 439 ps with it. The pulse now starts at l12. In the same copy ``rst`` then rose 477
to 480 ps after the edge for every cell, and ``signoff sim`` at ff_hot and 0.4 Vpp gave
73.88 dBc, against 66.97 dBc with l10, with the per-cell gains within +0.028 and -0.025 %.
The whole ``signoff run`` then gave carry-over spreads of 0.052 % at tt and 0.051 % at
ff_hot. At ss_cold, where ``all_off`` rises 168 ps before the tap, cell 0 still keeps
0.148 % more of the previous sample than cell 3. That is outside the 0.1 % aim of the
design review. Its cause lies in the sampling, not in the reset (see Carry-over spread at
1.62 V).

Carry-over spread at 1.62 V
---------------------------

Every figure in this entry comes from the schematic line with the extracted hold array.
Unless a ``signoff sim`` run is named, it comes from a copy of the ``line`` deck at ss_cold
run with ngspice, with extra nodes written. In that record the fit's cell 0 is the circuit's
cell 0.

The read side was ruled out first. In the copy of the unchanged deck, ``rd`` of every cell
rose 236 to 237 ps after ``rst`` fell, and ``gp - gn`` held 3.0 to 3.3 % of the previous
output when the read started. Each read-out was then fitted against the charge of its own
cell, taken from h and x of both sides before the read, and against the previous output.
This gave a carry-over of -0.23 to -0.25 % in every cell, so the reset, the read gates and
the follower give every cell the same share.

The spread is made in the sampling, and no cell differs from the others. Fitted against the
input, the held charge shortly after the sampling edge carries no share of the previous
output, but on the 25 MHz sine it is 0.29 % smaller than the ramp and the steps predict.
The carry-over fit has no term for this. Each cell samples the sine at its own two phases,
so the error enters each cell's fit differently. A line of four identical cells with this
one term added gives shares of -0.400, -0.263, -0.297 and -0.243 %, against -0.392, -0.278,
-0.301 and -0.243 % simulated. Applied to the ``line`` records of the last ``make crossed``,
the same fit gives -0.26 to -0.30 % at ss_cold, ss_hot and ss_cold_fast_passives, the
corners with the largest spreads, and -0.08 to -0.16 % at the others.

The smaller gain on the sine comes from a sampling instant spread over time. After ``smpb``
rises, the held charge still follows x. From 0.65 to 2 ns after the clock edge, with
``smpb`` already past half the supply, it moved by 8.6 % of the movement of x. The global
clamps turn off slowly on a ``smpb`` edge of 250 ps (10 to 90 %), and the shared node
``sp`` (``sn``) stays on the sampled hold node until ``bpb`` rises, 0.91 ns after ``smpb``,
while x still tracks. The charge that the shared node then takes away follows the input
after the sampling instant.

Five trials were run:

#. The input switch at 48 um with the same bootstrap capacitor. The weaker boost left
   1.6 to 2.2 % of each cell's previous sample (gain 0.802) and a spread of 0.527 %.
#. The cell and global clamps doubled in the extracted netlist, as a test only. The track
   time constant fell from 317 to 235 ps, but the heavier ``smpb`` line moved the sampling
   delay to 635 ps and the spread rose to 0.170 %.
#. A bootstrap capacitor of 14 um square. The cell memory fell to 0.12 to 0.23 %, and the
   spread only to 0.132 %.
#. A faster clamp release alone, first with wider ``xclampinv`` and ``xbpb``, then also with
   a wider clamp nand, ``trk`` nand and last sensing stage and a 24 um ``bpb`` PMOS.
   ``bpb`` rose 0.66 and then 0.51 ns after ``smpb``, and the spread was 0.111 and 0.106 %.
#. That clamp release with the ``smpb`` output stage doubled (40 um PMOS, 16 um NMOS) and
   its two drivers enlarged to match. ``bpb`` rose 0.47 ns after ``smpb`` at ss_cold and
   0.26 ns after it at ff_hot (0.46 ns before), and the sampling delay at ss_cold was
   280 ps instead of 345 ps. The ``signoff sim`` runs of ``line`` gave:

================================  ===============================  ===============================  ===============================
figure                            tt                               ss_cold                          ff_hot
================================  ===============================  ===============================  ===============================
carry_over_spread_pct             0.034 (0.052)                    0.096 (0.148)                    0.057 (0.051)
carry-over of cells 0 to 3 (%)    -0.842, -0.861, -0.858, -0.827   -0.339, -0.262, -0.275, -0.243   -1.514, -1.519, -1.542, -1.485
order_errors, lag_periods         0, 3                             0, 3                             0, 3
stress_v                          1.906 V (1.909)                  1.731 V (1.720)                  1.955 V (1.950)
gain                              0.8244 (0.8233)                  0.8349 (0.8364)                  0.8087 (0.8077)
sampling_delay_ps                 245 (310)                        280 (345)                        230 (285)
power_mw                          1.951 (1.855)                    1.597 (1.523)                    2.979 (2.848)
================================  ===============================  ===============================  ===============================

The figures in parentheses are the same runs without the change. ``signoff sim
benches/corners/crossed.toml line --corner ss_hot`` gave 0.102 % (0.146 % in the last
``make crossed``), and a copy of the ff_hot deck at 1.62 V, which is the ff_hot_low
crossing, 0.056 % (0.112 %). ``signoff sim`` of ``sfdr`` at 0.4 Vpp gave 79.13 dBc at
ss_cold (77.45 dBc without the change) and 75.86 dBc at ff_hot (74.28 dBc), but
``sfdr_skew`` at ff_hot gave 72.54 dBc (73.40 dBc), so at ff_hot the skewed ring cost
3.3 dB, against the goal's 1 dB. The larger drivers cost 0.07 to 0.13 mW, which left
ff_hot 21 uW below the 3 mW of ``power_low``.

The last trial met the aim at the locked corners but broke the skew goal and nearly used
up the power margin, so it was not kept. The generator stays as it was, and the ss_cold
spread (0.145 % in the clean-clone run with the KLU solver) is listed in
``signoff/pending``. The read side gives every cell the same share within 0.02 %, and
the spread is the common sampling error described above, seen through the fit.

Switch stress at the supply's top when cold
-------------------------------------------

``vhold`` falls below vdd only where thresholds are low, so at 1.98 V with cold or slow
devices it sits at vdd. ``make crossed`` ran ``line`` at corners that the specification's
ranges allow but the locked corners do not hold. ``stress_v`` was 2.105 V for the ss
process at 1.98 V and -40 C, and 2.128 V for the ff process at 1.98 V and -40 C. Every other
crossed corner met the limit, and every one gave lag 3 and no order error. In a copy of the
ss deck that wrote every probed node, the worst pairs were the read-mux NMOS gates at 0 V
against ``gp`` and ``gn`` at 2.100 V, about 0.6 ns after a clock edge, and against held h
nodes at 2.099 V. The read level of h and g is ``vrd`` plus ``vhold`` less the input, and
both ``vrd`` (slow devices) and ``vhold`` (vdd) are at their highest there. ``vrd`` is only
0.739 V there, close to the lowest input, so the read level is set by ``vhold`` and by the
kick of about 0.12 to 0.15 V that the ``smpb`` edge gives the hold nodes. The fix is a
``vhold`` clamp whose level does not follow the thresholds, so it must not rise at the cold
end. Three circuits were tried:

#. Two stacked NMOS diodes in place of the PMOS stack, sized near their
   zero-temperature-coefficient current. In operating points of the bias block alone their
   knee was too soft: ``vhold`` fell to 1.55 to 1.59 V at 1.62 V and moved by 45 to 90 mV
   per 100 uA of load, so the trial went no further.
#. A shunt regulator: an amplifier compares ``vhold`` through a resistor divider with an
   NMOS diode (``vz``) and drives a PMOS clamp on ``vhold``. Its loop includes the 9.4 pF
   on ``vhold``, so it had to be slow (about 2 MHz) to be stable. In the ``line`` decks the
   reset state and the ``.ic`` nodes load ``vhold`` down to 1.52 V in the operating point,
   the amplifier output sits at vdd, and it then slews for longer than the whole run while
   ``vhold`` rises to 1.96 V. ``signoff sim benches/corners/crossed.toml line --corner
   ss_cold_high`` gave 2.104 V (``trk`` at 2.055 V against vss, in a copy of the deck that
   printed every pair), and ``signoff sim
   signoff/secdl.toml line --corner tt`` 1.934 V.
#. The same amplifier and reference closing a loop around a replica of the clamp, a
   twentieth of the feed into a fortieth of the clamp, with the divider, while the clamp
   shares the replica's
   gate ``vg``. ``vhold`` is then clamped at once by a follower, and the loop never sees
   the hold nodes or the reset state. The clamp sits at 1.9 times ``vz``, and ``signoff
   sim benches/corners/crossed.toml bias`` gave 1.70 V at ff_hot, 1.73 V at ff_cold and
   1.80 V at ss_cold_high, with ``vhold`` at vdd at 1.62 V.
   ``signoff sim`` of ``line`` gave 1.955 V at ss_cold_high and 1.950 V at ff_hot. The
   figures at every corner are listed under Crossed corners in the secdl overview.

The ``bias`` testbench (``benches/bias.sp``, run from ``benches/corners/crossed.toml``)
checks the block alone. It ramps the supply and a mirrored bias current from zero in 1 us,
steps the bias current by 10 % to disturb the replica loop, and steps 200 uA of load on
``vhold``. At every corner ``vhold`` reaches its operating point within 2 mV after the ramp
and the loop settles with no overshoot.

Bias block could stay off at power-up
-------------------------------------

The first ramp in the ``bias`` testbench left the whole block off. The cascode gate ``vbc``
is made from the PMOS mirror, whose current needs ``vbc``, so with the bias current source
saturated at vdd nothing conducted. An NMOS from vdd to ``vbc`` with its gate on ``ibias``
now lifts ``vbc`` while ``ibias`` sits near vdd, and is held off by the operating ``vbc``
(0.13 V of reverse gate drive at ff_cold). A 1 um long device made the operating point of
the ``line`` deck at ss_cold_high log "Dynamic gmin stepping failed" before true gmin
stepping converged, so the device is 4 um long. The ``line`` run at ss_cold_high then
logged no such warning and gave 1.955 V against 1.953 V with the short device.

Noise bench counted the common vhold noise twice
-----------------------------------------------

The ``noise`` bench took the track-state figure as the noise across one hold capacitor
times the square root of two, which holds only while the two sides' noise sources are
independent. With the ``vhold`` clamp both sides clamp to a rail whose own noise is common
to them, and the whole ``signoff run`` gave ``noise_uv`` 816.66 uV at tt, of which the
track state gave 764.79 uV. In a copy of that deck ``vhold`` carried 538 uV and the clamp
gate ``vg`` 2.73 mV of noise, and the differential held charge, (hp0 - xp0) - (hn0 - xn0)
summed by noiseless controlled sources, only 78.9 uV. The bench now takes that
differential figure and prints one side as ``track_side_uv``. ``signoff sim`` at tt gives
78.92 uV for the track state and 297.05 uV in all. With the earlier bias block (two-diode
``vhold``) the new method gave 79.08 uV, against 79.88 uV from one side times the square
root of two. The common noise on the hold nodes, 540 uV on each side at tt, reaches the
differential output only through mismatch between the sides.

Whole run over its CPU aim
--------------------------

The clean-clone ``.ci/run`` of the redrawn array took 183.6 CPU minutes against the aim of
150. One ``mismatch`` sample at tt, rerun with ``rusage all``, spent 153 s in the transient:
28,000 Newton iterations over 7000 time points, 1800 of them rejected, with 105 s in the
device load and 38 s in the sparse solver's factor and solve. Three changes were tried:

#. A 100 ps step limit in place of 50 ps took 531 against 545 CPU s on the tt ``sfdr``
   deck, because the steps are set by the edges of the non-overlap generator, not by the
   limit.
#. ngspice's device ``bypass`` took 112 against 134 s on the sample but moved the counted
   outputs by up to 0.3 V and logged "Dynamic gmin stepping failed", so it is not used.
#. The KLU solver, now set in the benches' harness. Run beside the sparse deck on the same
   sample, it took 135 against 194 CPU s, with every counted output within 0.03 mV. With
   six copies and two other simulations on the eight cores it took 143 to 150 s.
   ``signoff sim`` at tt then gave 76.49 dBc for ``sfdr`` at 0.4 Vpp (76.52 dBc with the
   sparse solver), and the same ``line`` figures (carry-over spread 0.051 against 0.052 %).

The sample also took 190 s with the circuit and array of the first drawn line, beside two
other simulations, so the line itself had not become slower. The earlier bias block made
little difference (147 against 152 CPU s on one sample).

The clean-clone ``.ci/run`` with the KLU solver took 152.8 CPU minutes and 28.8 minutes on
the eight cores, a second one 151.0 CPU minutes and 28.1 minutes, and a third 146.3 CPU
minutes and 26.8 minutes, under the aim by less than the 10 % that the machine's speed
moves from run to run. In each 5 ns period the ``sfdr`` record at tt has 236 accepted
time points, most of them in the 2.5 ns after each clock edge while the non-overlap
generator's delay line switches, so a shorter run needs fewer edges in that generator, not
looser settings.

Skew goal within the simulator's spread
---------------------------------------

The goal allows the skewed ring 1 dB less SFDR than the plain one, comparing the worst
figure of each over the corners. The whole run before the KLU solver gave 74.28 against
73.40 dBc at ff_hot (0.88 dB). The clean-clone run with KLU, on the same circuit and decks,
gave 74.65 against 73.52 dBc (1.13 dB), and the skewed figure at ss_cold moved from 78.44 to
75.90 dBc. Sine fits per cell of that run's records put the cell gains within 0.023 % of
their mean and the sampling instants within 0.22 ps, and the skew moves them by at most
0.011 % and 0.27 ps. The ring skew therefore reaches the sampling instant at about 1 % of
its size. At spurs of 74 to 77 dBc (25 to 35 uV at the output for 0.4 Vpp) the goal's
margin lies within the spread that a change of linear solver gives, and the goal is listed
in ``signoff/pending`` with these figures.

Warnings in the run logs
------------------------

One warning remains in the logs of the whole-line runs and is understood. "redefinition
of .subckt sky130_fd_sc_hd__buf_2, ignored" comes from the kit's cell library, which the
configuration includes for the ring's drivers and which signoff also supplies, so the two
copies are identical. Before the ``vhold`` rail, the operating point of the ``sfdr`` and
``sfdr_skew`` runs at tt also logged "Dynamic gmin stepping failed", after which true gmin
stepping converged; it named no device, and it does not appear in the present runs. It
returned once with the first start-up device of the bias block (see Bias block could stay
off at power-up). With the present bias block it appears in the operating points
of ``make crossed`` at ff_cold (``line`` and ``sfdr``) and of the ``bias`` testbench at
ss_cold and ss_cold_fast_passives, and at none of the locked corners of CI. In every case
true gmin stepping converged, and the operating point it found is the normal one: ``vhold``
at vdd (1.620 V) with no start-up error in the ``bias`` testbench, and lag 3, no order
error and the stress, gain and SFDR of the neighbouring corners in the ff_cold ``line``
and ``sfdr`` runs. The warning names no device, and its cause in the replica loop has not
been traced. The last ``make crossed`` logged it six times: once in each ff_cold run, and
twice in each of the two ``bias`` logs, from the testbench's own ``op`` and from the
operating point that starts its transient.

Track window at ss_cold shorter than planned
--------------------------------------------

The architecture's budget asks for at least 13 track time constants at ss_cold. The
``track`` testbench (one differential cell stepped to -0.3, 0 and +0.3 V while it tracks)
gave 240.3, 319.2 and 203.0 ps at tt, ss_cold and ff_hot in ``signoff sim`` runs. A
whole-core deck with a constant input, run outside the project to read the generator's
edges, put the window from ``trk`` rising through half of ``vhold`` to ``smpb`` rising
through half of vdd at 2.82 to 2.83 ns for the four cells at ss_cold and 3.58 ns at tt.
``trk`` rises 2.79 to 2.81 ns after the clock edge at ss_cold, because it waits for the
cell's latch, for the end of the 19-stage ``smpb`` pulse, for ``bpb`` and then for four
more stages. The window therefore holds 8.8 time constants at ss_cold and 14.9 at tt.

A first project row held the time constant to 217 ps at every corner, from 13 time
constants in the ss_cold window, and missed at tt and ss_cold. The row ``track_settling``
now holds it to the budget's 250 ps at tt, where it is set, and the ss_cold aim stands in
``signoff/pending``. The remedies are a track start at most 1.47 ns after the edge at
ss_cold, or a time constant of 217 ps (the doubled clamps of an earlier trial reached
235 ps, and a larger bootstrap capacitor also helps). Neither has been tried. Every row of
the specification is met at ss_cold, where 8.8 time constants leave 0.015 % of a step,
far less than the 0.29 to 0.38 % of its own previous sample that each cell keeps there
(see Carry-over spread at 1.62 V).

Model's third-order term from the wrong record
----------------------------------------------

Every figure in this entry comes from ``make model`` at tt, with the same transistor runs,
whose bin-7 sine at 0.6 Vpp gave 72.55 dBc with its largest spur at bin 21.

The first fit took a3 from the ramp inside the ``line`` stimulus, as the plan had it. That
ramp runs from 40 to 120 ns, right after reset release, while ``vrd`` still settles, and
leaves about 15 samples over part of the range. It gave -0.18 %/V^2. The sine and steps
alone left cell 3's carry-over undetermined, so every counted sample went into the line fit,
and the model reached 68.42 dBc with its spur at bin 9 (4.12 dB off). Three changes
followed:

#. A settling term on the output step, cubed, in the model and the fit. The model gave
   68.29 dBc (4.26 dB off) and 56.8 dBc at bin 31 against the transistors' 76.49 dBc, so
   the mechanism was wrong and the term was removed.
#. The model's ``line`` run at ``reltol=1e-4``. The fit residual and the per-cell values
   moved by less than 0.01 %, so the residual is the circuit's. The model gave 73.16 dBc,
   0.61 dB off, but its spur was the bin-9 image at -73.2 dBc against -83.4 dBc, so the
   agreement was a coincidence and was not kept.
#. A curvature term in the line fit, with a3 fitted over the whole line record beside it.
   The model gave 74.61 dBc at bin 21 (2.06 dB off), but a3 (+0.82 %/V^2) no longer came
   from a slow ramp, as the specification asks.

The model bench now runs a slow full-scale ramp of its own (``benches/ramp.sp``, 52 periods,
counted from 119 ns after release) and takes a3 from it alone: -1.27 %/V^2, with a fit
residual of 7.4 uV rms. The model gives 70.74 dBc at bin 21, 1.81 dB from the transistors.
The whole-record value stays in the line fit as a nuisance term and is printed as
``a3_line_pct_per_v2``. The two harmonics agree in magnitude and not in phase (see the
design notes, under Model).

vhold rose above its level between the corners' supplies
--------------------------------------------------------

The replica loop regulates only once the replica feed carries the divider current. With 8 um
units the divider drew about 10 uA, half of the 20 uA feed, and near vdd the feed is out of
saturation (0.15 V of saturation voltage at ss_cold), so it carried 10 uA only with some
50 mV across it. Below that supply the amplifier rails, ``vg`` sits near vdd, both clamps
are off and ``vhold`` follows vdd. Just above it the replica clamp carries almost nothing,
while the main clamp at the same ``vg`` must sink the whole main feed, so ``vhold`` stayed
up to 47 mV above ``vrep``. The ``bias`` testbench now sweeps the supply at DC from 1.62 to
1.98 V in 5 mV steps, and ``signoff sim signoff/secdl.toml bias`` runs of the schematic gave
a ``vhold`` peak of 1.791 V at a 1.795 V supply at tt, 1.842 V at 1.845 V at ss_cold and
1.744 V at 1.745 V at ff_hot, so the ``vhold_peak`` row (at most 1.83 V) missed at ss_cold.
At ss_cold and 1.844 V the ``line`` bench had given 1.963 V of switch stress (Design review
of the secdl plan, Review of the finished line, item W1).

Two attempts were run, each with the ``bias`` testbench at the three corners:

#. Divider units of 40 um in place of 8 um, which draw about 2.4 uA, and the replica clamp
   widened from 8 to 16 um, so that it keeps the main clamp's current density at 1.98 V. The
   loop then takes over with some 10 mV across the replica feed, and the peak lay at 1.98 V
   at every corner (1.749, 1.805 and 1.695 V at tt, ss_cold and ff_hot). ``vhold`` at 1.98 V
   rose by 1.0 mV at ss_cold (1.8039 to 1.8049 V) and by 0.1 mV at tt, so the attempt was
   not kept.
#. The same divider with a 15 um replica clamp, slightly denser than the main clamp. The
   peaks are 1.744, 1.801 and 1.690 V, each at 1.98 V, and ``vhold`` at 1.98 V is 4.5, 2.7
   and 9.7 mV lower than before at tt, ss_cold and ff_hot. The phase margin at 1.98 V is
   85.7, 85.4 and 86.0 degrees (87.7, 87.6 and 87.6 before), and the start-up time after a
   1 us ramp 0.44, 0.79 and 0.165 us (0.90, 0.78 and 0.195 us), and zero after a 100 us
   ramp. This attempt was kept.

The clamp now also regulates at tt's 1.8 V supply, where ``vhold`` is 1.741 V against
1.785 V before, so the main feed's current flows through the clamp there. The ``bias``
testbench's supply current at tt and 1.8 V rose from 276.5 to 411.6 uA, and moved by less
than 1 uA at 1.98 V and fell by 6.7 uA at ss_cold. ``signoff sim signoff/secdl.toml line
--corner tt`` gave 2.071 mW against 1.855 mW, 1.866 V of stress against 1.909 V, gain 0.8242
against 0.8233 and no order error. With ss devices at -40 C and a 1.844 V supply, ``signoff
sim signoff/secdl.toml line --corner ss_cold --at vdd=1.844`` gave 1.925 V of stress, lag 3
and no order error. ``signoff sim signoff/secdl.toml noise --corner tt`` gave 313.6 uV
against 297.0 uV, mostly from the read state (302.7 against 285.0 uV). That testbench's
follower gates float on 1 Tohm resistors, and in a copy of it the leakage through the off
clamps left them at 1.355 V in the read state with ``vhold`` 44 mV lower, against 1.689 V
before, while a read in the line sits near ``vrd`` plus ``vhold`` less 0.9 V, about 1.5 V.

A supply stepped from 1.8 to 1.98 V still lifts ``vhold`` while the amplifier slews ``vg``
down from vdd. ``signoff sim benches/corners/crossed.toml supply_step --corner
tt,ss_cold,ff_hot --at vdd=1.98`` runs of the bias block alone gave overshoots of 71.0,
169.2 and 37.2 mV at 18 V/us at tt, ss_cold and ff_hot, against 154.5, 176.0 and 64.9 mV in
the last ``make supply_step`` (secdl datasheet, Supply steps), and 0.008, 3.1 and 0.004 mV
at 1.8 mV/us, against 37.2, 47.7 and 11.0 mV. With ss devices at -40 C the amplifier still
starts railed at 1.8 V, because the loop takes over only just above that supply.

Supply sweep needed gmin and source stepping at ss_cold
-------------------------------------------------------

Every ``bias`` log at ss_cold holds 13 "Dynamic gmin stepping failed" and 7 "True gmin
stepping failed" warnings, all from the DC supply sweep, and none at tt or ff_hot. At those
points Newton does not converge from the previous point within the iteration limit, and gmin
or source stepping then converges. Copies of the testbench run with ngspice located the
cause outside the replica loop. On the block before the fix, Newton failed even with 0.1 mV
steps, a limit of 1000 iterations left 3 failures, and the warnings remained with the block
cut down to its reference and mirrors (11 devices). With the testbench's PMOS mirror
replaced by an ideal 10 uA source into ``ibias``, the present block logged none. The device
that stalls Newton in the reference was not found (see Warnings in the run logs, which
supposed it in the replica loop). The solution found is the normal one. An upward and a
downward sweep agree within 85 uV on ``vhold``, the sweep with the ideal source gives a peak
within 0.4 mV, and the reference branch carries 9.96 uA or more at every point. The ``line``
run at ss_cold and 1.844 V logged one "Dynamic gmin stepping failed" in its operating point,
after which true gmin stepping converged, with lag 3 and no order error.

Previous output's cube left on the follower gates
-------------------------------------------------

The line's third-order term, -1.27 %/V^2 at tt on the model bench's slow ramp, set the third
harmonic at 0.6 Vpp (-73.77 dBc at tt and -73.09 dBc at ss_cold at bin 29, -79.61 dBc at
ff_hot, in ``signoff sim signoff/secdl.toml sfdr --at vin_pp=0.6`` runs of the schematic
line with the extracted array, before the change). Block runs split it by stage, and -1.10
%/V^2 of it was a cube of the previous output left on the follower gates by the ``gp``-``gn``
reset (Design review of the secdl plan, Review of the finished line, item W7).

The mechanism was found with a staircase copy of the ``line`` deck, the forerunner of the
``carry`` testbench: levels from -0.3 to +0.3 V alternating with zero inputs, the zero
samples fitted as an offset per cell plus c p + c3 p^3 of the previous output p. At tt it
gave c = -0.71 % and c3 = -1.86 %/V^2. At the end of the reset, 1.03 ns after the clock
edge, the outputs still held 12.1 % of the previous output plus a cube of 49 %/V^2, while
the shorted gates held 3.4 %. By the start of the next read, 165 ps later, the floating
gates had been pulled to 8.0 % plus a cube of 7.9 %/V^2. The outputs were still slewing
toward the new common mode when the reset opened, because the side whose gate falls slews
at the sink current, and the followers' gate-source capacitance carried the rest of that
movement onto the gates.

Each trial was run as such a staircase with ``signoff sim`` at the corners named:

#. A transmission gate across the outputs, driven by ``rst`` and ``rstb`` (NMOS 4 um, PMOS
   8 um). At tt c3 fell to -0.07 %/V^2 and c to -0.41 %, and at ff_hot c3 was +0.30 against
   -0.96 %/V^2. At ss_cold it gave -1.47 against -1.20 %/V^2, because the outputs sit near
   0.9 V at 1.62 V, where the NMOS has 0.72 V of gate drive and the PMOS little more.
   Doubling both devices gave +0.31 %/V^2 at tt, and a PMOS of 16 or 32 um left ss_cold at
   -1.55 and -0.87 %/V^2, with the outputs still 4 to 9 % off at the end of the reset.
#. The reset lengthened on a 23-stage delay line, from l12 to l23, with the read start moved
   from l18 to l22, and the output gate of the first trial. c3 was -0.18, -0.46 and +0.03
   %/V^2 at tt, ss_cold and ff_hot.
#. The same, with the reset starting at l10. c3 was -0.12, -0.13 and +0.02 %/V^2, and c
   -0.02 to -0.03 % at every corner. The pulse lasts 596, 927 and 441 ps, and ``all_off``
   moves its start by up to 16 ps from cell to cell at ff_hot, which with so little carried
   over no longer shows. This trial was kept. The read starts 175 ps later at tt (1.37 ns
   after the edge), 260 ps later at ss_cold (2.05 ns) and 130 ps later at ff_hot (1.04 ns).

The same long reset without the output gate gave c3 of -1.20 and -1.57 %/V^2 at tt and
ff_hot and -0.06 at ss_cold, so the output gate is needed where it conducts and the long
reset where it does not. The output gate sits in the follower, which gains the ports ``rst``
and ``rstb``, and the generator's ``rst`` and ``rstb`` inverters were doubled to drive it.

After the change, the ``signoff run signoff/secdl.toml`` of the clean-clone CI of commit
1b455ab gave a third-order term of -0.284 %/V^2 on the model bench's slow ramp (the
``third_order`` row, at most 0.5 %/V^2 either way), and the third harmonic at bin 29 at
0.6 Vpp of -91.64, -77.49 and -93.68 dBc at tt, ss_cold and ff_hot, against -73.77, -73.09
and -79.61 dBc. SFDR at 0.6 Vpp is 76.47, 77.49 and 74.25 dBc against 73.77, 73.09 and
75.32 dBc. At ff_hot it is now set by the interleaving spur at bin 15, 1.1 dB lower than
before, and at ss_cold still by the third harmonic. The model agrees with the transistors
within 0.11 dB at bin 7 (80.00 against 80.12 dBc, both at bin 16), against 1.81 dB before.
``make carry`` gave c3 of -0.16, -0.23 and -0.02 %/V^2 and a carry-over of -0.05, -0.02
and -0.02 % at tt, ss_cold and ff_hot, and the same testbench on the circuit before the
change -1.68, -1.29 and -1.19 %/V^2 and -0.70, -0.14 and -1.42 %. The read starts later
and the power at tt rose by 0.04 mW, with every row met at every corner.
