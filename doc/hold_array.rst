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
(1.001 pF with the model's perimeter term). The 32 active units sit in two rows of 17
columns on either side of a horizontal wiring channel, with a dummy unit in the centre
column of each row and a ring of dummy units around them. The dummies above the channel
are tied to vdd and the others to vss, with both plates on the same net.

=======  =======================================================
row      columns, left to right (``d`` is the centre dummy)
=======  =======================================================
one      ``p0 n2 p1 n3 p2 n0 p3 n1 d p3 n1 p2 n0 p1 n3 p0 n2``
two      ``n0 p2 n1 p3 n2 p0 n3 p1 d n3 p1 n2 p0 n1 p3 n0 p2``
=======  =======================================================

Row two is row one turned through 180 degrees with every cell index moved by two. The
arrangement has these properties, which ``tests/test_array_rows.py`` checks on the script's
tables:

* every capacitor has two units in each row and its centroid on the array's centre;
* every column holds the p and n sides of one cell, so the stubs that run side by side
  through the channel belong to the same cell;
* every capacitor has exactly one unit beside a dummy (a row end or the centre dummy);
* a unit lies beside units of the other side only, and never beside its own cell;
* every cell has eight side-by-side neighbours from the cell two on and six from the next
  and the previous cell together, split two and four for cells 0 and 2 and four and two for
  cells 1 and 3.

A vss shield of metal3 (0.4 um wide) and metal4 (1 um) runs down every gap between
columns, from the dummy rows to the channel edge, so no two units couple through their
plate edges. The 2.8 um gap keeps the metal3 shield 1.4 um from each capm edge, where
rule capm.11 asks for 1.34 um.

The channel carries one metal2 track for each x and each h node, each between two vss
shields, with one more vss track outside each edge shield so that the edge tracks see the
same surroundings as the inner ones. Every track spans the whole channel, so every node has
the same length of track. A unit drops its x stub (metal3) and its h stub (metal4) across
the whole band of its kind and connects to its own track with one via, so every stub of a
kind has the same length and crosses every other track of its band once.

The p-side switches are placed to the left of the array and the n-side switches mirrored to
the right. Above the channel are the global clamp and the four cell clamps (PMOS, in their
own n-well rings tied to vdd), and below it the four read switches (low-threshold NMOS, in
substrate rings tied to vss). Where the vertical lines from the switches to the tracks
cross the channel, a vss shield runs between every two of them. The gates and supplies run
on metal2 buses above and below the array, which reach both sides. Each cell's ``bpb`` and
``rd`` bus lies between two vss shield buses, and every gate riser runs past the outermost
bus, so the four phase lines of a kind carry the same load.

The extraction of ``signoff run signoff/hold_array.toml`` gives these wiring loads.

=================  ============================  ==================================
node               extracted wiring capacitance  largest part
=================  ============================  ==================================
h (each of eight)  138.2 to 138.4 fF             73.4 to 73.7 fF to vss
x (each of eight)  150.6 to 150.8 fF             87.3 to 87.5 fF to vss
sp, sn             70.3 fF                       30.5 fF to vdd
bpb (each)         58.3 to 58.5 fF               45.9 to 46.7 fF to vss
rd (each)          54.9 to 55.4 fF               49.2 to 50.1 fF to vss
=================  ============================  ==================================

Of each h and x total, 43.6 fF lies between the two plates of the capacitor. Most of it is Magic's metal4 to metal3
overlap capacitance counted straight through the capm plate, which in silicon shields the
two, so the extracted netlist overstates each capacitor by about 4 % and the cell gain by
about 0.5 %, equally in every cell. No two nodes of different cells share more than
1.4 fF (x to x, where the stubs cross the tracks), and the pairs of a kind (x to x, h to h,
h to x) differ by at most 0.25 fF.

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
tt       -0.8483  -0.0116 %        -0.017 to -0.005 %
ss_cold  -0.8631  -0.0105 %        -0.016 to -0.005 %
ff_hot   -0.8316  -0.0122 %        -0.018 to -0.005 %
=======  =======  ===============  =====================================

Every figure is from the extracted layout. The gain and the spread without mismatch come
from ``signoff sim signoff/hold_array.toml array --corner CORNER --samples 0``. The bounds are
the mean plus and minus three sigma of 20 fixed-seed mismatch samples, from
``signoff run signoff/hold_array.toml`` at tt and from ``signoff sim`` at the other two
corners, because ``signoff run`` draws mismatch samples at tt only. A run of the deck takes
6 to 8 CPU seconds.

The spread is systematic (cell 0 reads about 0.012 % less than the mean at every corner,
because its h nodes carry about 0.3 fF more to vss), and mismatch moves it by about
0.002 % (one sigma), because the gain depends on the capacitor only through its ratio to
the hold-node parasitic and the follower gate.

Effect on the line
------------------

In the line the array's ``vdd`` pin, which carries its n-wells, the global clamp sources and
the upper dummies, is tied to the ``vhold`` rail of the bias block. With the extracted array
in place of the schematic and its estimated plate and wire loads, the cell gain fell from
0.889 to 0.830 at tt with the first drawn array, because each hold node carried about 85 fF
of real wiring (129 fF less the overlap counted through capm) where the schematic assumed
6 fF, and each x node about 96 fF where it assumed 13 fF. The shields of the present array
add about 9 fF to each h node and 10 fF to each x node, and the whole ``signoff run`` gives
a gain of 0.823 at tt.

At ss_cold the standard read switch then failed. ``vrd`` is 0.748 V there, so the switch had
about 0.1 V of gate overdrive, and x was still up to 73 mV above ``vrd`` when the read ended
(cell 0, p side, for a 1.05 V sample). The ``line`` bench gave 9 order errors and a gain of
0.575. The read switches are therefore ``nfet_01v8_lvt`` of the same size, which gave no
order error and a gain of 0.843. A trial with the standard device at twice the width gave 8
order errors and a gain of 0.715. In hold the gate sits at 0 V and the source at ``vrd``,
so the switch is held off by minus ``vrd``.

The line's own figures on the extracted array are listed under Results in the secdl
overview. With the present array a sine fit per cell of the ``sfdr`` records puts the cell
gains within 0.023 % of their mean at every corner, and the SFDR left by the interleaving
spurs is at least 74.3 dBc (ff_hot). The first drawn array, whose cells met different
neighbours, gave gain differences of up to 0.1 % and 65.4 dBc at ff_hot. Part of that came
from the reset timing of the read path, which was mended at the same time (see the design
failures, under Reset start still followed all_off at ff_hot).
