Design review
=============

The rows below are the failing cases found in the plan, with the fix taken and the test or run that covers each. Rows 1 to 13 come from the first review of the plan and from measuring its first link. Rows 14 to 17 come from a second reading of the plan, each checked by the shortest ngspice run that shows it. Rows 18 and 19 were found during those runs, row 20 while timing CI on two cores, rows 21 to 26 while building the paths step, and row 27 while adding the hv class. Rows 28 to 31 were found by a later reading of the correlate gates and the fit, each shown by a run, rows 32 to 36 by running the commands as a user types them, rows 37 to 39 while building the derate step, rows 40 to 42 while timing the slice at the slow and fast corners, rows 43 to 45 while adding the per-process configurations and derate at ss and ff, rows 46 to 48 while measuring the pool against xargs, rows 49 to 51 while building the stdcell part of the Liberty step, rows 52 to 60 by running every command with 73 inputs, most of them bad, as a new user would type them, rows 61 to 63 while making room in the CI run for the pad cells, rows 64 to 68 while building the whole-path bench of the written stdcell Liberty, and row 69 by running the chain on a netlist of other pads and stdcells, as an integrator would. Rows 61 and 62 are rows 20 and 21 of the review of the CI sample in the design review of the plan, and row 64 is row 24 of its first table. Rows 40, 43 and 44 are rows 17, 15 and 18 of the review of the slow and fast processes in the design review of the plan. Where the covering step is not built yet, the row says so and the rule stands on ``signoff/pending`` under the key given.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The level-shifter stage of ``sg13g2_LevelUpInv`` classed by its output supply gets r = 1, while its hv NMOS is gated from the core net and the pad fall delay drops about 0.33 ns from 1.2 to 1.5 V core.
     - high
     - Stage map with gate-drive and output domains, generalised Ideff, ratioed-stage current.
     - ``stagemap-*`` tests on ``sg13g2_LevelUpInv``, ``sg13g2_LevelUp``, ``sg13g2_LevelDown`` and ``sg13g2_a21oi_1``; the check between the typical corners, sub-stage by sub-stage (``tests/studies/pad_cv_check.tcl``, method notes). The CV/Ideff pad model misses there and is listed (``derate:pad_cv_model``), so ``derate`` scales the pad stages by their own tabulated ngspice delays (row 37). The device-current model of the pad stages (``lib/olpadpath/padmodel.tcl``, ``tests/padmodel.test``) was then judged over the whole tt grid and against the pad stage tables of tt, ss and ff (``tests/studies/pad_stage_split.tcl`` and ``tests/studies/pad_stage_model.tcl``, method notes, Pad stages through the device-current model). It misses the falling output stages by up to +62 to +80 percent at 1.05 V, 125 C, so the table stays the route.
   * - 2
     - Path decks ramp pad inputs to the stdcell supply with stdcell slew thresholds, so the pad never crosses 1.65 V.
     - high
     - Bind step rewrites every stimulus to the driven pin's supply and library thresholds.
     - ``bind-1.8`` test; the stimulus check of every port-driven path run in ``correlate`` and ``direct``, against the pin's own library (row 30).
   * - 3
     - One ``-vdd`` grid either misses the I/O supplies or fits lv devices at 3.6 V.
     - medium
     - Per-class ``-vdd``; a bare list is the lv class; the hv grid always holds 3.0, 3.3 and 3.6 V, and every hv job writes the currents with the drain at each I/O supply and its half; ``sweep`` stops when a class grid does not reach the core supply of every shipped corner.
     - ``sweep-4.*`` and ``sweep-6.*`` tests.
   * - 4
     - ``derate -vdd 0.6`` needs a factor above 2.0 and OpenSTA warns STA-0469.
     - medium
     - Refuse a factor above 2.0 with an error that names it.
     - ``derate-2.1``, ``derate-2.2`` and ``derate-5.5`` tests (2.0 written, 2.0001 refused). A core supply below the pad stage table's 1.05 V is refused before any factor is formed (``derate-6.3``).
   * - 5
     - Faults in the sweep deck or its reader never act, because signoff copies the built tables.
     - medium
     - The two sweep faults have a build step that reruns the CI sample of the sweep and the fit in the copy.
     - ``faults`` check of the signoff run: ``swap_idhigh_idlow`` and ``currents_in_milliamperes``; ``pool-3.3`` test (a reader parses the cached raw log).
   * - 6
     - Vtsat on a 75 or 150 mV grid is up to 8 mV high on hv devices, about 5 percent of Idlow.
     - medium
     - Vgs is swept in 5 mV steps and sweep and playback share one constant-current routine with log-linear interpolation.
     - ``vtsat-*`` tests; playback bench.
   * - 7
     - The 5 pF pad load exceeds ``max_capacitance`` with no OpenSTA warning.
     - low
     - 4 pF at the typical corners and a violator report that fails the step.
     - ``paths-2.5`` test; every ``paths`` run. See row 21 for the slew limit of the bidirectional pads.
   * - 8
     - 1.35 V lies on the lv grid, so the corner meant to be unseen was seen.
     - low
     - The unseen corner is 1.40 V. No unseen supply or temperature of the signoff corners lies on a sweep grid.
     - Corner table of ``signoff/olpadpath.toml``.
   * - 9
     - Pure-Tcl SHA-256 makes hashing take minutes.
     - low
     - ``sha256sum`` with per-file digests memoised within one pool run.
     - ``pool-3.1`` to ``pool-3.5`` tests.
   * - 10
     - The stdcell Liberty files have no ``voltage_map``, so a strict header reader fails on the kit's own files.
     - low
     - Supply from ``operating_conditions`` for stdcells; ``voltage_map`` for the I/O files only.
     - ``liberty-*`` tests on both classes and on garbled headers.
   * - 11
     - A 10 percent gate on the raw correlation fails on the kit's own 8 to 12 percent offset of the pad output arcs.
     - high
     - Raw correlation held to 25 percent; derate carries k per path and edge; the doubled-NMOS fault is caught by the pad drive current.
     - ``correlate`` bench (``stage_median_error_pct``, ``path_kit_error_worst_pct``); the pad drive bench and its fault.
   * - 12
     - ``sg13g2_IOPadIn`` pad to p2c rise is -5 ps in ngspice against 83 ps in the kit's table, so a stage factor would be negative.
     - medium
     - Correlation factors per path and edge; this arc on its own line, kept out of the stage median. Its whole paths miss the 25 percent bound and stand on ``signoff/pending`` (``paths:in/fall``, ``paths:io30_in/fall``).
     - ``correlate`` report, rising pad-input lines.
   * - 13
     - The difference of the N and P Ideff values of the level shifter goes negative at 1.2 V although the stage switches in 365 ps.
     - high
     - Pull-down current averaged over the output swing less the pull-up's saturation current.
     - The check between the typical corners measured the ratioed stages at 0.372 to 0.485 against 0.310 from this rule (``tests/studies/pad_cv_check.tcl``), so the rule is not used and is listed (``derate:pad_cv_model``); see rows 14 and 37. The device-current model integrates the net current over the input ramp and carries each sub-stage's input slew from the stage that drives it. It holds the shifters within -21.74 to +23.2 percent from 1.12 V up and misses them by up to +94.54 percent below, because the fight ends when the latch's other side turns (``tests/studies/pad_stage_model.tcl``, ``padmodel-2.4``, ``padmodel-3.4``).
   * - 14
     - ``derate -vdd 0.9 -temp 25``: the ratioed net current of ``sg13g2_LevelUpInv`` is negative (-36.2 uA with the pull-up's saturation current, -4.7 uA with its swing-averaged current), while the cell still switches, in 20.7 ns from ``i_n`` to ``lvld_n`` and 21.3 to 44.2 ns from ``i`` to ``o``. From 1.2 to 1.5 V the measured stage ratio is 0.376; the saturation rule gives 0.290 and the swing-averaged pull-up 0.412, so the plan's 0.350 was not reproduced.
     - high
     - Refuse a target whose ratioed net current is not clearly positive, before weighting, and hold each stage ratio to the 2.0 limit as well. The choice of pull-up current is open until the derate check between the typical corners.
     - Not needed while ``derate`` takes the pad stages from their delay table, which starts at 1.05 V, so a 0.9 V target is refused (``derate-6.3``). The ratioed current stays with the CV/Ideff pad model on the pending list (``derate:pad_cv_model``).
   * - 15
     - Held-out hv supplies: at 1.10, 1.25, 1.40 and 1.45 V, 14 of 16 hv points (L = 0.45 and 0.50 um) are flagged as weak inversion, so an hv supply gate could pass on no point. At 1.95, 2.55, 3.15 and 3.45 V none of 32 points is flagged.
     - medium
     - hv playback adds off-grid supplies 1.95, 2.55, 3.15 and 3.45 V at the off-grid temperatures. For every device built, a row requires at least one unflagged playback point at the corner's own supply.
     - ``idlow_offgrid_supply_points_sg13_hv_*`` and ``idlow_corner_supply_points_sg13_lv_*`` rows of the playback bench; ``playback-3.5`` and ``playback-3.6`` tests.
   * - 16
     - ``sg13g2_IOPadIn`` pad rise to p2c is -4.7 ps at a 0.5 ns pad transition and -118 ps at 1.0 ns (the case expected about -200 ps), so stage weights by share of the cell delay are unbounded.
     - medium
     - An unscaled ramp-crossing term plus CV/Ideff-scaled gate delays, written as one factor for the whole path.
     - The pad stage delay table holds the pad-to-core stage as ngspice gives it, ramp crossing included; the falling-endpoint input paths, whose stage is near zero or negative, stay listed (``paths:in/fall``, ``paths:io30_in/fall``) and out of the derate SDC. The CV/Ideff form with a ramp term is listed (``derate:pad_cv_model``).
   * - 17
     - The ``sg13g2_LevelDown`` hv inverter PMOS is driven by the core supply, not iovdd. With a 0.05 ns edge its delay ratio from 1.2 to 1.5 V core is 0.585; the current at ``|Vgs|`` = Vcore gives 0.570 and at ``|Vgs|`` = 3.3 V gives 1.057. At 0.5 and 1.0 ns pad edges the ratio is 0.769 and 0.830, so the stage also needs a slew term.
     - high
     - A stage's gate drive is each transistor's on-state ``|Vgs|``.
     - The stage map records it per transistor (``stagemap-*`` tests: ``Xp_hvinv`` of ``sg13g2_LevelDown`` on vdd, ``Xn_hvinv`` on iovdd). The check between the typical corners used it and still missed by -30 percent on that sub-stage without a slew term (``derate:pad_cv_model``).
   * - 18
     - ``sg13g2_LevelDown`` alone, and the whole ``sg13g2_IOPadIn``, stall with "timestep too small" before the pad reaches 1.65 V, as the pad output cells do. With the antenna shim the run completes in 1.4 s; dropping the diode series resistance instead moves the pad delays by at most 1.2 ps.
     - medium
     - The antenna shim goes ahead of the corner libraries in every deck that holds a pad cell, inputs included.
     - ``bind-1.1`` test; every ``correlate`` run.
   * - 19
     - A 5 ps cap on the transient step stops a run at a PWL breakpoint of the input (timestep 6e-24 s); a 10 ps cap or none runs through.
     - low
     - The bind step sets the step cap at 10 ps.
     - ``bind-1.2`` test.
   * - 20
     - ngspice sets its OpenMP thread count from its own ``num_threads`` (2 by default), over ``OMP_NUM_THREADS=1``. With two runs pinned to two cores, the CI sample of the sweep (30 jobs, ``taskset -c 0,1 bin/olpadpath sweep -workers 2``) took 9 min 21 s.
     - high
     - Every run folder's copy of the kit's ``.spiceinit`` ends with ``set num_threads=1``. The same sweep then took 6.3 s.
     - ``pool-1.3`` test; CI run time.
   * - 21
     - With the enable of ``sg13g2_IOPadInOut30mA`` held by case analysis, OpenSTA still gives the pad pin the slew of its three-state arcs, 1.90 ns against a 1.20 ns ``max_transition``, on both the driving and the receiving instance, so the violator check fails at any load.
     - medium
     - The slice's SDC disables the ``c2p_en`` to ``pad`` arcs of both instances and the ``c2p`` to ``pad`` arc of the receiving one, whose driver is off. The pad pin then slews 0.98 and 1.15 ns (rise, fall) at 4 pF. The three-state arcs are a later step.
     - ``paths-3.4`` test; every ``paths`` run.
   * - 22
     - ``write_path_spice`` ties the inout ``pad`` pin of the timed ``sg13g2_IOPadInOut30mA`` to a 0 V source as if it were a side input, so the pad never moves, and it adds the pad pin's own Liberty capacitance (0.37 pF), which the transistor netlist already holds.
     - high
     - The bind step drops any source and capacitor on the driving pin of a stage. OpenSTA reads the kit's table at 4.37 pF for this pad, while ngspice sees 4 pF outside the cell, and this difference is part of the measured correlation.
     - ``bind-1.7`` test.
   * - 23
     - A slash in OpenSTA's node names (``out16_reg/CLK``) is read by ngspice as a division in measure expressions.
     - low
     - The bind step writes every instance and pin separator as a double underscore.
     - ``bind-1.2`` test.
   * - 24
     - The SDC input transition of the pad inputs (0.5 ns) is read by OpenSTA in the thresholds of the first library read, the stdcell file (20 to 80 percent), and reaches the pad pin as 0.667 ns between its own 10 and 90 percent. A stimulus sized from the SDC value and the pad library's thresholds would be 25 percent faster than the slew that the kit's table is read at.
     - medium
     - The bind step sizes the pad stimulus from the STA slew at the pad pin and that pin's library thresholds, and every port-driven run checks it.
     - ``bind-1.8``, ``correlate-2.5`` tests.
   * - 25
     - The Liberty gives no pad bias for ``drive_current``. At the usual rating points the 16 mA pad gives 6.70 mA sink at 0.4 V and 9.79 mA at 0.66 V.
     - medium
     - The drive check holds the pad at the opposite rail (sink with the pad at iovdd, source with it at 0 V), which gives 16.01 and 15.98 mA on ``sg13g2_IOPadOut16mA`` and 30.02 and 29.97 mA on ``sg13g2_IOPadInOut30mA``.
     - ``drive`` bench; ``drive-*`` tests; the ``output_nmos_length`` fault (9.60 mA sink).
   * - 26
     - Without the antenna shim, a falling first pad edge of ``sg13g2_IOPadOut16mA`` does not stop with an error but crawls: after about 12 minutes of CPU it had reached 0.708 ns. The pool has no wall-clock limit, so such a run would hang CI.
     - medium
     - Every bound path deck carries the shim ahead of the corner libraries. The drive decks are operating points, where transit time carries no charge, and have none.
     - ``bind-1.1``, ``shim-*`` tests.
   * - 27
     - In an ngspice control loop, a vector made with ``let`` before a ``dc`` is gone from the plot of the next analysis. The next ``dc`` then fails with "Bad syntax", and ``wrdata`` writes the curve of the previous plot under the new drain voltage.
     - high
     - The sweep decks make every vector inside the loop body, and the pool fails any run whose log holds an error line, so such a curve never reaches a table.
     - ``pool-2.1`` test; every sweep run.
   * - 28
     - ``correlate -leave_out`` with every path run left out printed ``path_kit_error_worst_pct = 0.0000``, because the worst of an empty list was 0, so the path gate passed on no path.
     - high
     - A worst, median or count over nothing fails with an error, and every run left out must stand on ``signoff/pending`` as ``paths:NAME/EDGE``.
     - ``correlate-1.6``, ``correlate-1.7``, ``correlate-1.8``, ``correlate-1.9`` tests.
   * - 29
     - ``-leave_out`` kept runs out of k and the path figure but not out of the stage median (3.3833 percent with two runs left out and with all eight).
     - medium
     - The stage median is taken over the runs kept, as the help says.
     - ``correlate-1.5`` test, with unequal stage errors in both orders.
   * - 30
     - The run-time stimulus check compared the stimulus with the stage-table fields that had sized it, so a pad stage sized at 1.2 V with 20 and 80 percent thresholds passed and gave k = 2.7359 where 0.5495 is right.
     - high
     - The check reads the driven pin's supply from the corner's ``voltage_map`` and ``related_power_pin``, and its slew thresholds from that pin's own library header, at check time. The deck measures the stimulus at those levels.
     - ``correlate-1.10``, ``correlate-1.11``, ``correlate-2.7``, ``correlate-2.8``, ``bind-1.8.1`` tests.
   * - 31
     - ``fit -devices all -out fits/`` wrote the records of ``sg13_lv_nmos`` at ff and fs and ``sg13_hv_pmos`` at sf into ``fits/``, although ``signoff/pending`` lists them as misses left out of it.
     - medium
     - A record whose device and process stand on the list as a miss is written under ``build/fits_listed/``, and ``fit`` names the row and the folder.
     - ``fit-6.1``, ``fit-6.2`` tests.
   * - 32
     - Inside an interactive ``sta``, ``paths`` stopped with "no section 'violators'". On a terminal Tcl writes standard output with CRLF line ends, and the session's capture of ``puts`` lines keeps them, while OpenSTA's own reports end in a bare newline. An empty section also ran on to the next end marker.
     - medium
     - The captured text has its CRLF line ends turned into newlines, and sections are found line by line on exact marker lines.
     - ``interactive-1.1`` test (``sta`` through a pseudo-terminal, one path timed), ``paths-2.9`` to ``paths-2.12``, ``paths-3.7`` tests.
   * - 33
     - A failed ``paths`` run had already deleted the stage tables of the last good run, and ``correlate`` then stopped on a missing stage table.
     - medium
     - Each corner is timed in a fresh folder, which replaces the old one only when the corner succeeds. A failed run is kept as ``<corner>.failed`` for its log.
     - ``paths-3.8``, ``paths-3.9`` tests.
   * - 34
     - ``direct`` at 1.20 V and 40 C stopped both ``io30_out`` decks at the first transient point ("timestep too small", on the gate antenna diode of the N clamp), and 2 of 8 decks failed at 17 of the 25 points of the convergence study: both ``io30_out`` decks at every supply from 1.05 to 1.65 V at 40 C and at 5, 35 and 50 C at 1.20 V, and both ``out16`` decks, whose pad net has 1 mOhm, at -25 C. ``write_path_spice`` gives the net of the bidirectional pad a pi resistance of 0.5 mOhm, and at 3.3 V its 2000 S stamp leaves a current roundoff of about 1.5 pA at the pad, above ngspice's abstol of 1 pA, so Newton, gmin stepping and source stepping all fail at scattered temperatures. The 1 mOhm of ``sg13g2_IOPadOut16mA`` runs, and fails at -40 and 40 C when set to 0.5 mOhm.
     - high
     - The bind step raises any pi resistance below 10 mOhm to 10 mOhm, a time constant of 40 fs on the 4 pF pad load. The path delays of both typical corners and of ``direct`` at 1.15 V and 25 C moved by 0.0015 percent at most.
     - ``bind-1.14`` test; ``direct`` at 1.20 V and 40 C in ``.ci/run``; the convergence study of the method notes (``tests/studies/convergence.sh``, 25 points, none failed).
   * - 35
     - ``direct -vdd 0`` stopped with a message about the clock, and ``direct -temp -60`` ran 25 s before failing. A temperature outside -40 to 125 C was accepted with no word, and help printed two defaults for ``-workers`` and none for the built-in ``sweep -vdd`` grids.
     - low
     - A core supply outside the lv sweep grid is refused before any run, naming the grid. A temperature outside the shipped range is marked as extrapolated on the screen and in every file it reaches (device tables, fits records and reports, the direct report). Help prints the real defaults, and ``sweep`` prints the grids it runs.
     - ``direct-4.*``, ``direct-5.*``, ``sweep-4.10``, ``sweep-4.11``, ``sweep-7.*``, ``sweep-8.*``, ``fit-6.3``, ``cli-2.*`` tests.
   * - 36
     - A failed run's error named "ngspice exited with an error" ahead of the first fault line of its log, so the "timestep too small" line of row 34 was not shown.
     - low
     - The pool names the first fault line of the log, and the exit status only where the log has none.
     - ``pool-2.1.1`` test.
   * - 37
     - The CV/Ideff model of the pad cells, sub-stage by sub-stage with weights from the base run, misses the check from ``typ_1p20V_25C`` to 1.50 V: -25.27 percent on the ``sg13g2_LevelDown`` pad input stage (path -20.63 percent), -17 to -36 percent on the ratioed level-shifter stages and +19 to +31 percent on the hv inverters after them. On the output pads these cancel to within +0.88 to +4.16 percent, which is not guaranteed at lower supplies.
     - high
     - ``derate`` scales each pad stage by the ratio of its own ngspice delay in the path decks, tabulated on a grid of core supply and temperature and interpolated as the device currents are. The stdcell stages keep CV/Ideff. The CV/Ideff pad model is listed with its figures.
     - ``padtable-*`` tests; ``tests/studies/padtable_midpoints.tcl``; the ``derate`` bench at all six signoff corners.
   * - 38
     - A pad stage delay grid of 1.05, 1.20, 1.35, 1.50 and 1.65 V interpolated the output pads 3.7 to 5.6 percent high at supplies below 1.20 V (worst at 1.10 V and 0 C), above a quarter of the 10 percent derate bound.
     - medium
     - The grid gains 1.10 and 1.15 V. Its worst error at the grid mid-points in both axes and at the four unseen corners is then 1.31 percent.
     - ``tests/studies/padtable_midpoints.tcl``.
   * - 39
     - The ``out16`` rise deck at 1.10 V and 0 C logs "singular matrix" at the first matrix of its operating point, which dynamic gmin stepping then solves; the pool voided the run on that line.
     - medium
     - A singular-matrix warning voids a run only if no completed gmin or source stepping follows it.
     - ``pool-2.1.2`` test; the ``derate`` bench at ``u_1p10V_0C``.
   * - 40
     - At the slow corners the kit's own table gives the pad pin of ``sg13g2_IOPadInOut30mA`` a falling slew of 1.25 and 1.30 ns at no external load, above its 1.20 ns ``max_transition``, and the pin holds 0.33 to 0.39 pF of the 0.455 pF it allows, so ``paths -corner slow`` failed on the kit's own violator.
     - high
     - Each process has its own SDC, whose pad port loads are the pin's ``max_capacitance`` at the corner with the least room less the capacitance OpenSTA adds for the pin itself, rounded down to 10 fF. The ss SDC does not time the c2p to pad arc of ``io30o_pad``, the ss path list leaves ``io30_out`` out, and the path stands on ``signoff/pending`` with the kit's slews.
     - ``paths-4.*`` and ``paths-5.*`` tests (the load rule with unequal corners in both orders, a load just past each limit, both slow corners failing with the arc timed).
   * - 41
     - At exactly the room of the load rule, ``sg13g2_IOPadOut16mA`` at ``slow_1p35V_125C`` breaks its 1.20 ns ``max_transition`` by 0.24 ps (2.0646 pF), and ``report_check_types -violators`` leaves out a capacitance violation below 1 fF.
     - medium
     - The load is rounded down to 10 fF, and the worst-pin report of ``report_check_types`` is checked as well as the violator list.
     - ``paths-4.*`` and ``paths-5.*`` tests.
   * - 42
     - The iovdd of a shipped corner came from the Liberty file name.
     - low
     - The resolver takes the core supply and temperature from the stdcell operating conditions and iovdd from the I/O ``voltage_map``, and fails where a header is missing, garbled or disagrees with its pair.
     - ``kit-6.*`` tests.
   * - 43
     - At a ff corner such as ``fast_1p32V_3p6V_m40C`` the playback bench would read ``fits/sg13_lv_nmos.ff.json``, which is left out because that model misses (6.86 percent), so the bench would fail and every playback row with it; ``sg13_hv_pmos`` at sf misses by 10.26 percent, past any wider class bound.
     - high
     - One signoff configuration per process (``signoff/olpadpath_ss.toml``, ``_ff``, ``_sf``, ``_fs``). A model that misses has no record in ``fits/`` and no playback row in its process's configuration, and its pending row gives the measured error. The bench reads only the devices its command names. ``derate`` at ff takes Idlow of ``sg13_lv_nmos`` from the interpolated table and says so in the SDC.
     - ``playback-4.1`` (the ff configuration's devices, with the ``sg13_lv_nmos`` record absent) and ``playback-4.2`` (naming the absent device fails before any run); ``pending-2.*``; ``derate-6.9``; the signoff runs of the ff, sf and fs configurations in CI.
   * - 44
     - The plan's example ss pair, 1.20 V and 0 C, lies on both sweep grids, so its supply would test no interpolation.
     - low
     - The ss pair is 1.25 V and 0 C. No unseen supply or temperature of any configuration lies on a sweep grid, a pad stage grid or a table temperature.
     - ``playback-5.1``, which reads the corners of every committed configuration.
   * - 45
     - The pad stage grid had gained 1.10 V (row 38), the supply of the tt signoff corner ``u_1p10V_0C``, so the derate bench there tested no supply interpolation of the pad stages. ``playback-5.1`` failed on it when it was written.
     - medium
     - The grid below 1.20 V is 1.05, 1.08, 1.12 and 1.16 V, still no wider than 0.05 V, with 1.08 V the ss corner's own supply; each process adds the supplies of its shipped corners (1.32 V at ff).
     - ``playback-5.1``; ``padtable-4.1``; ``tests/studies/padtable_midpoints.tcl`` on the tables of all three processes.
   * - 46
     - Each run was started as ``sh -c 'exec ngspice -b deck.sp >ngspice.log 2>&1'``. The redirection closed the pool's pipe as the run began, so the pool saw the pipe end at once and its close waited for that run, and a run that finished meanwhile stood idle. The sweep's pool took 1.25 to 1.42 times as long as ``xargs`` on the same folders, and a slot of a short pad run waited for a long one.
     - high
     - The shell stays until ngspice ends, holding the pipe.
     - ``pool-4.3`` (a short run that finishes is replaced while an earlier, longer run goes on; it fails with ``exec``); ``tests/studies/sweep_xargs.tcl``.
   * - 47
     - ``nproc`` answers with ``OMP_NUM_THREADS`` where it is set, so a user who holds runs to one thread that way got one worker by default.
     - medium
     - The core count is taken with ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT`` left out, and a count that cannot be read fails.
     - ``pool-2.4``.
   * - 48
     - Tcl reads ``1e400`` as an infinite double, and the finite-number check let it through, because it looked only for the letters of nan and inf.
     - low
     - The check refuses any value that Tcl refuses in arithmetic.
     - ``sweep-2.11`` and ``sweep-2.12``.
   * - 49
     - The leakage of ``sg13g2_dfrbp_1``, averaged over the last nanosecond of a transient that stored each state, was 12 to 71 nW against 0.45 nW from signoff's own runs. The nets still settled from the edges that set the state up, and a longer run only traded that for the noise of the integration (0.3 to 2 nA either way at 90 ns).
     - high
     - The transient stores the state and reads every internal net at its end. An operating point then starts from those levels (``.nodeset``), with the inputs at the state's levels, and its supply current is the leakage. A combinational cell's states are operating points alone.
     - signoff's ``arcs`` check of ``olpadpath_stdcell`` (leakage items), which failed two states before the fix; ``charlib-7.3`` and ``charlib-7.4``.
   * - 50
     - Pin capacitance taken with the cell still, as planned, left out the charge that the output's swing couples back into the input. OpenSTA on the written file then put the summed stdcell stages of ``out16`` 10.62 percent below the direct ngspice run at ``u_1p40V_60C`` (8.93 percent at ``typ_1p20V_25C``), past the 10 percent of the whole-path check.
     - high
     - A combinational input is taken while it switches its output with no load, in the first side state that lets it. The flip-flop's inputs stay in a still state, where its clock inverters switch all the same. The same check then gives 6.48 percent at ``u_1p40V_60C``.
     - the ``stages`` bench of ``olpadpath_stdcell`` (``stdcell_stage_error_worst_pct``, at most 10 percent); signoff's capacitance items of the ``arcs`` check.
   * - 51
     - The first characteriser of the seven stdcells took about 26 minutes of CPU for one corner. Each transient was held to a 0.5 to 5 ps step over its whole window, which a fast input ramp set even where the output edge was slow, and every flip-flop run needed gmin stepping for its first operating point, so two corners would have taken the CI run far past its budget.
     - high
     - The step follows the output's estimated transition (2 to 20 ps), the flip-flop's runs start from its cleared state, side states that agree within 5 percent share one table, an interval is halved on the axis whose curvature makes the miss, the constraint brackets scale with the ramps, and the two CI corners run side by side on a core each. The grids and the 5 percent or 2 ps rule are unchanged.
     - the CI time per part in the closing note: both corners in 608 s on 2 cores, the whole run 49 min 28 s with an empty cache.
   * - 52
     - ``liberty -corner typ_1p20V_25C -cells sg13g2_inv_1`` replaced the corner's seven-cell file with a one-cell file, and a run whose only cell failed deleted the corner's file.
     - high
     - A run that leaves out a cell of the corner's file is refused before any run, because every grid of the file starts at the least pin capacitance of its run's cells. The file is replaced only when every cell it held was kept; otherwise it stays, and the run's file and report go beside it with ``.failed`` appended. Every write goes through a temporary name.
     - ``charlib-10.1`` to ``charlib-10.9``.
   * - 53
     - Ordinary runs of ``fit``, ``correlate``, ``direct``, ``derate``, ``liberty`` and ``libcheck`` wrote into the committed ``reports/``.
     - medium
     - Every ``-report`` defaults to ``build/reports``; only an explicit ``-report reports`` writes a committed sample.
     - ``cli-3.9``.
   * - 54
     - The cache trusted what it held. A cached log cut before its measures failed every rerun with "measure path is missing" and no word of the cache, and a log cut inside a number (``2.248226e-0``) was read as a delay, so ``derate -compare direct`` exited 0 with an error of -100 percent.
     - high
     - A cache entry is checked as a fresh run is (the log ends as a finished run ends, every measure of the deck is there and reads as a number), and so is the reader's reading of it. An entry that fails is dropped and run again, with one line that says so.
     - ``pool-3.6`` to ``pool-3.10``.
   * - 55
     - ``derate`` with a missing or empty ``-fits`` folder, or at ss before any ss fit, wrote into the SDC that the fit "misses (signoff/pending)", which was false.
     - high
     - A missing fits record is an error unless its device and process stand on the pending list, and the SDC gives that row's key and measured figure.
     - ``derate-6.9`` (a listed device: the SDC gives the row's key and figure), ``derate-7.1`` to ``derate-7.3`` (a record missing and not listed, a row of another process or of ``tt_cold``, a missing or empty ``-fits`` folder).
   * - 56
     - Hints sent the user the wrong way: ``derate -corner tt`` said to run ``padtable``, ``fit -corner typ`` said to run ``sweep``, a command run outside the kit's root blamed a missing table, and ``derate -corner slow`` named its missing inputs one at a time, one of them only after a six-minute ``padtable``.
     - medium
     - ``-corner`` takes a process in either spelling. A command fails at once outside the kit's root, naming it. ``derate`` lists every missing input, with the command that writes each, before any run.
     - ``cli-3.6``, ``cli-3.7``, ``cli-3.8``; ``derate-7.4`` and ``derate-7.5`` (every missing input listed at once, nothing run or written), ``derate-7.6`` (a garbled table still fails where it is read), ``libcheck-4.4`` (the derate inputs of the stage check looked for before its own runs).
   * - 57
     - ``-workers 0`` and ``-workers abc`` gave raw Tcl errors, ``padtable -workers 0`` failed after preparing 144 run folders, ``liberty`` ran its whole characterisation before finding that its ``-report`` folder could not be written, ``-max_transition 0.001`` failed after the probe runs with two raw floats, and an option given twice took the last value.
     - medium
     - The parser checks ``-workers``, refuses an option given twice and checks that every folder or file a command writes can be written, all before any run. ``-max_transition`` is held to 0.1 to 10 ns before any run, and the late check gives its times in ps and what to give instead.
     - ``cli-3.1`` to ``cli-3.5``; ``charlib-1.8``, ``charlib-1.9`` and ``charlib-10.9``.
   * - 58
     - Killing a command by its process id left its ngspice runs going.
     - medium
     - Each run leads a process group of its own, and while a pool runs a Tclx trap of SIGINT, SIGTERM and SIGHUP ends every group under way; the command exits with 128 plus the signal's number. A SIGKILL cannot be trapped.
     - ``pool-5.1`` and ``pool-5.2``.
   * - 59
     - ``libcheck -check map`` on a library without a flip-flop failed with "child process exited abnormally".
     - low
     - The message gives Yosys's first ``ERROR`` line with its place, and says when the library holds no flip-flop.
     - ``libcheck-5.2`` and ``libcheck-5.3``.
   * - 60
     - Each configuration carried its own copy of the specification's bounds, which could drift from the specification.
     - medium
     - Each configuration includes its locked limits file, an equal copy of the shared lock, and keeps only the rows that follow the implementation.
     - signoff's ``lock`` check in every ``signoff run``; ``libcheck-2.8`` reads the foreign-cell limit from the locked file.
   * - 61
     - The committed ss and ff pad stage tables would carry deck digests, but a bound deck names every file by its absolute path, so every digest differs on a clone at another path; with the paths stripped, a digest no longer covers a changed model card, a new ngspice or a changed reader, any of which leaves the committed table stale while the derate benches still pass.
     - high
     - Each row carries a stamp built as the pool builds its cache key, with the kit's root and ``$PDK_ROOT`` written as tokens, covering every included file, the OSDI binaries, the ngspice version and the Tcl files that read the run. ``.ci/run`` writes the decks again with ``padtable -check``, runs none, and fails naming the table when a stamp differs. A row made with the fallback deck carries that deck's stamp.
     - ``padtable-6.1`` to ``padtable-6.4``; ``pool-7.1`` to ``pool-7.3`` (one byte of a copied model file, one line of a reader, the same decks under two roots); the ``padtable -check`` lines of ``.ci/run``, run on a clone at another path than the one the tables were built in.
   * - 62
     - The CI budget did not close: the run stood at 44 to 49.5 minutes on 2 cores before the pad cells of the Liberty step, which add more.
     - high
     - The ss and ff pad stage tables leave the CI sample (row 61), and so does the stdcell Liberty of ``u_1p40V_60C``, committed with a stamp of its command's inputs that ``liberty -check`` holds it to before signoff judges it. Liberty decks set each point with ``alter`` instead of ``alterparam`` and ``reset``, and path decks stop at the launch edge plus twice the STA path delay plus 1 ns, with the old stop as a fallback. One timing group of ``sg13g2_IOPadOut16mA`` was timed on 2 cores before the pads join, and the pads' share of CI is worked out from it.
     - the CI time per part in the closing note of the landing; ``tests/studies/pad_group_timing.tcl``; ``reports/ci_time_benchmark.txt``; ``charlib-11.1`` to ``charlib-11.3``.
   * - 63
     - A study that copies a bound path job and rewrites its deck keeps the job's fallback deck, which is the deck bound for the original folder; a rewritten deck that missed a measure would then run as the unrewritten one, with no error.
     - low
     - A script that rewrites a bound deck rewrites its fallback deck too. The only such script is ``tests/studies/preset_settling.tcl``, which moves both.
     - ``tests/studies/preset_settling.tcl``.
   * - 64
     - ``write_path_spice`` puts every off-path load pin behind an ideal voltage-controlled source loaded by the pin capacitance of the file being timed, so a timed-path check of the written file on such decks cannot see its own pin-capacitance error. The written files define no wire load, and ``set_wire_load_model -name Zero`` stops on them with Error 480.
     - medium
     - The whole-path bench sets no wire load. With none, OpenSTA 3.1.0 places the cell of every load pin itself, but ties its side inputs to 0, leaves its outputs open and places nothing at the endpoint. The bench's bind step gives each load cell side inputs under which it switches with the net (a gate of the path keeps the path's own), loads each of its outputs with the pin capacitance of the net it drives, places the capturing register at the endpoint, and refuses a deck whose load pins sit behind controlled sources. A file that names a default wire load is refused before any run.
     - ``designpaths-4.3`` to ``designpaths-4.5``, ``designpaths-2.3``; ``libcheck -check paths`` at both CI corners (signoff bench ``paths``); ``designpaths-5.1``, where the bench's run of the path through the 32-pin select net and a deck of the same path written by hand agree within 1 percent.
   * - 65
     - ``write_path_spice`` ties the clear of the launching register to 0 unless the clear's net holds a constant, so on a design with a reset port the register is held in reset and never launches (every run of the first bench missed its measures).
     - high
     - The bind step ties the clear of every register of the path inactive.
     - ``designpaths-4.3``.
   * - 66
     - ``write_path_spice`` ties a gate's side inputs without regard to the edge or to the arc that OpenSTA timed. A mux select was tied for the other sense, so the path never switched, and ``sg13g2_a21oi_1`` B1 was tied with A1 and A2 low while OpenSTA took the arc of A1 high and A2 low, the worst of the three. Tied as OpenSTA timed it, that stage's table delay came from 98 to 34 percent above its ngspice delay (``libcheck -check paths -corner typ_1p20V_25C``).
     - high
     - Each gate takes the condition of the arc that OpenSTA timed it by, found by its delay among the arcs that OpenSTA lists for the pin pair; a gate whose arc has no condition keeps ties that pass the STA edges, and takes the first side state that does otherwise.
     - ``designpaths-3.4``, ``designpaths-3.5``, ``designpaths-4.1``, ``designpaths-4.2``.
   * - 67
     - ``write_path_spice`` joins the pins of a net without parasitics by 0.1 mOhm resistors, and a deck with a few hundred of them failed its operating point.
     - medium
     - Pin-to-pin resistances below 10 mOhm are raised to it, as the path decks of the slice raise their pi resistances.
     - ``designpaths-4.3``.
   * - 68
     - Pin capacitance taken over the whole window of a switching input with no output load counts the charge that arrives after the pin's edge has ended (16 to 20 percent of ``sg13g2_mux2_1`` A0), while the driver already holds the rail. On the whole-path bench it left the path through the 23-pin ``shift_q[1]`` 10.37 and 10.58 percent slow at ``typ_1p20V_25C`` and ``u_1p40V_60C``; the still-state figures missed the bench too (11.45 and 10.87 percent) and the stage check at ``u_1p40V_60C`` (10.56 percent).
     - high
     - Pin capacitance is the charge during the pin's own ramp, with 4 fF on every output, written per edge. The method was chosen among seven by both benches at both corners.
     - ``tests/studies/pin_capacitance.tcl`` (method notes, Pin capacitance of the combinational inputs); ``libcheck -check paths`` and ``-check stages`` at both CI corners on the committed files.
   * - 69
     - ``derate`` found the path list only beside ``-netlist`` under the same name, with the project's slice as the default, so on another netlist it said "path io16_out is not in the path list" without naming the list, and in both cases it had already written the derate SDC.
     - medium
     - ``paths`` keeps the netlist and path list it timed (``slice.v``, ``slice.paths``) beside ``slice.sdc`` in each corner's folder, and ``derate`` and ``libcheck -check stages`` read them there; ``derate`` has no ``-netlist``. A missing one is listed with the other missing inputs, a path that the list lacks is refused naming the list, and the SDC is written under a name of its own that takes its place only when the run has held.
     - ``paths-3.4.1``, ``derate-6.1.1``, ``derate-7.5.1``.
   * - 70
     - The runs that a stage ratio cannot carry were named by the project's own path names (``-leave_out`` and ``-skip`` of ``in_fall io30_in_fall``). On another slice ``correlate`` kept a rising-pad input run in k (0.19) with a worst path error of 80.93 percent and no warning, ``padtable`` refused the project's names and with ``-skip ""`` failed only after 60 runs, and ``derate`` found no factor for the run. The run was a rising endpoint, not the falling one the help described.
     - high
     - The runs are found by their arc: a pad-to-core arc on a rising pad edge whose kit delay table moves by no more than 5 percent over its input transitions, or whose ngspice stage delay is negative. They are the default of ``correlate -leave_out``, ``padtable -skip`` and ``derate -leave_out`` (the word ``arc``), each is reported on a line of its own, and each must stand on the pending list that the command reads, checked before any run where the kit's tables decide it.
     - ``correlate-5.1`` to ``correlate-5.8`` (a rising and a falling endpoint, a falling pad edge and an output run not caught, a table just inside and just past 5 percent), ``padtable-5.6``, ``derate-6.5.1``.
   * - 71
     - ``correlate`` wrote the report and ``k.csv`` of each corner as it finished, and ``direct`` and ``padtable`` opened their file before writing it, so a run that failed at its second corner, or part way through a write, left new files beside the last good ones of the other corner.
     - medium
     - Each command collects its output files and writes them through one step that puts every file under a name of its own and renames them into place only when all are written.
     - ``cli-4.1``, ``cli-4.2``, ``padtable-5.7``.
   * - 72
     - Pad loads came from the project's 4 pF, or from the room left under ``max_capacitance`` alone. On another slice 4 pF broke ``max_capacitance`` on ``sg13g2_IOPadOut4mA`` (1.11 pF allowed), ``sg13g2_IOPadTriOut16mA`` and ``sg13g2_IOPadInOut16mA``, and the room rule still broke ``max_transition`` on ``sg13g2_IOPadTriOut16mA`` at typ, so legal loads were found by trial.
     - medium
     - ``loads -netlist FILE -corner PROCESS`` prints for every pad output pin the largest port load inside ``max_capacitance`` less the pin's own capacitance and inside ``max_transition``, the pad's transition tables looked up as OpenSTA does at the c2p slews that OpenSTA gives, at the tightest corner of the process, and the SDC writers of ``tests/cases/`` take their loads from it. At the SDC's own load the looked-up slews must equal OpenSTA's.
     - ``tests/loads.test`` (the printed load passes OpenSTA's ``report_check_types`` and 10 fF more fails it, a hand calculation on the kit's ss table, a made-up table off its grid in both axes and past its last points).
   * - 73
     - ``drive`` checked only ``sg13g2_IOPadOut16mA`` and ``sg13g2_IOPadInOut30mA``, and no option selected another pad.
     - medium
     - ``drive`` checks every output pad cell of the I/O library, the 4, 16 and 30 mA cells of ``IOPadOut``, ``IOPadTriOut`` and ``IOPadInOut``, or the cells that ``-cells`` names, and signoff's drive row judges all nine at the nominal corner.
     - ``drive-7.1``; the ``drive`` bench of ``signoff/olpadpath.toml`` (``bin/olpadpath drive -workers 4``, run by hand on the landing of this row, gave a worst error of 0.10 percent over the nine cells at ``typ_1p20V_25C``).
   * - 74
     - Playback skipped supplies between grid points, and fitted lengths at grid supplies off fitted temperatures, where f(X) missed (hv PMOS -50 percent).
     - high
     - Both played; hv grid gains 1.30 and 1.65 V; missing models leave ``fits/``.
     - ``playback-3.4`` to ``3.14``, ``pending-2.3.1``.
