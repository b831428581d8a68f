Design review
=============

The plan was reviewed before design by readers who had no part in it. They worked
concrete cases by hand and reported only faults that they could show. The table keeps
each finding, what was done about it, and the run that covers it. A second reading of
the plan added case S1, a review of the first transistor line added items L1 to L7, a
review of the drawn line added items V1 to V7, a review of the finished line added items W1
to W7, and a reading of the documents against the circuit added item D1. Status names the
last run of each covering bench; a row whose figure is still unmet at some corner stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - In read, h and g float and the hold capacitor sits in series, so the read-gate and
       read-switch noise is filtered only by the follower's output pole. With 100 fF per
       output the total reached 500 to 600 uV.
     - blocks noise
     - Each output carries at least 300 fF (output MIM plus adder load). Read gates are at
       most 500 ohm, read switches at most 200 ohm, and the follower runs at 160 uA. The
       estimate integrates read-state ``.noise`` to 40 GHz and adds the sampled kT/C and
       the reset share.
     - ``noise`` at tt; ``line`` settling at every corner
   * - R2
     - Read leaves x at ``vrd`` while the boosted gate heads for the input plus 1.8 V, so
       gate-drain reached 2.1 to 2.4 V. Turning ``trk`` on first lifted h above vdd instead.
     - blocks switch_stress
     - h is clamped to vdd at least 50 ps before ``trk`` rises, which lifts x to near the
       cell's previous sample, and the boost is limited to 1.6 V at ff_hot by the ratio of
       the bootstrap MIM to the gate-node parasitic.
     - ``switch_stress`` on ``line`` (ramp, bin-8 sine, full-scale step)
   * - R3
     - Each cell's sampling edge came through its own ring output, flip-flop, wire and
       driver. A cell 20 ps late gives 50 dBc at bin 31, and ``d_cosim`` switches every
       output at one instant, so no bench would see it.
     - blocks SFDR on silicon
     - One global bottom-plate switch per side opens on the clock through one shared path.
       Each cell's own switch opens at least 50 ps later, on a release latched from the
       same path, because the shared node passes on a share of the cell edge's timing.
     - project row ``sfdr_skewed_ring`` on ``sfdr_skew``, and a goal within 1 dB of ``sfdr``
   * - R4
     - The reset level ``vcm`` followed a PMOS diode while g follows an NMOS threshold. At
       ss_cold they differed by 0.45 V and a third of the previous sample stayed on g.
     - degrades SFDR
     - The read mux shorts ``gp`` to ``gn`` in each gap, so each stays at its own common
       mode. ``vcm`` is not generated.
     - ``sample_order`` and ``sfdr`` at ss_cold
   * - R5
     - "Read while ``sel[k-1]``" also fits a downward ring, which gives one period of delay.
     - minor
     - The ring rotates upward from reset state ``0001``. Cell k is read while
       ``sel[k+3 mod 4]`` is high.
     - ``delay``
   * - R6
     - At bin 7 the largest spur can be near 50 uV, below the solver's tolerance on a 1.4 V
       node, so model agreement would compare residue.
     - blocks model_agreement
     - The agreement row runs at 0.6 Vpp, and the ``sfdr`` deck's tolerance is proven by a
       rerun at ten times tighter tolerance.
     - ``model_agreement`` (not built yet); recorded tolerance rerun of ``sfdr``
   * - R7
     - Planted faults rerun their row at every corner, and the tight tolerance raises the
       step count about 4.6 times. The CPU budget left neither out.
     - degrades margin
     - The planted circuit fault aims at the ``line`` deck. The mismatch deck runs 34
       periods. Bench ``minutes`` come from the first whole-line runs.
     - CI time in the README
   * - R8
     - Three third-order terms at -62 dBc add to 52.5 dBc in one bin. The gap was
       budgeted at 0.4 ns. A droop bench that stops the clock and reads h measures 23 times
       too much.
     - degrades margin
     - Each third-order term is budgeted at -68 dBc, the gap at 0.6 ns (tt) and 1.0 ns
       (ss_cold), and droop is taken from a cell's read-out after three extra held periods
       against its unheld read-out.
     - ``sfdr``, ``delay``, ``droop``
   * - R9
     - At start-up the bootstrap capacitors are empty and the first outputs come from cells
       that never sampled.
     - minor
     - Every deck holds ``rst_n`` low for at least two periods and discards its first eight
       output samples.
     - ``function_typ``, ``sample_order``
   * - S1
     - During a long reset the ring holds ``0001``, so cell 1 stays in read with h floating.
       Leakage can move h to either rail, and the first track after release then
       overstresses the input switch or lifts x above 1.98 V.
     - blocks switch_stress
     - While ``rst_n`` is low the non-overlap generator puts every cell in track: every h
       is clamped to vdd and every x follows the input through its bootstrapped switch.
       The ``line`` deck starts from hold nodes set apart by ``.ic`` and takes ``stress_v``
       from reset release.
     - ``switch_stress`` on ``line``
   * - L1
     - The followers' p-well to deep n-well junction came from a kit card whose series
       resistance ends far below an ohm. The follower's vgs moved 9 mV in transient, the
       third harmonic reached -30 dBc and whole-line runs stopped with "timestep too
       small".
     - blocks every row
     - A junction card in the follower with the kit's charge, leakage and temperature terms
       and no series resistance.
     - ``line``, ``sfdr``, ``mismatch``, ``noise``
   * - L2
     - The gp-gn reset started from the NOR of the read gates, whose timing depends on the
       cell, so each cell kept its own share of the previous sample. Cell gains differed by
       0.3 to 0.6 % with no mismatch.
     - degrades SFDR and gain spread
     - The reset starts and ends at fixed taps of the delay line, first l12 and l19, late
       enough that the NOR, which only guards it, had settled at every corner. Since item W7
       it runs from l10 to l23, and the outputs settle under it, so the NOR's remaining
       pull on its start carries over almost nothing.
     - ``mismatch`` without mismatch, ``sfdr`` at every corner, carry-over per cell on
       ``line`` at every corner
   * - L3
     - At ss_cold the input switch's gate rose 1.8 ns after ``trk``, so each sample kept
       6 % of the same cell's previous one and 11 samples were out of order.
     - blocks sample_order
     - A stronger, faster release of the bootstrap bottom plate and clamp PMOS twice as wide.
     - ``sample_order`` and ``delay`` at ss_cold, a step read out by every cell within 1 mV
   * - L3a
     - The droop figure at ss was the L3 memory: its reference read-outs were each cell's
       first sample after the step.
     - blocks droop
     - The L3 repair, and the droop deck's step moved a whole rotation before the reference
       read-outs.
     - ``droop`` at every corner at 85 C
   * - L4
     - At ff_hot h is kicked above vdd when x moves during track, while the clamp PMOS and
       the read-gate NMOS hold 0 V on their gates, and logic nodes in the switch overshoot
       the rail on fast edges. ``stress_v`` reached 2.13 to 2.16 V.
     - blocks switch_stress
     - The hold nodes clamp to a ``vhold`` rail that falls below vdd only where thresholds
       are low, and the switch logic and ``trk`` drivers run between ``vlow`` and ``vhold``.
     - ``switch_stress`` at every corner
   * - L5
     - ngspice lowers the truncation tolerance to 1 when XSPICE devices are present.
       ``set xtrtol=7`` runs faster but moves SFDR by 1.1 dB against a run at ten times
       tighter ``reltol``.
     - degrades CI time
     - ``reltol=1e-3`` with ngspice's own trtol is kept, and CI time comes from shorter
       ``mismatch`` and ``droop`` decks.
     - the recorded tolerance rerun of ``sfdr``
   * - L6
     - Outputs were read 50 ps before the clock edge, inside the last solver step, where
       interpolation moves them by up to 1.6 mV.
     - degrades accuracy
     - Outputs are read 200 ps before the edge.
     - known-answer tests of the measurement package, ``sfdr``
   * - L7
     - The input was taken at the ``smpb`` edge, so the track lag left 11 to 14 mV residuals
       on the steep part of the sine.
     - degrades the order check
     - One delay from 0 to 1 ns after the clock edge is fitted per run and printed as
       ``sampling_delay_ps``.
     - ``function_typ``, ``sample_order``, known-answer tests
   * - V1
     - The bias block has a feedback amplifier (the ``vhold`` replica loop) and a start-up
       device, and no row showed either. The old start error compared the transient with
       an operating point that could itself be the dead state.
     - blocks the specification's check
     - The ``bias`` testbench runs at every corner in CI. It finds the loop gain from an
       ac current into ``vz`` without opening the loop, and times the start-up against the
       end of a long transient, printing no figure where the reference branch does not
       carry ``ibias``.
     - ``bias_loop_stability``, ``bias_startup``
   * - V2
     - The replica loop rails at ss_cold (1.62 V), so it has no phase margin there. After a
       supply step from 1.8 to 1.98 V, ``vhold`` follows vdd until the loop comes out of
       saturation.
     - blocks ``bias_loop_stability`` as first written
     - The phase margin is taken at 1.98 V. The testbench prints a margin only where the
       loop regulates. The supply slew for which ``switch_stress`` holds is stated in the
       datasheet.
     - ``bias_loop_stability`` at 1.98 V; ``make supply_step``
   * - V3
     - Where the clamp is off, ``vhold`` reaches its band before a 100 us ramp ends, so the
       start-up time came out negative.
     - blocks ``bias_startup`` as first written
     - The figure is zero where the outputs settle with the supply.
     - ``bias_startup`` at ``ramp_us`` 1 and 100
   * - V4
     - On a ramp a cell's gain and its share of the previous output cannot be told apart,
       and the carry-over sets the bin-7 spurs.
     - blocks ``model_agreement``
     - The ``model`` bench runs the ``line`` stimulus itself and fits gain, carry-over,
       memory and offset per cell from its steps and sine, and the cubic term from its ramp
       alone.
     - ``model_agreement``
   * - V5
     - The stock sky130hd platform sets no slow or fast Liberty lists, so ``CORNERS = slow
       fast`` stops the first OpenROAD step.
     - blocks the flow rows
     - ``flow/run.sh`` exports ``SLOW_LIB_FILES`` and ``FAST_LIB_FILES`` from the PDK, and
       the SDC carries the 5 % derate.
     - ``flow_violations``, ``setup_slack``, ``hold_slack``
   * - V6
     - A fault on ``model_agreement`` would rerun the whole model bench at the end of CI.
     - degrades CI time
     - The circuit fault that moves a model figure (a quarter-size bootstrap capacitor) is
       caught by the short ``track_settling`` row at tt.
     - CI time
   * - V7
     - While ``rst_n`` is low both outputs sit near vss, and after release the output and
       ``vrd`` take tens of nanoseconds to settle.
     - minor
     - None in the circuit. The datasheet states the outputs during reset and the settling
       after release, which the eight discarded samples cover.
     - ``function_typ``, the datasheet
   * - W1
     - Between the corners' supplies ``vhold`` followed vdd above its clamp level, because
       the replica loop took over only once its feed, out of saturation near vdd, carried
       the divider's 10 uA. With ss devices at -40 C ``vhold`` was 1.839 V at a 1.844 V
       supply, where ``line`` gave 1.963 V of stress.
     - margin of ``switch_stress``
     - Divider units of 40 um draw about 2.4 uA, so the loop takes over with some 10 mV
       across the replica feed, and the replica clamp is 15 um. The ``bias`` testbench sweeps
       the supply at DC and prints the peak of ``vhold``.
     - project row ``vhold_peak`` (at most 1.83 V) at every corner; one ``line`` run with ss
       devices at -40 C and 1.844 V
   * - W2
     - With ff devices the stress grows with vdd and is highest at -40 C (1.961 V at 1.98 V),
       which no locked corner runs.
     - margin of ``switch_stress``
     - A project row on ``line.stress_v`` with ff devices at 1.98 V and -40 C.
     - project row ``switch_stress_ff_cold``
   * - W3
     - Listing the assembled core in the line's configuration would hide the leaves'
       layouts, or leave the ``bias``, ``track`` and ``noise`` benches without their leaves.
     - blocks rows
     - The line's configuration lists the leaves only, and the core is judged in its own.
     - open: comes with the drawn blocks
   * - W4
     - ``phase_overlaps`` as first written took a read or reset device as off once its gate
       passed half its swing, while a PMOS passing a node near 1.5 V conducts well past it.
     - wrong figure
     - Each device counts as on from the gate level at which it conducts.
     - open: comes with the drawn generator
   * - W5
     - Six more configurations run one after another would take CI to 45 to 55 minutes.
     - CI time
     - The small configurations run beside the line's, and the model bench leaves the other
       workers their cores.
     - open: comes with the drawn blocks
   * - W6
     - The measurement code wrote by hand what scipy does, and scipy was not installed.
     - minor
     - The slow ramp's third-order fit uses ``scipy.optimize.least_squares``, and scipy is
       installed with the other packages.
     - the fit's known-answer tests
   * - W7
     - The ``gp``-``gn`` reset opened while the follower outputs still slewed toward the new
       common mode, and their gate-source capacitance then put a cubic of the previous output
       on the floating gates. It was -1.10 of the line's -1.27 %/V^2 third-order term at tt
       and set the third harmonic at 0.6 Vpp.
     - margin of ``sfdr_wide``
     - The follower outputs are shorted together with the gates, and the reset runs from
       the tenth to the twenty-third stage of a longer delay line, so the outputs settle
       under it.
     - project row ``third_order`` at tt; ``sfdr_wide`` at every corner; ``make carry``
   * - D1
     - README and datasheet gave the global switch alone the sampling instant; input changes
       before the cell clamp opens still enter the sample.
     - misleads users
     - Both name the cell clamp; the datasheet asks for steady input until then.
     - the datasheet

Status of the covering runs
---------------------------

The runs named here are the ``signoff run`` of the clean-clone ``.ci/run`` of commit
1b455ab, with the benches on the KLU solver, the hold array extracted from its layout
and every other block on the schematic, unless a line says otherwise.

- R1: ``noise`` at tt gives 312 uV rms against the 400 uV limit. An earlier ``signoff sim``
  run gave 297 uV after the bench was made to take the differential held charge in the track
  state, before the changes of item W1 and W7 (see
  the design failures, under Noise bench counted the common vhold noise twice). The whole
  run, with the earlier bench, gave 816.66 uV.
- R2, S1 and L4: ``switch_stress`` gave 1.859, 1.723 and 1.950 V at tt, ss_cold and ff_hot
  from reset release, with ``vhold`` clamped by a follower on a replica loop (see the
  design failures, under Switch stress at the supply's top when cold). In a copy of the
  ff_hot ``line`` deck stopped at 40 ns, where the input is constant, the first tracks
  after a reset from leaked hold nodes stayed at the level of every later track start, so
  the reset case adds no stress of its own. That copy was run on an earlier line, with the
  first drawn array and the two-diode ``vhold``. Before the ``vhold`` rail that level was
  2.15 V at ff_hot, which is item L4.
- R3: the skewed copy gave 76.37, 78.83 and 73.74 dBc against 76.43, 78.55 and 74.54 dBc
  unskewed. The goal compares the worst figures and is met with 0.80 dB. The run before the
  read reset was lengthened missed it by 0.13 dB (74.65 against 73.52 dBc), and sine fits
  per cell of that run showed the skew moving the sampling instants by at most 0.27 ps (see
  the design failures, under Skew goal within the simulator's spread). On the first drawn
  array the worst figures differed by
  2.08 dB, and on the schematic array, with the latched clamp release, by 0.12 dB; before
  the latch, by 20 dB.
- R4, R9, L3 and L7: ``sample_order`` and ``delay`` met at every corner, with fitted
  sampling delays of 270, 335 and 225 ps after the clock edge. In a ``signoff sim`` run of
  ``line`` at ss_cold on the schematic, a full-scale step was read out by every cell within
  0.79 mV.
- R5: ``delay`` gave 3 periods at every corner.
- R6 and L5: ``make tolerance``, before the change to the KLU solver, reran ``sfdr`` at tt
  with ``reltol=1e-4`` against the ``reltol=1e-3`` runs of ``signoff sim``: 76.33 against
  76.52 dBc at 0.4 Vpp and 73.17 against 73.67 dBc at 0.6 Vpp, so the figure moves by 0.19 and 0.50 dB, the second at the
  0.5 dB that the plan allows. The earlier line gave 0.05 and 0.23 dB. The two runs of
  ``make tolerance`` took 28.6 minutes and 48 CPU minutes together on a shared machine.
- R7 and V6: the clean-clone run of ``.ci/run`` named here took 30.1 minutes and 187.5
  CPU minutes on 8 cores (recorded in the secdl overview, under CI), with pytest and both
  configurations run side by side. The run before it, of the same circuit with the
  configurations one after another, took 36.2 minutes and 218.2 CPU minutes. The model bench
  took 25.6 CPU minutes (10.0 minutes) and the line's three faults 5.2 minutes. Earlier runs
  of the line before items W1 and W7 took 26.2 to 30.6 minutes and 150.0 to 178.6 CPU
  minutes, and the machine's speed moves by up to a fifth from run to run.
- R8: ``droop`` gave 0.154, 0.231 and 0.128 mV at 85 C. In 100 ns copies of the ``sfdr``
  decks that wrote the generator's nodes, the next read gate rose 1.20 ns after the clock
  edge at tt, 1.81 to 1.83 ns at ss_cold and 0.90 ns at ff_hot, later than the plan's 0.6
  and 1.0 ns. The longer reset of item W7 moved it to 1.37, 2.05 and 1.04 ns (staircase
  runs of the line, see the design failures, under Previous output's cube left on the
  follower gates), and every row that depends on the read still holds.
- L1 and L2: ``sfdr`` gave 76.43, 78.55 and 74.54 dBc at 0.4 Vpp, limited by the spur at
  bin 15. In the run before item W7 a sine fit per cell put the gains within 0.023 % of their
  mean.
  The first drawn array gave 67.84, 69.24 and 65.37 dBc, and the array's schematic 74 to
  79 dBc.
- L2, reset timing: in the same 100 ns copies ``rst`` rose 631 to 633, 940 to 946 and 477
  to 480 ps after the clock edge at tt, ss_cold and ff_hot whichever read had ended, and
  ``all_off`` at least 90, 168 and 56 ps before the l12 tap that started it then. With the
  reset from l10 (item W7), the staircase runs put its start at 621 to 634, 916 to 923 and
  474 to 490 ps, so ``all_off`` moves it by up to 16 ps from cell to cell, while every
  cell's share of the previous output stays within 0.16 % (table below).
- L2, carry-over: the aim is that every cell keeps the same share of the previous output
  sample, within 0.1 % of that sample. The ``line`` post script fits each cell's share
  beside its gain and its share of its own previous sample, with the sampling delay fitted
  again (265, 340 and 225 ps at tt, ss_cold and ff_hot). The figures are in percent of the
  previous sample, and the standard error from the fit residuals follows each cell's
  figure in parentheses.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Cell 0
       - Cell 1
       - Cell 2
       - Cell 3
       - ``carry_over_pct``
       - ``carry_over_spread_pct``
     * - tt
       - -0.145 (0.017)
       - -0.091 (0.041)
       - -0.112 (0.018)
       - -0.064 (0.029)
       - -0.103
       - 0.081
     * - ss_cold
       - -0.215 (0.023)
       - -0.071 (0.066)
       - -0.090 (0.015)
       - -0.056 (0.064)
       - -0.108
       - 0.159
     * - ff_hot
       - -0.104 (0.018)
       - -0.072 (0.034)
       - -0.018 (0.017)
       - -0.059 (0.050)
       - -0.063
       - 0.086

  The aim is met at tt and ff_hot and missed at ss_cold, where cell 0 keeps the largest
  share, so the row ``carry_over_spread_ss_cold`` stands in ``signoff/pending``. The longer
  reset of item W7 took the mean share from -0.83, -0.30 and -1.50 % to -0.10, -0.11 and
  -0.06 %, and left cell 0 about 0.15 % apart at ss_cold, as before. In the run before it,
  fitted against each cell's own held charge, the read gave every cell -0.23 to -0.25 % at
  ss_cold. The spread comes from the sampling, whose instant is spread over the slow
  ``smpb`` edge at 1.62 V, so every cell holds 0.29 % less on the sine than on the ramp and
  the fit takes that into each cell differently. A sharper ``smpb`` edge and clamp release
  gave 0.096 % but cost the skew goal, and was not kept (see Design failures, under
  Carry-over spread at 1.62 V). The common
  share is a linear term and adds no spur, while at bin 31 each cell's difference from the
  mean acts as a gain difference. Each cell also keeps up to 0.06 % of its own previous
  sample at tt and ff_hot and 0.29 to 0.38 % at ss_cold, which a fit without that term
  reads as carry-over. Before the reset start moved from l10 to l12, ``signoff sim`` runs of
  ``line`` on the first drawn array gave spreads of 0.177, 0.263 and 0.187 %. The ``line``
  steps were moved to 200, 210, 215, 225, 230 and 235 ns for this fit, because the earlier
  steps at 215 and 235 ns both fall on cell 0 and the fit refuses that record. The moved
  steps left ``stress_v``, ``order_errors``, ``lag_periods`` and ``sampling_delay_ps`` as
  they were at every corner and ``power_mw`` as it was at tt, and raised ``gain`` by up to
  0.3 %, because the samples after a sign change are read out larger. With order errors the
  post script leaves the fit out and says so, as in the crossed-read fault.
- L3a: the droop deck now steps its input a whole rotation before the reference read-outs.
- L6: outputs are read 200 ps before the clock edge, and the known-answer tests cover both
  the read instant and the fitted sampling delay.
- V1 to V3: in the same run ``bias_loop_stability`` gave 85.7, 85.4 and 86.0 degrees at
  1.98 V (unity gain at 2.0, 1.9 and 2.1 MHz), and ``bias_startup`` 0.44, 0.79 and
  0.17 us after the 1 us ramp and 0 after the 100 us ramp, at tt, ss_cold and ff_hot. At
  tt and 1.8 V the loop does not rail as the plan expected: since the divider change of
  item W1 it regulates, with 29.1 dB of loop gain and 89.6 degrees of margin at 0.86 MHz.
  At ss_cold and 1.62 V it rails and the testbench prints no margin. With the start-up device's gate tied to ground
  in a scratch copy, every ramp run ended with the reference branch dead and printed no
  start-up time. The supply slews of ``make supply_step`` are in the datasheet, under
  Supply steps.
- V4: ``model_agreement`` gave 0.11 dB (80.00 dBc on transistors, 80.12 dBc from the
  model, both limited by the spur at bin 16), against 1.81 dB before item W7, when both
  were limited by the third harmonic at bin 21. The cubic term comes from a slow
  ramp of the model bench's own, because the ramp inside the ``line`` stimulus was too
  short (see the design failures, under Model's third-order term from the wrong record).
  The per-cell gains are fitted to about 0.015 %, not the 0.006 % of the plan, and the
  bin-7 row met without it.
- V5: ``flow_violations`` 0, ``setup_slack`` 1.80 ns at the slow corner and ``hold_slack``
  0.12 ns at the fast one.
- V6: the quarter-size bootstrap capacitor (``tests/faults/small_bootstrap.patch``) was
  caught by ``track_settling`` at tt, with 1029.2 ps against 250 ps, in about a minute of
  simulation.
- V7: in the ``line`` run at tt both outputs sat at 17.0 mV while ``rst_n`` was low. After
  release the output common mode came within 5 mV of its final 1.040 V in 111 ns and ``vrd``
  within 1 mV of its final 0.724 V in 86 ns (46 and 106 ns before items W1 and W7, with a
  final 1.081 V). The eight discarded samples end about 41 ns after release, so the first
  counted samples still see the common-mode settling, while every row is taken on the
  differential output. The datasheet gives these figures.
- W1: ``vhold_peak`` gave 1.744, 1.801 and 1.690 V at tt, ss_cold and ff_hot, each at the
  1.98 V end of the sweep, against 1.791, 1.842 and 1.744 V before the divider change. A
  ``signoff sim signoff/secdl.toml line --corner ss_cold --at vdd=1.844`` run of the
  present circuit gave 1.927 V of stress (1.963 V before), lag 3 and no order error.
- W2: ``switch_stress_ff_cold`` gave 1.962 V with ff devices at 1.98 V and -40 C.
- W3, W4 and W5: open, with the drawing of the remaining blocks; every block but the hold
  array is still simulated from its schematic and stands in ``signoff/pending``.
- W6: the tests of the third-order fit pass with ``scipy.optimize.least_squares``.
- W7: ``third_order`` gave -0.284 %/V^2 at tt (-1.27 %/V^2 before), and ``sfdr_wide``
  76.47, 77.49 and 74.25 dBc with the third harmonic at -91.64, -77.49 and -93.68 dBc at
  tt, ss_cold and ff_hot (73.77, 73.09 and 75.32 dBc, and -73.77, -73.09 and -79.61 dBc,
  before). ``make carry`` gives the carried-over cube at each corner (see the design
  failures, under Previous output's cube left on the follower gates).
