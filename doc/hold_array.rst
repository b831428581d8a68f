Hold array layout
=================

The hold array is drawn by ``layout/hold_array.tcl``, a Magic script that places the kit's
device generators and paints every capacitor plate, wire and via explicitly. ``make gds``
writes ``build/layout/hold_array.gds``, and ``make layout`` draws it, runs
``signoff run signoff/hold_array.toml`` (DRC, LVS, extraction, the ``array`` bench and the
layout fault) and reruns the ``line`` bench on the extracted array.

.. image:: hold_array_layout.png

The picture is generated from the GDS by ``make picture`` (``layout/picture.py``) and shows
metal3, metal4 and capm as outlines.

Floorplan
---------

Each 1 pF capacitor is four ``sky130_fd_pr__cap_mim_m3_1`` units of 11 um by 11 um
(1.001 pF with the model's perimeter term). The 32 active units sit in two rows of 16 on
either side of a horizontal wiring channel, with a ring of dummy units around them. Every
dummy has both plates tied, to vdd above the channel and to vss below it.

Row one holds ``p0 n1 p2 n3 p1 n0 p3 n2 p2 n3 p0 n1 p3 n2 p1 n0`` from left to right. The
n units mirror the p units about the array's centre line, and row two repeats row one with
the sides exchanged. Every capacitor therefore has two units in each row, its centroid on
the array's centre, and every active unit has an active or dummy unit on all four sides.
The cells do not have the same neighbours, though. In row one only cell 0 meets the dummy
ring, only cell 2 meets itself (at the centre), and cells 1 and 3 meet each other where
cells 0 and 2 never do. The extraction also gives each hold node about 1.5 fF to the
sampling node of the previous cell, through the vertical lines that join the switches to
the channel, but only 0.7 fF from cell 3 to cell 0. The line shows systematic cell gain
differences of up to 0.1 % (see Effect on the line); shielding those vertical lines
equalized the coupling without removing them, so their cause is still open.

The channel carries one metal2 track for each x and each h node, each between two vss
shields. Every track spans the whole channel, so every node has the same length of track
and couples only to the shields. A unit drops its x stub (metal3) and its h stub (metal4)
across the whole band of its kind and connects to its own track with one via, so every stub
of a kind has the same length whichever track it lands on.

The p-side switches are placed to the left of the array and the n-side switches mirrored to
the right. Above the channel are the global clamp and the four cell clamps (PMOS, in their
own n-well rings tied to vdd), and below it the four read switches (low-threshold NMOS, in
substrate rings tied to vss). The gates and supplies run on metal2 buses above and below the array, which
reach both sides.

=================  ============================  ==================================
node               extracted wiring capacitance  largest part
=================  ============================  ==================================
h (each of eight)  129.1 to 129.4 fF             59.4 to 60.7 fF to the vss shields
x (each of eight)  140.4 to 140.6 fF             71.7 to 72.5 fF to vss
sp, sn             69.7 fF                       30.5 fF to vdd
=================  ============================  ==================================

These are from the Magic extraction of ``signoff run signoff/hold_array.toml``. Each h node
also shows 44.4 fF to its own x node. Most of it is Magic's metal4 to metal3 overlap
capacitance counted straight through the capm plate, which in silicon shields the two, so
the extracted netlist overstates each capacitor by about 4 % and the cell gain by about
0.5 %, equally in every cell. No two h nodes of different cells share more than 1.9 fF.

Array bench
-----------

``benches/array.sp`` runs the extracted array alone. A 100 ohm differential source at 0.9 V
common mode drives each cell's x nodes through a bench stand-in for the input switch (100 ohm
while the cell tracks, with 100 ps edges). The array's own PMOS switches clamp h to vdd and
release it at the sampling edge, and the array's own read switches take x to ``vrd``
(0.6 V from a 20 ohm bench source). Each h node carries 70 fF for the follower gate that it
sees in the line. The phases rotate as the non-overlap generator gives them, with a 5 ns
period.

Each cell samples -0.25 V for four rotations and then +0.25 V for four. The post script
reads the differential hold voltage of each cell 200 ps before the edge that ends its read,
fits gain and offset per cell, and prints ``gain_spread_pct``, the signed worst cell against
the four-cell mean. Only samples with three like samples on each side are counted, because
a level change couples from the tracking cell into the held ones and would appear as a gain
difference of up to 0.1 % that is set by the stimulus and not by the array.

=======  =======  ===============  =====================================
corner   gain     gain_spread_pct  3 sigma bound, 20 mismatch samples
=======  =======  ===============  =====================================
tt       -0.8558  0.0273 %         0.021 to 0.033 %
ss_cold  -0.8700  0.0246 %         0.019 to 0.030 %
ff_hot   -0.8398  0.0310 %         0.024 to 0.037 %
=======  =======  ===============  =====================================

Every figure is from the extracted layout. The gain and the spread without mismatch come
from ``signoff sim signoff/hold_array.toml array --corner CORNER --samples 0``. The bounds are
the mean plus and minus three sigma of 20 fixed-seed mismatch samples, from
``signoff run signoff/hold_array.toml`` at tt and from ``signoff sim`` at the other two
corners, because ``signoff run`` draws mismatch samples at tt only. A run of the deck takes
6 to 8 CPU seconds.

The spread is systematic (cell 0 reads about 0.03 % more than the mean at every corner),
and mismatch moves it by about 0.002 % (one sigma), because the gain depends on the capacitor only
through its ratio to the hold-node parasitic and the follower gate.

Effect on the line
------------------

In the line the array's ``vdd`` pin, which carries its n-wells, the global clamp sources and
the upper dummies, is tied to the ``vhold`` rail of the bias block. With the extracted array
in place of the schematic and its estimated plate and wire loads, the cell gain fell from
0.889 to 0.830 at tt, because each hold node carries about 85 fF of real wiring (129 fF less
the overlap counted through capm) where the schematic assumed 6 fF, and each x node about
96 fF where it assumed 13 fF.

At ss_cold the standard read switch then failed. ``vrd`` is 0.748 V there, so the switch had
about 0.1 V of gate overdrive, and x was still up to 73 mV above ``vrd`` when the read ended
(cell 0, p side, for a 1.05 V sample). The ``line`` bench gave 9 order errors and a gain of
0.575. The read switches are therefore ``nfet_01v8_lvt`` of the same size, which gave no
order error and a gain of 0.843. A trial with the standard device at twice the width gave 8
order errors and a gain of 0.715. In hold the gate sits at 0 V and the source at ``vrd``,
so the switch is held off by minus ``vrd``.

The line's own figures on the extracted array are listed under Results in the secdl overview. The
drawn array adds a systematic cell-to-cell gain difference of up to 0.1 % in the line
(against 0.03 % in the ``array`` bench, whose phases are ideal), which sets the interleaving
spurs of the ``sfdr`` bench.
