Device method
=============

We model the low-gate-drive current of each device through the correlation of "On Idlow with Emphasis on Speculative SPICE Modeling" (Sections 2 and 3). Idlow/Idsat is fitted as a cubic f(X) of the compound variable X of the paper, so that Idlow at a new length, supply or temperature follows from a direct Idsat and Vtsat. This note describes the method as built for ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` and ``sg13_hv_pmos``, signed off at the tt process corner, and gives the figures of its runs.

Sweep
-----

One ngspice job runs per device, length, process corner and temperature, on a transistor of W = 1 um with source and body grounded. For every supply Vdd of the grid the deck sweeps Vgs from 0 to Vdd in 5 mV steps with the drain at Vdd, and runs three operating points at the figure biases.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bias
   * - Idsat
     - Vgs = Vds = Vdd
   * - Idhigh
     - Vgs = Vdd, Vds = Vdd/2
   * - Idlow
     - Vgs = Vdd/2, Vds = Vdd
   * - Ideff
     - (Idhigh + Idlow) / 2
   * - Vtsat
     - Vgs at which Id = 100 nA * W/L with Vds = Vdd, interpolated in log(Id) between the 5 mV points

PMOS runs use negative biases, and the tables hold magnitudes. The deck prints currents in amperes; the reader stores them in uA/um, with the unit in the table's first line. For the hv class the same job also sweeps the gate up to 3.6 V with the drain at each I/O supply and its half (1.50, 1.65, 1.80, 3.00, 3.30, 3.60 V), and writes the current at every grid supply to a second table (``<device>.cross.csv``). These are the cross-domain currents of the level shifters, whose hv devices are gated from the core supply.

.. list-table:: Default grids
   :header-rows: 1

   * - Class
     - Fitted lengths (um)
     - Held-out lengths (um)
     - Supplies (V)
   * - lv
     - 0.13, 0.15, 0.17
     - 0.14, 0.16
     - 0.60 to 1.65 in 0.15 steps
   * - hv
     - 0.45, 0.55, 0.60
     - 0.50
     - 0.90 to 3.60 in 0.30 steps, and 1.30 and 1.65

Both classes use -40, 25 and 125 C. The hv grid holds 1.30 and 1.65 V because f(X) missed between the hv grid supplies without them (Held-out playback). ``-vdd`` takes a per-class dictionary, and a bare list is the lv grid. The hv grid always holds 3.0, 3.3 and 3.6 V, and ``sweep`` stops when the grid of a class it sweeps does not reach the core supply of every shipped Liberty corner (1.08 to 1.65 V).

The full sweep is 270 jobs (four devices, five process corners, three temperatures). One run on this machine took 18.4 s of wall time on 6 workers and 100.5 s of ngspice CPU time, a pool efficiency of 0.91 (``bin/olpadpath sweep -workers 6 -benchmark reports/sweep_benchmark.txt``), against 27.7 s and 0.64 before the pool change below. The CI sample is the four devices at tt, 54 jobs.

``tests/studies/sweep_xargs.tcl`` measures the pool against ``xargs -P N`` running ngspice alone in the same run folders, in one run with an empty cache, and writes ``reports/sweep_xargs_benchmark.txt``. It times the pool inside the sweep and the whole sweep (planning, folders, cache keys, runs, readers and tables). On this machine with 4 workers each way, three runs gave:

.. list-table:: Sweep of the CI sample against xargs, 4 workers, 8 cores (``tclsh tests/studies/sweep_xargs.tcl``, three runs each)
   :header-rows: 1

   * - Pool
     - xargs (s)
     - Pool over xargs
     - Whole sweep over xargs
   * - before the change (the same script on the commit before it)
     - 3.79 to 5.41
     - 1.25 to 1.42
     - 1.94 to 2.35
   * - after
     - 3.71 to 4.50
     - 1.02 to 1.07
     - 1.04 to 1.08

``reports/sweep_xargs_benchmark.txt`` is a fourth run after the change (1.02 and 1.03). With 2 workers, five runs each, after and before in turn, gave 0.98 to 1.12 (pool) and 0.99 to 1.13 (whole sweep) after the change, against 1.13 to 1.29 and 1.51 to 1.84 before. Three earlier runs each gave 1.00, 1.09 and 1.31 (pool) after, and 1.10, 1.23 and 1.28 before; in the run at 1.31 xargs took 8.55 s (8.39 s in the run before the change made beside it, and 9.4 to 11.0 s in the others). The study takes one run each way and does not repeat them. Most of the time went to how each run was started: ``sh -c 'exec ngspice ... >ngspice.log'`` closed the pool's pipe as the run began, the pool saw the end of the pipe at once, and its close then waited for that run to end, so no other finished run was seen and replaced meanwhile. The shell now stays until ngspice ends. The pool also makes the cache keys of the first runs only before starting them and the rest in batches while they run, reads each library's include closure once per call, and hashes the decks, ``.spiceinit`` files and key files of a batch with one ``sha256sum`` call each. It stores a finished run in the cache and hands it to the sweep's reader when no run is waiting to start, so the tables are read while the other runs go on. The keys are the same as before, and the tables are the same byte for byte (``sweep-7.1`` on the CI sample, fresh and from the cache, against digests of the tables written before the change).

Fit
---

For each device and corner the fit forms Equation (4) of the paper,

    X = [1 + A (T - 25)] [1 + B (Vdd - 1)] [1 - 0.5 / (1 - Vtsat/Vdd)]^alpha

and fits Idlow/Idsat = f(X) with f a cubic. The cubic is solved by least squares weighted to relative error at every trial of A, B and alpha, and Nelder-Mead (``math::optimize``) moves A, B and alpha to minimise the worst relative Idlow error over the fitted points. alpha is held to 1 to 2. The starts are fixed (alpha 1.0, 1.5 and 2.0 with A = B = 0), so the fit repeats exactly.

A record whose device and process stand on ``signoff/pending`` as a miss (``devices:DEVICE/PROCESS``) is written under ``build/fits_listed/`` and not under ``fits/``, and ``fit`` says so, so that no bench reads a model that misses.

A point is flagged as weak inversion where Vdd/2 - Vtsat < 4 n kT/q with n = 1.5 (0.154 V at 25 C, 0.206 V at 125 C). Flagged points are kept out of the fit and out of the playback figure. A fitted point whose residual exceeds three times the RMS residual, and any point where Idlow < Idhigh < Idsat does not hold, is written to ``fits/screening.csv`` beside the flagged ones, with its reason, and stays in the fit.

The figures below come from ``bin/olpadpath fit -devices all -corner tt -out fits`` on the CI sample (``reports/fit_tt.txt``). The lv NMOS record goes to ``build/fits_listed/`` rather than ``fits/``, because that model misses (Held-out playback).

.. list-table::
   :header-rows: 1

   * - Device
     - alpha
     - A (1/K)
     - B (1/V)
     - Worst fitted error
     - RMS
     - Fitted points
     - Flagged points
   * - ``sg13_lv_nmos``
     - 1.000
     - -2.99e-4
     - 0.126
     - 5.61 %
     - 3.04 %
     - 43
     - 48
   * - ``sg13_lv_pmos``
     - 1.000
     - -3.05e-4
     - 0.071
     - 2.17 %
     - 1.03 %
     - 39
     - 55
   * - ``sg13_hv_nmos``
     - 1.442
     - -1.50e-3
     - 0.200
     - 7.86 %
     - 4.39 %
     - 79
     - 38
   * - ``sg13_hv_pmos``
     - 1.000
     - -3.28e-5
     - 0.043
     - 8.16 %
     - 3.10 %
     - 73
     - 46

The paper gives A on the order of 1e-4 per K and B below 1. The lv devices land at about three times that A, the hv NMOS at fifteen times and the hv PMOS at a third, all with a negative sign, and every B is well below 1. ``reports/fit_all_corners.txt`` gives the same comparison for all four devices at all five process corners (``bin/olpadpath fit -devices all -corner all`` on the full sweep): the magnitude of A lies between 0.23 and 15 times 1e-4 per K, and B between -0.10 and 0.27 per V. The hv PMOS at ff is the one device with a positive A (2.5e-5 per K). These are compared, never used as pass marks. Note that the fit cannot tell the sign convention of A, because a flipped temperature term is absorbed by an A of the other sign, so the sign of the term is checked by a hand calculation of X at 125 C and -40 C from a fixed record (``tests/cases/``).

alpha ends at its lower bound of 1 for three of the four devices. The fit report also gives the spread about f(X) per fitted length, which checks the paper's claim of one tight curve across lengths. For the lv NMOS the worst residual reaches 5.6 percent at both 0.13 and 0.17 um while the mean residual of each length stays within 0.7 percent, so the points scatter about one curve rather than shift with length. The hv NMOS does shift with length: its mean residual is -4.4 percent at 0.45 um and +3.0 percent at 0.60 um. The tight curve therefore holds within about 2 percent for ``sg13_lv_pmos``, 5.6 percent for ``sg13_lv_nmos`` and 8 percent for the hv devices.

Study of the form of f(X)
-------------------------

The hv devices miss 5 percent on their own fitted points, so the form of f was varied with everything else held. Each form was fitted with ``bin/olpadpath fit -devices all -corner tt -form FORM`` on the full sweep's tt tables and played back with ``bin/olpadpath playback -fits <folder> -corner tt`` at the supply and temperature of the six signoff corners, on the grids of the Sweep section. The log forms fit ln(Idlow/Idsat) as a polynomial in ln X.

.. list-table:: Worst fitted error / worst held-out error / worst error between the grid supplies, over the six settings (percent)
   :header-rows: 1

   * - Form
     - ``sg13_lv_nmos``
     - ``sg13_lv_pmos``
     - ``sg13_hv_nmos``
     - ``sg13_hv_pmos``
   * - quadratic
     - 5.63 / 4.79 / 6.21
     - 2.24 / 2.17 / 2.13
     - 7.96 / 7.61 / 7.83
     - 7.45 / 6.40 / 6.46
   * - cubic
     - 5.61 / 4.77 / 6.30
     - 2.17 / 2.39 / 2.39
     - 7.86 / 8.11 / 8.14
     - 8.15 / 7.40 / 7.42
   * - quartic
     - 5.85 / 4.44 / 6.01
     - 2.17 / 2.26 / 2.22
     - 7.73 / 7.80 / 7.86
     - 7.70 / 6.64 / 6.64
   * - log-quadratic
     - 6.00 / 4.40 / 6.70
     - 2.20 / 2.12 / 2.13
     - 8.19 / 7.53 / 7.73
     - 7.53 / 6.66 / 6.82
   * - log-cubic
     - 5.74 / 4.43 / 6.13
     - 2.16 / 2.22 / 2.22
     - 7.95 / 8.16 / 8.16
     - 8.02 / 7.26 / 7.28

The held-out figures of this table come from the bench before it played the fitted lengths at the grid supplies of a temperature off the fitted grid; on today's bench the cubic gives the lv NMOS 5.42 percent and the hv PMOS 9.62 percent (Held-out playback). No form brings an hv device within 5 percent on its fitted points, and no form holds the lv NMOS within 5 percent between its grid supplies. The best form gains under a point over the cubic. The scatter is in X itself, which does not collapse the points of different lengths and temperatures onto one curve, so a different f cannot remove it. We keep the cubic, and the hv class is held to one bound of 10 percent, twice the specification's bound, with this measurement as its reason.

Held-out playback
-----------------

The device model is read by neither OpenSTA nor Yosys, so signoff judges it through the ``playback`` bench. At each signoff corner the bench runs a deck that shares no template with the sweep, on the corner's own model header and temperature, and plays two sets of points:

- Held-out points: the held-out lengths at every grid supply and at the corner's own supply. The fitted lengths at every grid supply and at the corner's own where the corner's temperature lies off the fitted grid (-40, 25 and 125 C), because the fit saw none of those points, and at the corner's own supply where only that supply lies off the grid. The hv class adds 1.95, 2.55, 3.15 and 3.45 V on every length, because at the core supplies of the signoff corners nearly every hv point is in weak inversion, and a row requires at least one unflagged hv point off the grid. Another requires, at each corner off the fitted temperatures, at least one unflagged point of a fitted length at a grid supply (``idlow_offgrid_temp_points_*``).
- Points between the grid supplies: every length at each 50 mV step from the lowest grid supply of its class to the highest, off the grid. The steps below the weak-inversion flag come back flagged, so the judged points start at the lowest unflagged supply of each length.

From each gate curve the bench takes Idsat, Idlow and Vtsat (the same constant-current routine as the sweep), predicts Idlow from f(X) and prints the worst relative error per device over the unflagged points of each set. Both figures are held to the same bound. The same bench compares the sweep table's Idsat at the grid point nearest the corner with a plain ``.op`` run, and counts the table points that break Idlow < Idhigh < Idsat.

The points between the grid supplies are where f(X) missed first. Where the last flagged grid supply and the first unflagged one lie 0.30 V apart, the fit held no point near the flag, and the cubic of the hv PMOS ran below its lowest fitted X, to -50 percent at 1.65 V, -20 C. The hv grid therefore holds 1.65 V, and 1.30 V for the same fault of the hv PMOS at ff. The lv NMOS misses at tt: by 5.8 to 6.3 percent between the grid supplies at 1.00 and 1.10 V, by 5.42 percent on its fitted 0.17 um at 1.65 V, -20 C, a grid supply at a temperature that the fit did not see, and by up to 9.66 percent at 1.125 V, -40 C (Derate). No form of f holds it within 5 percent (Study of the form of f(X)), so it has no record in ``fits/`` at tt and stands on ``signoff/pending`` as ``devices:sg13_lv_nmos/tt`` with these figures, and derate takes its Idlow at tt from the interpolated table.

The figures below come from ``tests/studies/playback_all_corners.sh`` on the fits above (its tt rows are the supplies and temperatures of the six tt signoff corners). It plays the records of listed misses too, so the lv NMOS has figures here, though it has no record in ``fits/``.

.. list-table:: Worst held-out error / worst error between the grid supplies (percent)
   :header-rows: 1

   * - Corner
     - ``sg13_lv_nmos`` (bound 5, listed)
     - ``sg13_lv_pmos`` (bound 5)
     - ``sg13_hv_nmos`` (bound 10)
     - ``sg13_hv_pmos`` (bound 10)
   * - ``typ_1p20V_25C``
     - 3.92 / 5.87
     - 1.29 / 1.90
     - 8.06 / 8.06
     - 4.36 / 5.27
   * - ``typ_1p50V_25C``
     - 3.92 / 5.87
     - 1.29 / 1.90
     - 8.06 / 8.06
     - 4.36 / 5.27
   * - ``u_1p10V_0C``
     - 4.88 / 4.94
     - 2.39 / 2.39
     - 8.11 / 8.14
     - 5.94 / 5.82
   * - ``u_1p40V_60C``
     - 4.28 / 6.30
     - 1.95 / 1.93
     - 6.27 / 6.29
     - 3.43 / 7.42
   * - ``u_1p45V_100C``
     - 4.50 / 5.93
     - 2.55 / 2.11
     - 5.66 / 5.66
     - 9.62 / 6.79
   * - ``u_1p25V_m20C``
     - 5.42 / 5.77
     - 1.82 / 1.62
     - 7.29 / 7.34
     - 7.02 / 6.88

The two shipped corners give the same figures because they play back the same points at 25 C. Of the models in ``fits/``, the hv PMOS has the least room, 0.38 percent at ``u_1p45V_100C`` (9.62 percent on its fitted 0.60 um at 1.50 V, 100 C), so it is the first to watch when the grid or the models change. The table Idsat over the ``.op`` Idsat lies between 0.999996 and 1.000003 at every corner.

The same script plays the fits of the full sweep at every process corner, at the same six settings (``reports/playback_all_corners.txt``). Its signoff configurations play ss at four corners and ff at four, and sf and fs at one each. Nine device models miss somewhere in that report, at a signoff corner or with the 10 mV step below, and each stands on ``signoff/pending`` with its worst figure and has no record in ``fits/``: the lv NMOS at tt (above), at ff (8.48 percent held-out, 7.53 percent between), at fs (7.03 and 6.37 percent) and at sf (5.81 percent between at 1.10 V, 100 C, 5.03 percent held-out at 1.65 V, 100 C), the hv NMOS at ss, and the hv PMOS at ss, ff, sf (10.62 percent held-out at 1.45 V, 100 C) and fs (10.99 percent between at 1.70 V, -20 C). The configuration of each process plays only the models that hold a record. Of those, the lv NMOS at ss comes nearest its bound, 4.77 percent between the grid supplies at the slow corners, and the hv NMOS at sf reaches 8.57 percent.

A 10 mV step between the grid supplies (``tests/studies/playback_raster.tcl 10`` with the options of the bench, at every signoff corner) finds misses that the bench's 50 mV steps pass over, again just above the flag. The hv NMOS and PMOS miss at the slow corners (10.90 and 11.04 percent at 1.53 and 1.57 V, 125 C), the hv PMOS at ``u_ff_1p45V_100C`` (10.44 percent at 1.38 V), and the lv NMOS at ``u_sf_1p40V_60C`` (5.54 percent at 1.09 V) and at ``typ_1p20V_25C`` (6.37 percent at 0.98 V). Those models stand on ``signoff/pending`` with these figures and are left out of ``fits/``.

Pad paths
---------

The slice (``tests/cases/padslice.v``) holds four short paths, each through its own instances.

.. list-table::
   :header-rows: 1

   * - Path
     - Through
     - Endpoint
   * - ``out16``
     - ``sg13g2_dfrbp_1`` CLK to Q, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``, ``sg13g2_buf_8``, ``sg13g2_IOPadOut16mA``
     - ``pad_out16``, 4 pF
   * - ``io30_out``
     - the same chain into ``sg13g2_IOPadInOut30mA``, ``c2p_en`` held 1
     - ``pad_io30_out``, 4 pF
   * - ``in``
     - ``sg13g2_IOPadIn``, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``
     - ``in_reg/D``
   * - ``io30_in``
     - ``sg13g2_IOPadInOut30mA`` with its driver off, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``
     - ``io30i_reg/D``

``paths`` reads both kit Liberty files of a shipped corner into OpenSTA, sets the ``Zero`` wire load, fails on any max_capacitance or max_slew violator and on any OpenSTA warning, and times every path to a rising and a falling endpoint. For each it writes the report, a stage table (thresholds, supplies and slews taken from each pin's own library header and ``related_power_pin``), and the deck of ``write_path_spice``, which gets a stub file of the kit cells for port order only.

``write_path_spice`` places each gate in its own subcircuit, loaded by the Liberty pin capacitances of the next stage and feeding it through a unity voltage source, so each stage sees the ngspice waveform of the one before it and the load that the kit's table lookup sees. The bind step turns this deck into a runnable one. It puts the antenna shim ahead of the corner libraries, includes the kit netlists in place of the stubs, sets ``.temp`` and ties ``sub!``. It drives a pad input to its pin's own supply with the STA slew at that pin, presets the launching register through a first clock cycle, replaces the output port load with the SDC load, raises any pi resistance below 10 mOhm to 10 mOhm, drops what ``write_path_spice`` adds on a driving pin, and writes one delay and one slew measure per stage at the pin's own threshold and supply. The step cap is 10 ps. The run stops at the launch edge plus twice the STA path delay plus 1 ns. Over the pad stage grids that stop left at least 1.12 ns after the last crossing at typ, 1.38 ns at ss and 0.37 ns at ff (``out16`` fall at 1.05 V, 125 C), read from the runs of ``bin/olpadpath padtable -corner typ`` and of the committed ss and ff tables, and every pad stage delay of the three tables came out equal to the last digit (1 fs) to the tables built with the stop before it, at the launch edge plus three STA path delays plus 2 ns. A run that misses a measure there runs once more with the same deck stopped at the launch edge plus three STA path delays plus 2 ns (``pool-6.1`` to ``pool-6.3``, and ``correlate-2.9``, where an ``out16`` deck stopped too early gives through its fallback exactly the figures of the longer deck).

``correlate`` runs the bound decks through the pool and its cache, and compares every stage and whole path with OpenSTA on the kit's tables. The correlation factor k of a path and edge is the ngspice path delay over the STA path delay.

Every run from an input port checks its stimulus against the driven pin's own library, read again from the Liberty at the time of the check, never against the stage table that sized it. The pin's supply comes from the corner's ``voltage_map`` through its ``related_power_pin`` (the operating-conditions voltage for a stdcell pin), and its slew thresholds from its own library header. The deck measures the stimulus at those levels, and the run fails unless the stimulus spans 0 V to that supply within 1 percent and its time between the thresholds is within 1 percent of the STA slew at the pin. A pad stage sized at 1.2 V with the stdcell's 20 and 80 percent thresholds, which once gave k = 2.7359 where 0.5495 is right, now fails (``correlate-2.7`` and ``correlate-2.8`` tests).

A path run named in ``-leave_out`` is kept out of k, of the worst path error and of the stage median, and must stand on ``signoff/pending`` as ``paths:NAME/EDGE``. A worst or median over no run fails rather than giving 0. By default (``-leave_out arc``) the runs left out are found by their arc rather than by name. A run is caught when it holds a pad-to-core arc on a rising pad edge whose kit delay table moves by no more than 5 percent over its input transitions, or whose ngspice stage delay is negative. The kit's rising pad-input tables move by 0.01 percent at typ and ff and by 2.5 to 3.0 percent at ss, and its falling ones by 72 to 88 percent, so ``in_fall`` and ``io30_in_fall`` are caught at every shipped corner. The report gives each caught run on a line of its own with its reason, and a caught run that the pending list lacks fails the step. ``padtable -skip`` and ``derate -leave_out`` take the same default at their base corner, from the kit's tables and the stage delays of the base's correlate runs, before any run of their own (``correlate-5.1`` to ``correlate-5.8``, ``padtable-5.6``, ``derate-6.5.1``). The figures below come from ``bin/olpadpath correlate -corner typ`` (``reports/correlate_typ_1p20V_25C.txt`` and ``reports/correlate_typ_1p50V_25C.txt``).

.. list-table:: Whole paths, ngspice against the kit's tables
   :header-rows: 1

   * - Path and endpoint edge
     - ``typ_1p20V_25C`` STA / ngspice (ps)
     - Error
     - ``typ_1p50V_25C`` STA / ngspice (ps)
     - Error
   * - ``out16`` rise
     - 2339.6 / 2184.2
     - -6.64 %
     - 2102.6 / 1977.0
     - -5.98 %
   * - ``out16`` fall
     - 2101.4 / 1933.9
     - -7.97 %
     - 1616.1 / 1472.7
     - -8.87 %
   * - ``io30_out`` rise
     - 2568.3 / 2375.3
     - -7.51 %
     - 2314.1 / 2152.2
     - -7.00 %
   * - ``io30_out`` fall
     - 2367.4 / 2167.7
     - -8.43 %
     - 1861.8 / 1685.7
     - -9.46 %
   * - ``in`` rise
     - 846.8 / 833.5
     - -1.57 %
     - 629.6 / 621.3
     - -1.31 %
   * - ``in`` fall
     - 232.7 / 127.9
     - -45.05 %
     - 173.8 / 76.2
     - -56.18 %
   * - ``io30_in`` rise
     - 851.5 / 833.5
     - -2.12 %
     - 630.5 / 621.5
     - -1.43 %
   * - ``io30_in`` fall
     - 232.7 / 127.9
     - -45.06 %
     - 174.1 / 76.2
     - -56.26 %

The median absolute stage error over the runs kept is 3.38 percent at ``typ_1p20V_25C`` and 5.39 percent at ``typ_1p50V_25C`` (3.21 percent there with the two left-out runs counted, as the figure was taken before it followed ``-leave_out``). The pad output arcs are 7.3 to 11.7 percent slower in the kit's tables than in ngspice on the kit's schematic netlist, which matches the offset seen while scoping (``sg13g2_IOPadOut16mA`` at 1.2 V: 1747 and 1463 ps in ngspice against 1903 and 1637 ps in OpenSTA, rise and fall). Note that OpenSTA looks up the bidirectional pad at 4.37 pF, its own pin capacitance included, while ngspice sees 4 pF outside the cell.

The ``in`` and ``io30_in`` paths with a falling endpoint start on a rising pad. The ``sg13g2_LevelDown`` inverter runs from the core supply and trips long before the pad reaches its 1.65 V threshold, so the pad-to-core stage is -39.0 ps in ngspice against 66.7 ps in the table at 1.2 V. These arcs are printed on their own lines and kept out of the stage median. Their whole paths miss the 25 percent bound, so they are left out of the correlation figures and of k, and stand on ``signoff/pending`` with their errors.

Pad drive
---------

The drive check ties the pad netlist to its rating. At ``typ_1p20V_25C`` (tt, 1.2 V core, 3.3 V iovdd, 25 C) the sink current is taken with c2p low and the pad held at iovdd, and the source current with c2p high and the pad held at 0 V, with ``c2p_en`` at the core supply. The Liberty gives no bias for ``drive_current``, and the opposite rail is the bias that gives the rating. The bound is 5 percent. Every output pad cell of the I/O library is checked (the 4, 16 and 30 mA cells of ``IOPadOut``, ``IOPadTriOut`` and ``IOPadInOut``), or the cells that ``-cells`` names. The figures below come from ``bin/olpadpath drive`` (signoff bench ``drive``), with the current to two decimals as the bench prints it.

.. list-table::
   :header-rows: 1

   * - Cell
     - Sink (mA)
     - Source (mA)
     - ``drive_current``
   * - ``sg13g2_IOPadOut4mA``
     - 4.00
     - 4.00
     - 4
   * - ``sg13g2_IOPadOut16mA``
     - 16.01
     - 15.98
     - 16
   * - ``sg13g2_IOPadOut30mA``
     - 30.02
     - 29.97
     - 30
   * - ``sg13g2_IOPadTriOut4mA``
     - 4.00
     - 4.00
     - 4
   * - ``sg13g2_IOPadTriOut16mA``
     - 16.01
     - 15.98
     - 16
   * - ``sg13g2_IOPadTriOut30mA``
     - 30.02
     - 29.97
     - 30
   * - ``sg13g2_IOPadInOut4mA``
     - 4.00
     - 4.00
     - 4
   * - ``sg13g2_IOPadInOut16mA``
     - 16.01
     - 15.98
     - 16
   * - ``sg13g2_IOPadInOut30mA``
     - 30.02
     - 29.97
     - 30

The worst error is 0.10 percent, and a cell of each kind gives the same currents as the others of its rating. With the output-stage NMOS length doubled in a copy of the pad netlist, the sink current of ``sg13g2_IOPadOut16mA`` falls to 9.60 mA, 40 percent low.

Convergence over the supported range
------------------------------------

Every path deck runs at any core supply of the lv sweep grid and any temperature. ``tests/studies/convergence.sh`` runs ``bin/olpadpath direct`` on all eight path decks at a fixed list of 25 points, every 0.05 V from 1.05 to 1.65 V at 40 C and every 15 C from -40 to 125 C at 1.20 V. It is run outside CI, and CI keeps the point that first failed (1.20 V, 40 C).

Before the bind step raised the pi resistances of ``write_path_spice`` below 10 mOhm to 10 mOhm, 2 of the 8 decks stopped at the first transient point at 17 of the 25 points: both ``io30_out`` decks at 16 points, and both ``out16`` decks at 1.20 V and -25 C. With it, the study ran all 25 points with no failed run (``tests/studies/convergence.sh -workers 3`` on the ``typ_1p20V_25C`` and ``typ_1p50V_25C`` decks). The path delays at both typical corners and of ``direct`` at 1.15 V and 25 C moved by 0.0015 percent at most.

Settling before the launch edge
-------------------------------

A register path deck presets its register on the first rising clock edge (2.0 ns) and launches on the second (22.0 ns), so most of each run comes before the launch. ``tests/studies/preset_settling.tcl`` binds the four register path runs of ``typ_1p20V_25C`` (``out16`` and ``io30_out``, both edges) at 1.05 and 1.65 V and at -40 and 125 C, and moves the launch edge of each bound deck. The preset edge and every ramp are kept, the falling clock edge and the switch of ``D`` stay midway between the two rising edges, and the measures and the stop move with the launch. Every stage delay, stage slew and path delay is compared with the same run at the 22 ns launch, and the run time is the ngspice elapsed time summed over the 16 decks of each launch. The decks stop at the launch plus twice the STA path delay plus 1 ns.

.. list-table:: Largest change against the 22 ns launch over every run and point (launches of 16, 12 and 8 ns from ``taskset -c 4,5 tclsh tests/studies/preset_settling.tcl -workers 2``, and of 32, 42 and 62 ns from the same command with ``-launches "32 42 62"``)
   :header-rows: 1

   * - Launch (ns)
     - ngspice elapsed (s)
     - Stage delay
     - Stage slew
     - Path delay
   * - 8
     - 75.6
     - -0.649 ps, -0.79 % (``sg13g2_a21oi_1`` A1 to Y, ``io30_out`` rise, 1.05 V, 125 C)
     - -0.076 ps, -0.42 % (``sg13g2_buf_8``, ``out16`` fall, 1.65 V, -40 C)
     - -3.863 ps, -0.115 % (``io30_out`` rise, 1.05 V, 125 C)
   * - 12
     - 90.2
     - -0.341 ps, -0.42 % (``sg13g2_a21oi_1`` A1 to Y, ``out16`` rise, 1.05 V, 125 C)
     - -0.042 ps, -0.23 % (``sg13g2_buf_8``, ``out16`` fall, 1.65 V, -40 C)
     - -0.478 ps, -0.019 % (``io30_out`` rise, 1.05 V, -40 C)
   * - 16
     - 104.7
     - -0.163 ps, -0.20 % (``sg13g2_a21oi_1`` A1 to Y, ``io30_out`` rise, 1.05 V, 125 C)
     - -0.021 ps, -0.12 % (``sg13g2_buf_8``, ``out16`` fall, 1.65 V, -40 C)
     - -0.241 ps, -0.009 % (``io30_out`` rise, 1.05 V, -40 C)
   * - 22
     - 129.9
     - reference
     - reference
     - reference
   * - 32
     - 206.5
     - +0.180 ps, +0.22 % (``sg13g2_a21oi_1`` A1 to Y, ``io30_out`` rise, 1.05 V, -40 C)
     - +0.024 ps, +0.13 % (``sg13g2_buf_8``, ``out16`` fall, 1.65 V, -40 C)
     - +0.262 ps, +0.010 % (``io30_out`` rise, 1.05 V, -40 C)
   * - 42
     - 250.7
     - +0.307 ps, +0.38 % (same stage and point)
     - +0.040 ps, +0.22 % (same stage and point)
     - +0.441 ps, +0.017 % (same run and point)
   * - 62
     - 348.1
     - +0.483 ps, +0.60 % (same stage and point)
     - +0.062 ps, +0.34 % (same stage and point)
     - +0.681 ps, +0.026 % (same run and point)

The preset is shortened only where every figure stays within 0.1 percent, so it is not shortened. At a 16 ns launch the A1 to Y delay of ``sg13g2_a21oi_1`` already moves by 0.20 percent, for a run time 1.24 times shorter. A longer preset moves the same figures the other way, and at -40 C the change still grows between 42 and 62 ns, so the figures at the 22 ns launch are not settled to 0.1 percent on that stage either. The path delays move by 0.026 percent at most, except at 8 ns.

Stage ratios between the typical corners
----------------------------------------

The first check of the derate model is to carry ``typ_1p20V_25C`` to 1.50 V and compare with ngspice at 1.50 V stage by stage, and the correlate runs at both typical corners give the measured side of that check. The ratio of each stage's ngspice delay at 1.50 V to its delay at 1.20 V (``reports/correlate_typ_1p20V_25C.txt`` and ``reports/correlate_typ_1p50V_25C.txt``) is set beside the CV/Ideff ratio of the devices at 25 C from the CI sample's tables.

.. list-table::
   :header-rows: 1

   * - Stage
     - Measured ngspice ratio, 1.50 V over 1.20 V
   * - stdcell stages (``dfrbp_1`` CLK to Q, ``a21oi_1``, ``mux2_1``, ``buf_8``), all paths and edges
     - 0.646 to 0.709
   * - ``sg13g2_IOPadOut16mA`` and ``sg13g2_IOPadInOut30mA`` c2p to pad, pad falling
     - 0.790 and 0.807
   * - the same, pad rising
     - 0.960 and 0.955
   * - ``sg13g2_IOPadIn`` and ``sg13g2_IOPadInOut30mA`` pad to p2c, pad falling
     - 0.769

At 0.13 um the lv Ideff is 188.1 and 345.7 uA/um (NMOS) and 95.0 and 175.0 uA/um (PMOS) at 1.20 and 1.50 V, so CV/Ideff scales by 0.680 and 0.679. That is within 5 percent of every stdcell stage. At 0.45 um the hv Ideff at the core supply scales CV/Ideff by 0.589 (NMOS) and 0.556 (PMOS), which matches neither pad-to-core stage at its 0.5 ns pad edge (0.769) nor the core-dependent share of the pad output cells. The pad stages were therefore split into their level-shifter, hv-inverter and driver sub-stages, each with its own currents (next section).

Pad sub-stages against CV/Ideff
-------------------------------

``tests/studies/pad_cv_check.tcl`` splits every kept pad stage at its internal nodes, measures each sub-stage in the bound decks at both typical corners (50 percent of each node's own supply), and sets its measured ratio beside the plan's model ratio. The lv gates use the lv devices at 0.13 um, the ratioed level-shifter pull-down the hv NMOS at 0.45 um gated from the core supply and averaged over its output swing from the cross-domain tables, less the saturation current of the fighting hv PMOS, and the stages on iovdd the hv devices at their own lengths. Weights come from the 1.20 V run. The figures below come from that script on the CI sample's tables and the committed fits.

.. list-table:: Sub-stage ratios from 1.20 to 1.50 V, measured against the CV/Ideff model
   :header-rows: 1

   * - Sub-stage
     - Measured
     - Model
     - Error of the model
   * - lv gates and inverters inside the pad cells
     - 0.653 to 0.692
     - 0.680 and 0.681
     - -1.7 to +4.2 %
   * - ratioed level-shifter pull-down (``lvld_n``, ``lvld``)
     - 0.372 to 0.485
     - 0.310
     - -17 to -36 %
   * - hv inverter after a ratioed fall (``ngate`` rise)
     - 0.764 and 0.840
     - 1.000
     - +31 and +19 %
   * - latch pull-up (``lvld_n`` rise)
     - 0.931 and 0.936
     - 1.000
     - +7 %
   * - output drivers and ``pgate`` fall on iovdd
     - 0.999 to 1.019
     - 1.000
     - -1.9 to 0 %
   * - ``sg13g2_LevelDown`` hv inverter on vdd
     - 0.796
     - 0.556
     - -30.1 %
   * - ``sg13g2_LevelDown`` ``p2c`` inverter
     - 0.497
     - 0.681
     - +37.0 %

Weighted over each pad stage, the model gives the output pads within +0.88 to +4.16 percent of the measured stage ratio, but only because the ratioed stages are given too much speed-up and the hv inverters after them none. On the pad input stage it misses by -25.27 percent, which is -20.63 percent on the whole ``in`` rise path at 1.50 V. The misses are a slew term carried with the driving stage (about 0.23 ps per ps of input slew on the hv inverter), the pad ramp crossing of ``sg13g2_LevelDown``, and an input-edge term on the ratioed stages, whose pull-down overtakes the pull-up only when its gate reaches about 1.02 V. The CV/Ideff pad model is therefore not used by ``derate`` and stands on ``signoff/pending`` as ``derate:pad_cv_model``.

The derate gate will compare with direct ngspice runs of the same path decks at the unseen corners. ``bin/olpadpath direct -vdd V -temp T`` runs the decks of the shipped corner with the nearest core supply, moved to the target supply and temperature. Run at 1.50 V from the ``typ_1p20V_25C`` decks (``bin/olpadpath direct -vdd 1.50 -temp 25 -base typ_1p20V_25C``), it gives the path delays below against the ``typ_1p50V_25C`` decks' own ngspice runs (``bin/olpadpath correlate -corner typ_1p50V_25C``). The output paths agree within 0.36 percent and the input paths within 1.44 percent, which on the 76 ps pad-falling input paths is 1.1 ps. The ``direct-3.1`` test holds ``out16`` rise to 1 percent.

.. list-table:: The 1.20 V decks run at 1.50 V against the 1.50 V decks (ps)
   :header-rows: 1

   * - Path and endpoint edge
     - ``direct`` from ``typ_1p20V_25C``
     - ``typ_1p50V_25C`` decks
     - Difference
   * - ``out16`` rise
     - 1969.8
     - 1977.0
     - -0.36 %
   * - ``out16`` fall
     - 1469.7
     - 1472.7
     - -0.20 %
   * - ``io30_out`` rise
     - 2145.1
     - 2152.2
     - -0.33 %
   * - ``io30_out`` fall
     - 1682.8
     - 1685.7
     - -0.17 %
   * - ``in`` rise
     - 618.4
     - 621.3
     - -0.47 %
   * - ``in`` fall
     - 75.1
     - 76.2
     - -1.44 %
   * - ``io30_in`` rise
     - 618.4
     - 621.5
     - -0.50 %
   * - ``io30_in`` fall
     - 75.1
     - 76.2
     - -1.44 %

At the four unseen corners ``direct`` gives the path delays below, the measured side of the derate gate.

.. list-table:: Direct ngspice path delays (ps), ``bin/olpadpath direct``
   :header-rows: 1

   * - Path and endpoint edge
     - ``u_1p10V_0C``
     - ``u_1p25V_m20C``
     - ``u_1p40V_60C``
     - ``u_1p45V_100C``
   * - ``out16`` rise
     - 2302.9
     - 1949.3
     - 2169.2
     - 2322.6
   * - ``out16`` fall
     - 2254.8
     - 1652.0
     - 1680.3
     - 1756.4
   * - ``io30_out`` rise
     - 2501.9
     - 2133.0
     - 2352.0
     - 2509.4
   * - ``io30_out`` fall
     - 2494.8
     - 1865.2
     - 1912.3
     - 2001.4
   * - ``in`` rise
     - 991.5
     - 786.2
     - 675.1
     - 650.9
   * - ``io30_in`` rise
     - 991.6
     - 786.1
     - 675.0
     - 651.0

The base is ``typ_1p20V_25C`` for 1.10 and 1.25 V and ``typ_1p50V_25C`` for 1.40 and 1.45 V. The falling-endpoint input paths are left out, as in the correlation.

Pad stages through the device-current model
-------------------------------------------

The plain CV/Ideff ratio misses the pad sub-stages (previous section), so we gave each class of pad sub-stage a current of its own, taken from the device tables and the cross-domain tables alone, and judged the result over the whole grid of the pad stage tables. ``lib/olpadpath/padmodel.tcl`` holds the model and ``tests/padmodel.test`` its tests. Each class's current is compared once with a plain ngspice ``.op`` of the same device at the same bias and temperature.

.. list-table:: Classes of pad sub-stage and their currents
   :header-rows: 1

   * - Class
     - Current
   * - lv gates, hv inverters, latch pull-ups, drivers on iovdd
     - W times Ideff at the output supply. The delay is a ramp part and a step part, the ramp share from the alpha-power law with Vtsat and alpha read from the table (Idsat at V and at V - 0.15 V).
   * - ratioed level-shifter pull-down
     - The hv NMOS at its gate voltage, averaged over its drain at iovdd and iovdd/2, less the pull-up at Vgs = iovdd and Vds = iovdd/2, integrated over the linear input ramp until the base corner's charge is reached.
   * - ``sg13g2_LevelDown`` input inverter
     - The hv PMOS from vdd at vdd - V(pad) against the hv NMOS at V(pad), integrated from the trip point over the pad ramp, which gives the ramp-crossing term.
   * - ``p2c`` inverter after it
     - The same ramp integration on the lv tables.
   * - protection resistor
     - Passive, held at its base delay.

A sub-stage's input slew at a point is its base input slew times the slew ratio of the sub-stage that drives it, so the part of a delay that follows its input slew is carried with the driving stage. The model reads biases that the sweep did not give before, so the cross-domain sweep gained drains at the core supplies and their halves (hv and lv) and gates from 0.30 to 1.15 V. Every earlier row of the tables is unchanged, and the CI sample's sweep of the five processes took about 5 s more on 2 workers.

``tests/studies/pad_stage_split.tcl`` runs every kept pad stage of the slice with a measure at each internal node, at every point of the tt pad stage table (1.05 to 1.65 V, -40, 25 and 125 C, 144 runs from the ``typ_1p20V_25C`` decks) and at the ss and ff base corners. Its stage delays equal the pad stage tables within 0.001 ps, and its sub-stage delays sum to the stage delay within 0.001 ps. ``tests/studies/pad_stage_model.tcl`` sets the model against that split and against the pad stage tables of tt, ss and ff. The figures below come from these two scripts on the CI sample's tables and fits of the landing that gave the hv grid 1.30 and 1.65 V, with the tt pad table built by ``bin/olpadpath padtable -corner typ`` and the committed ss and ff tables.

.. list-table:: Sub-stage error at every point of the tt grid, plain CV/Ideff and the device-current model (percent)
   :header-rows: 1

   * - Sub-stage
     - Plain CV/Ideff
     - Model
     - Worst point of the model
   * - lv gates
     - -6.49 to +6.84
     - -18.44 to +7.86
     - ``io30_out`` rise, ``i_n``, 1.65 V, 125 C
   * - ratioed level shifters
     - -43.09 to +756.76
     - -21.68 to +94.54
     - ``out16`` fall, ``lvld_n``, 1.05 V, 125 C
   * - hv inverters after a ratioed fall
     - -12.03 to +43.80
     - -6.42 to +118.18
     - ``out16`` fall, ``ngate``, 1.05 V, 125 C
   * - latch pull-ups
     - -28.38 to +12.70
     - -11.04 to +5.98
     - ``out16`` rise, ``lvld_n``, 1.08 V, 125 C
   * - drivers and hv inverters on iovdd
     - -5.65 to +6.06
     - -5.65 to +3.81
     - ``io30_out`` fall, ``pad``, 1.65 V, -40 C
   * - ``sg13g2_LevelDown`` hv inverter
     - -42.43 to +48.28
     - -0.48 to +1.01
     - ``io30_in`` rise, 1.05 V, -40 C
   * - ``p2c`` inverter
     - -31.76 to +72.16
     - -3.22 to +24.85
     - ``io30_in`` rise, 1.65 V, 125 C
   * - protection resistors
     - -5.04 to +5.95
     - -5.04 to +5.95
     - ``in`` rise, 1.65 V, -40 C

.. list-table:: Summed model against the whole pad stage of the pad stage tables, worst point (percent)
   :header-rows: 1

   * - Pad stage
     - tt
     - ss
     - ff
   * - ``in`` rise, ``io30_in`` rise
     - +1.46 (1.65 V, 125 C)
     - +1.87 (1.05 V, -40 C)
     - +1.99 (1.65 V, 125 C)
   * - ``out16`` rise
     - -3.20 (1.65 V, 125 C)
     - +9.40 (1.35 V, -40 C)
     - -2.90 (1.65 V, 125 C)
   * - ``io30_out`` rise
     - -2.90 (1.65 V, 125 C)
     - not timed at ss
     - -2.49 (1.65 V, 125 C)
   * - ``out16`` fall
     - +62.03 (1.05 V, 125 C)
     - +19.01 (1.05 V, 125 C)
     - +80.28 (1.05 V, 125 C)
   * - ``io30_out`` fall
     - +57.15 (1.05 V, 125 C)
     - not timed at ss
     - +74.34 (1.05 V, 125 C)

The ramp-crossing term carries the pad input stage, and the stages on a rising pad hold within 3.2 percent at tt and ff. The falling output stages do not. Their ratioed level shifter is predicted at 5.4 times its base delay at 1.05 V and 125 C (1992 ps against 366 ps, from a net current of 10.1 uA against 56.5 uA at the base), where ngspice gives 1024 ps, 2.8 times. The fight between the pull-down and the latch's pull-up ends part way through the swing, once the other side of the latch turns and shuts the pull-up off. That is a transient of two coupled nodes, which no current of a single device in the tables describes, and no fixed reading of the pull-up's bias holds both ends of the grid (a drain of 0.9 or 0.6 V in place of iovdd/2 repairs the low supplies and misses by +10 to +20 percent from 1.35 V up). The inflated slew of the shifter is then carried into the hv inverter after it, and the lv gates lose accuracy to the carried slew (-18.44 percent against -6.49 percent with each gate on its own).

No process holds every pad stage within 5 percent at every grid point (2 of 6 stages miss at tt, 2 of 4 at ss, 2 of 6 at ff), so derate keeps the pad stage table as the route at every process, and ``derate:pad_cv_model`` stays on ``signoff/pending`` with these figures. A model of the shifter would need a characterisation of the half-latch itself, a run beyond the device tables.

Derate
------

``bin/olpadpath derate -vdd V -temp T`` writes ``set_timing_derate`` lines that carry the paths of a shipped corner of the tt, ss or ff process (``-corner typ``, ``slow`` or ``fast``) to the target core supply and temperature. The I/O supply stays at the base corner's. The base is the shipped corner whose lv CV/Ideff is closest to the target's (the geometric mean of the NMOS and PMOS ratios, ties to the lower supply). Each stage of a path gets k of its path and endpoint edge, from ``correlate`` at the base, times its own ratio r, so that at the base itself the derated path equals its ngspice run.

- A stdcell stage takes r = (V_target / Ideff_target) / (V_base / Ideff_base) of ``sg13_lv_nmos`` for a falling output and ``sg13_lv_pmos`` for a rising one, at 0.13 um. Idsat, Idhigh and Vtsat are interpolated from the device tables (ln I by monotone cubic in Vdd at each table temperature, then quadratic in T), and Idlow comes from f(X) unless the target or the base is in weak inversion, or ``fits/`` holds no record of the device at that process because its fit misses (``sg13_lv_nmos`` at tt and ff), where the table's Idlow is used and the SDC gives, for each point, the pending row (``devices:DEVICE/PROCESS``) and its measured error. A missing record whose device and process stand on no such row is an error. Before any run, ``derate`` looks for every input it reads (the slice and its path list, the lv device tables, the fits records, the path runs, ``slice.sdc`` and ``k.csv`` of each corner that can be the base, the pad stage table, and with ``-compare direct`` the path decks) and fails once, listing each missing one with the command that writes it.
- A pad stage takes r from the pad stage table of ``bin/olpadpath padtable -corner PROCESS``: the pad stage's own ngspice delay in the path decks of the process's shipped corner of lowest supply (``typ_1p20V_25C``, ``slow_1p08V_125C``, ``fast_1p32V_m40C``) at 1.05, 1.08, 1.12, 1.16, 1.20, 1.35, 1.50 and 1.65 V, with the supplies of the process's shipped corners added (1.32 V at ff), and at -40, 25 and 125 C, interpolated in the same way on the delay itself. The grid holds every shipped corner of the process, so r is exactly 1 at either base, and no unseen signoff supply or temperature (``playback-5.1``).
- OpenSTA keys ``-rise`` and ``-fall`` on the input edge, so an inverting arc takes its output-fall factor under ``-rise``. The register's two output edges share the clock's rising key and take the mean of their factors, with both printed.

A core supply outside the pad stage table (1.05 to 1.65 V) is refused, never extrapolated, and so is any factor above 2.0, where OpenSTA warns. A temperature outside -40 to 125 C is marked as extrapolated in the SDC. The runs caught by their arc at the base corner (``in_fall`` and ``io30_in_fall``), each listed on ``signoff/pending``, are left out of the SDC. OpenSTA then reads the base corner's Liberty, the slice, its SDC and the derate file with no error or warning, and the step fails unless every path's derated delay equals the one its written factors give to 0.1 percent, which catches a factor under the wrong key.

With ``-compare direct`` the step runs the same path decks in ngspice at the target (``direct``) and prints the error of every derated path against them. A shipped target is then derated from the other shipped corner, because its own corner would be no evidence. This is the ``derate`` bench of signoff, held to 10 percent at all six signoff corners.

The figures below come from the ``derate`` bench in a CI run on 2 cores (``.ci/run``, 34 min 54 s, on the landing that left the lv NMOS out of ``fits/`` at tt, where derate now takes its Idlow from the interpolated table; against the run before it, with Idlow from f(X), the derated delays moved by 2.6 ps at most and the errors by 0.13 percentage points at most). The worst error is 0.94 percent (``io30_in`` rise at ``u_1p10V_0C``), against the bound of 10 percent. The shipped corners derated from each other, the check between the typical corners, agree within 0.86 percent. Every derated delay equals the one its factors give, read back through OpenSTA.

.. list-table:: Derated OpenSTA path delays against direct ngspice runs of the same decks (ps), ``derate`` bench of ``signoff run signoff/olpadpath.toml`` in CI
   :header-rows: 1

   * - Corner (base)
     - Path and endpoint edge
     - Derated
     - ngspice
     - Error
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``in`` rise
     - 982.3
     - 991.5
     - -0.93 %
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``io30_in`` rise
     - 982.2
     - 991.6
     - -0.94 %
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``io30_out`` fall
     - 2489.3
     - 2494.7
     - -0.22 %
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``io30_out`` rise
     - 2492.8
     - 2501.9
     - -0.36 %
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``out16`` fall
     - 2250.9
     - 2254.7
     - -0.17 %
   * - ``u_1p10V_0C`` (``typ_1p20V_25C``)
     - ``out16`` rise
     - 2293.6
     - 2302.9
     - -0.40 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``in`` rise
     - 788.3
     - 786.2
     - +0.26 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``io30_in`` rise
     - 788.3
     - 786.1
     - +0.28 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``io30_out`` fall
     - 1868.2
     - 1865.2
     - +0.16 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``io30_out`` rise
     - 2133.5
     - 2133.0
     - +0.02 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``out16`` fall
     - 1655.0
     - 1652.0
     - +0.18 %
   * - ``u_1p25V_m20C`` (``typ_1p20V_25C``)
     - ``out16`` rise
     - 1948.8
     - 1949.3
     - -0.02 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``in`` rise
     - 671.7
     - 675.1
     - -0.50 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``io30_in`` rise
     - 671.9
     - 675.0
     - -0.47 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``io30_out`` fall
     - 1908.9
     - 1912.3
     - -0.17 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``io30_out`` rise
     - 2344.9
     - 2352.0
     - -0.30 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``out16`` fall
     - 1678.0
     - 1680.2
     - -0.13 %
   * - ``u_1p40V_60C`` (``typ_1p50V_25C``)
     - ``out16`` rise
     - 2161.5
     - 2169.2
     - -0.35 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``in`` rise
     - 647.8
     - 650.9
     - -0.48 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``io30_in`` rise
     - 647.9
     - 651.0
     - -0.48 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``io30_out`` fall
     - 2007.3
     - 2001.4
     - +0.30 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``io30_out`` rise
     - 2503.0
     - 2509.4
     - -0.26 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``out16`` fall
     - 1763.2
     - 1756.4
     - +0.39 %
   * - ``u_1p45V_100C`` (``typ_1p50V_25C``)
     - ``out16`` rise
     - 2315.2
     - 2322.6
     - -0.32 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``in`` rise
     - 625.3
     - 621.3
     - +0.65 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``io30_in`` rise
     - 625.4
     - 621.5
     - +0.63 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``io30_out`` fall
     - 1695.6
     - 1685.7
     - +0.59 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``io30_out`` rise
     - 2154.4
     - 2152.2
     - +0.11 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``out16`` fall
     - 1481.1
     - 1472.6
     - +0.57 %
   * - ``typ_1p50V_25C`` (``typ_1p20V_25C``)
     - ``out16`` rise
     - 1977.9
     - 1976.9
     - +0.05 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``in`` rise
     - 826.3
     - 833.5
     - -0.86 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``io30_in`` rise
     - 826.5
     - 833.5
     - -0.84 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``io30_out`` fall
     - 2156.7
     - 2167.7
     - -0.50 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``io30_out`` rise
     - 2369.5
     - 2375.3
     - -0.24 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``out16`` fall
     - 1925.8
     - 1933.9
     - -0.42 %
   * - ``typ_1p20V_25C`` (``typ_1p50V_25C``)
     - ``out16`` rise
     - 2179.2
     - 2184.2
     - -0.23 %

Between grid points, the pad stage table was measured against direct runs at the mid-points of every supply interval at -7.5 and 75 C and at the four unseen corners (``tests/studies/padtable_midpoints.tcl``). With the five supplies 1.05, 1.20, 1.35, 1.50 and 1.65 V the output pads came out 3.7 to 5.6 percent high below 1.20 V, above a quarter of the derate bound, so the grid gained 1.10 and 1.15 V, with a worst error of 1.31 percent (``out16`` rise at 1.075 V, -7.5 C). 1.10 V is the supply of the signoff corner ``u_1p10V_0C``, whose pad stages were then read at a grid supply, so those two points became 1.08, 1.12 and 1.16 V (1.08 V being the ss corner's own supply). On that grid the worst error is 0.63 percent at typ (``out16`` rise at 1.065 V, -7.5 C), 1.07 percent at ss (the same run) and 0.40 percent at ff (``io30_out`` rise at 1.065 V, -7.5 C), and at the unseen corners of each process 0.47, 0.59 and 0.30 percent (``tests/studies/padtable_midpoints.tcl`` with ``-table``, ``-base``, ``-sdc`` and ``-points`` of each process). The temperature axis needed no point (0.41 percent at most above 1.20 V on the first grid). The lv currents were measured in the same way against a direct sweep at the mid-points of the lv grid in both axes and at the unseen corners (``tests/studies/interp_midpoints.tcl``). The CV/Ideff ratio from ``typ_1p20V_25C`` is within 0.70 percent everywhere, and Ideff within 0.65 percent. These figures were measured while derate took the lv NMOS Idlow from f(X). There f(X) misses by up to 9.66 percent at 1.125 V and -40 C, below the X range that the fit saw at that temperature, which moved Ideff by 0.4 percent. That figure stands in ``devices:sg13_lv_nmos/tt``, and derate now takes the lv NMOS Idlow at tt from the interpolated table, which moves the CV/Ideff ratio from ``typ_1p50V_25C`` to 1.40 V, 60 C from 1.1433 to 1.1441, and by 0.58 percent at most at eight other targets from 1.05 to 1.65 V and -40 to 125 C (``derate::stage_ratio`` on the tt tables with and without the record, outside CI).

``tests/studies/derate_benchmark.sh`` times ``derate`` at a new pair (1.30 V, 45 C) against the direct ngspice runs it stands in for. On 2 cores it took 0.7 s against 26.5 s, a ratio of 0.027 (``reports/derate_benchmark.txt``).

Slow and fast processes
-----------------------

The slice is timed at the two shipped corners of ss and of ff (``bin/olpadpath paths -corner slow`` and ``-corner fast``), each I/O Liberty paired with the stdcell Liberty of the same process, supply and temperature and with the model sections the kit pairs with the process. iovdd comes from the I/O header, 3.0 V at ss and 3.6 V at ff. Each process has its own SDC (``tests/cases/padslice_ss.sdc`` and ``padslice_ff.sdc``, written by ``tests/cases/padslice_sdc.tcl``), whose pad port load is the one that ``bin/olpadpath loads`` gives (see Pad loads below): the largest load within both the pin's ``max_capacitance``, less the capacitance OpenSTA adds for the pin itself, and its ``max_transition``, at the corner with the least room, rounded down to 10 fF. That is 2.06 and 0.06 pF at ss and 6.49 and 9.63 pF at ff on ``pad_out16`` and ``pad_io30_out``. The typical SDC keeps 4 pF, within the 4.21 and 4.32 pF that ``loads`` gives at typ. ``paths`` copies the SDC it timed with into the corner folder, and the later steps read the port loads from that copy.

At both slow corners the kit's own table gives the pad pin of ``sg13g2_IOPadInOut30mA`` a falling slew of 1.25 and 1.30 ns at no external load, above its 1.20 ns ``max_transition``, so ``io30_out`` is not timed at ss and stands on ``signoff/pending``.

The figures below come from ``bin/olpadpath correlate -corner slow`` and ``-corner fast`` (3 workers). Signoff runs the same correlation at the four corners in ``signoff/olpadpath_ss.toml`` and ``olpadpath_ff.toml``. Every deck converged. The output pad arcs show the same offset against the kit's tables as at typ (-7.0 to -12.4 percent). The rising pad input arcs behave as at typ, and at ff the falling-endpoint input paths come out negative. Both are caught by their arc at ss and ff, as at typ, and stay left out (``paths:in/fall``, ``paths:io30_in/fall``). With them left out, ``bin/olpadpath correlate -corner slow`` and ``-corner fast`` (4 workers, on the landing that found them by their arc) give a stage median of 4.93 and 3.99 percent at ss and 5.51 and 5.10 percent at ff, and a worst path error of 9.05, 9.86, 8.47 and 8.95 percent.

.. list-table:: Whole paths at the slow and fast corners, ngspice against the kit's tables
   :header-rows: 1

   * - Corner
     - Path and endpoint edge
     - STA / ngspice (ps)
     - Error
     - k
   * - ``slow_1p08V_125C``
     - ``out16`` rise
     - 3516.7 / 3242.3
     - -7.80 %
     - 0.9220
   * - ``slow_1p08V_125C``
     - ``out16`` fall
     - 3493.3 / 3189.6
     - -8.69 %
     - 0.9131
   * - ``slow_1p08V_125C``
     - ``in`` rise
     - 1136.9 / 1099.2
     - -3.32 %
     - 0.9668
   * - ``slow_1p08V_125C``
     - ``in`` fall
     - 365.9 / 302.0
     - -17.46 %
     - 0.8254
   * - ``slow_1p08V_125C``
     - ``io30_in`` rise
     - 1146.7 / 1099.2
     - -4.14 %
     - 0.9586
   * - ``slow_1p08V_125C``
     - ``io30_in`` fall
     - 366.5 / 302.0
     - -17.59 %
     - 0.8241
   * - ``slow_1p35V_125C``
     - ``out16`` rise
     - 2855.9 / 2670.8
     - -6.48 %
     - 0.9352
   * - ``slow_1p35V_125C``
     - ``out16`` fall
     - 2227.3 / 2016.8
     - -9.45 %
     - 0.9055
   * - ``slow_1p35V_125C``
     - ``in`` rise
     - 792.6 / 769.7
     - -2.89 %
     - 0.9711
   * - ``slow_1p35V_125C``
     - ``in`` fall
     - 263.3 / 205.8
     - -21.86 %
     - 0.7814
   * - ``slow_1p35V_125C``
     - ``io30_in`` rise
     - 789.5 / 769.7
     - -2.50 %
     - 0.9750
   * - ``slow_1p35V_125C``
     - ``io30_in`` fall
     - 264.0 / 205.8
     - -22.05 %
     - 0.7795
   * - ``fast_1p32V_m40C``
     - ``out16`` rise
     - 1834.9 / 1728.1
     - -5.82 %
     - 0.9418
   * - ``fast_1p32V_m40C``
     - ``out16`` fall
     - 1541.8 / 1424.6
     - -7.60 %
     - 0.9240
   * - ``fast_1p32V_m40C``
     - ``io30_out`` rise
     - 2137.6 / 2003.0
     - -6.29 %
     - 0.9371
   * - ``fast_1p32V_m40C``
     - ``io30_out`` fall
     - 1805.3 / 1660.8
     - -8.00 %
     - 0.9200
   * - ``fast_1p32V_m40C``
     - ``in`` rise
     - 666.2 / 656.0
     - -1.52 %
     - 0.9848
   * - ``fast_1p32V_m40C``
     - ``in`` fall
     - 153.3 / 12.7
     - -91.72 %
     - 0.0828
   * - ``fast_1p32V_m40C``
     - ``io30_in`` rise
     - 654.9 / 655.9
     - +0.16 %
     - 1.0016
   * - ``fast_1p32V_m40C``
     - ``io30_in`` fall
     - 153.6 / 12.7
     - -91.73 %
     - 0.0827
   * - ``fast_1p65V_m40C``
     - ``out16`` rise
     - 1723.1 / 1621.3
     - -5.91 %
     - 0.9409
   * - ``fast_1p65V_m40C``
     - ``out16`` fall
     - 1318.1 / 1207.9
     - -8.35 %
     - 0.9165
   * - ``fast_1p65V_m40C``
     - ``io30_out`` rise
     - 2012.1 / 1888.1
     - -6.16 %
     - 0.9384
   * - ``fast_1p65V_m40C``
     - ``io30_out`` fall
     - 1568.0 / 1433.0
     - -8.61 %
     - 0.9139
   * - ``fast_1p65V_m40C``
     - ``in`` rise
     - 528.4 / 525.3
     - -0.58 %
     - 0.9942
   * - ``fast_1p65V_m40C``
     - ``in`` fall
     - 121.3 / -11.7
     - -109.67 %
     - -0.0967
   * - ``fast_1p65V_m40C``
     - ``io30_in`` rise
     - 530.9 / 524.9
     - -1.14 %
     - 0.9886
   * - ``fast_1p65V_m40C``
     - ``io30_in`` fall
     - 121.4 / -11.7
     - -109.66 %
     - -0.0966

The device fits of every process are played back by signoff in configurations of their own (``signoff/olpadpath_ss.toml``, ``olpadpath_ff.toml``, ``olpadpath_sf.toml`` and ``olpadpath_fs.toml``), beside the tt one. ss and ff each hold their two shipped corners and two unseen pairs off every grid, one at the far temperature (ss at 1.25 V, 0 C and 1.40 V, 100 C; ff at 1.45 V, 100 C and 1.25 V, -20 C). sf and fs, which ship no Liberty, hold one corner each at 1.40 V, 60 C. A device listed as a miss at a process (``devices:DEVICE/PROCESS`` on ``signoff/pending``) has no record in ``fits/`` and no row in that configuration, and ``bin/olpadpath pending`` fails if a configuration names it or a record of it is there. The check takes the process from the first word of the row's item, so a row such as ``devices:DEVICE/tt_cold`` counts for tt as well. At ``slow_1p08V_3p0V_125C`` every lv PMOS point at the corner's own supply is in weak inversion, so the row that asks for such a point leaves that corner out, with the reason. The figures below come from ``signoff run`` on each configuration, on the CI sample's sweep and fits of all five processes (the CI run of 34 min 54 s named in Derate).

.. list-table:: Worst held-out Idlow error / worst error between the grid supplies, per process (percent; bound 5 for lv, 10 for hv)
   :header-rows: 1

   * - Process
     - ``sg13_lv_nmos``
     - ``sg13_lv_pmos``
     - ``sg13_hv_nmos``
     - ``sg13_hv_pmos``
   * - ss (4 corners)
     - 3.89 / 4.77
     - 2.16 / 2.82
     - listed
     - listed
   * - ff (4 corners)
     - listed
     - 3.50 / 3.97
     - 7.23 / 7.34
     - listed
   * - sf (1 corner)
     - listed
     - 2.80 / 2.99
     - 6.97 / 6.97
     - listed
   * - fs (1 corner)
     - listed
     - 1.26 / 1.54
     - 6.32 / 6.32
     - listed

Pad loads
---------

``bin/olpadpath loads`` gives the largest port load that each pad output pin of a netlist can carry at every shipped corner of a process, and writes no file. A pad output pin is the ``pad`` pin of an ``IOPadOut``, ``IOPadTriOut`` or ``IOPadInOut`` instance whose pad net is an output or inout port of the module. A bidirectional pad on a module input is a pad input and gets no load.

Two limits hold the load. The capacitance room is the pin's ``max_capacitance`` less the greatest capacitance of its own that OpenSTA adds to the port load. The transition room is the port load at which the pin's slew reaches its ``max_transition``, the pin's own or else the library's ``default_max_transition`` (1.2 ns in the kit's I/O files). The lesser room at the tightest corner of the process is rounded down to 10 fF.

The transition room is solved on the pin's ``rise_transition`` and ``fall_transition`` tables of every arc that OpenSTA times into the pin with the netlist's SDC:

- An arc cut by ``set_disable_timing`` is not timed. A three-state arc whose enable is held by ``set_case_analysis`` still is, because OpenSTA gives the pad pin its slew at a zero input slew.
- The input slew of each arc is the slew OpenSTA gives its related pin (``c2p``) when it times the netlist at the corner. It does not depend on the pad load.
- Each output edge takes its input edge as OpenSTA builds the arc: a combinational arc by its sense, a three-state arc from the rising (``positive_unate``) or falling (``negative_unate``) edge of its enable.
- The table is looked up as OpenSTA does, bilinear between its points and linear along the first or last interval of an axis outside them, with a negative slew clipped to zero. At a fixed input slew the slew is then linear in load on each piece between the inner load points, and the crossing is solved piece by piece. The kit's first load point of 1 pF lies above the ``max_capacitance`` of some pins (0.45 pF on the 30 mA bidirectional pad at ``slow_1p35V_125C``), so the extrapolation below it is needed.
- The pin's own capacitance on each edge is the upper end of that edge's range, else its edge capacitance, else ``capacitance``, as OpenSTA takes it in a max analysis.

The slews that the tables give at the SDC's own port load must match OpenSTA's pad pin slews within 10 fs, or the run fails. The check holds the arc selection and the input edges as well as the lookup.

.. list-table:: Pad loads of the slice (``bin/olpadpath loads -netlist tests/cases/padslice.v``, in pF)
   :header-rows: 1

   * - Process
     - Port
     - Tightest corner
     - Capacitance room
     - Transition room
     - Limit
     - Load
   * - typ
     - ``pad_out16``
     - ``typ_1p20V_25C``
     - 4.213050
     - 4.210723
     - ``max_transition``
     - 4.21
   * - typ
     - ``pad_io30_out``
     - ``typ_1p50V_25C``
     - 4.328373
     - 4.347075
     - ``max_capacitance``
     - 4.32
   * - slow
     - ``pad_out16``
     - ``slow_1p35V_125C``
     - 2.064640
     - 2.063655
     - ``max_transition``
     - 2.06
   * - slow
     - ``pad_io30_out``
     - ``slow_1p35V_125C``
     - 0.067542
     - none (arc cut)
     - ``max_capacitance``
     - 0.06
   * - fast
     - ``pad_out16``
     - ``fast_1p32V_m40C``
     - 6.495520
     - 6.493032
     - ``max_transition``
     - 6.49
   * - fast
     - ``pad_io30_out``
     - ``fast_1p32V_m40C``
     - 9.636523
     - 9.730942
     - ``max_capacitance``
     - 9.63

``max_transition`` is the tighter limit on ``pad_out16`` at every process, by 1.0 to 2.5 fF, which the rounding to 10 fF absorbs, so the ss and ff SDCs keep the loads they had under ``max_capacitance`` alone. The c2p to pad arc of ``io30o_pad`` is cut at ss, so ``max_capacitance`` alone holds that pad there. ``tests/loads.test`` holds both limits to OpenSTA's ``report_check_types``. The load that ``loads`` gives is accepted and 10 fF more is refused, by ``max_slew`` on ``out16_pad/pad`` at ``typ_1p20V_25C`` with its ``max_capacitance`` raised to 5 pF in a copy of the I/O file, and by ``max_capacitance`` on ``io30o_pad/pad`` at ``typ_1p50V_25C``.

Derate at ss and ff
-------------------

``bin/olpadpath derate -corner slow`` and ``-corner fast`` work as at typ, from the two shipped corners of the process, with k from ``correlate`` there and the pad stage table of the process (``bin/olpadpath padtable -corner slow -out padtable`` and ``-corner fast``, from the ``slow_1p08V_125C`` and ``fast_1p32V_m40C`` decks). These two tables are built outside CI and committed as ``padtable/slow.csv`` and ``padtable/fast.csv``, which the ss and ff derate benches read.

Every row of a pad stage table carries the stop of the deck that gave it and a stamp built as the pool builds its cache key: the deck text with the kit's root and ``$PDK_ROOT`` written as tokens (a bound deck names every file by its absolute path, so a plain digest would differ on every clone at another path), the digest of every file the deck includes with the OSDI binaries that the ``.spiceinit`` loads, the ngspice version, and the digest of the Tcl files that read the run (``bind.tcl``, ``correlate.tcl`` and ``padtable.tcl``). ``.ci/run`` writes the ss and ff decks again with ``padtable -check``, runs none of them, and fails, naming the table, when a run of the grid has no row, a row has no run, or a stamp differs, so a change to a deck, the kit, ngspice or the reader forces a rebuild and a new commit wherever the clone lies (``padtable-6.1`` to ``padtable-6.4``, ``pool-7.1`` to ``pool-7.3``; a copied model file with one byte changed, a reader with one line changed, and the same decks under two roots). The direct ngspice runs of the ss and ff derate benches still run at their corners on every landing, so the committed tables are judged there. iovdd stays at the base corner's, 3.0 V at ss and 3.6 V at ff. Both ss corners sit at 125 C and both ff corners at -40 C, so a cold ss target or a hot ff target is derated across up to 125 or 140 C. The SDC's first line and the report give that distance with its sign. ``fits/`` holds no ``sg13_lv_nmos`` record at ff, so at ff the falling stdcell stages take Idlow from the interpolated table, at the target and at the base, and the SDC says so for each point. The falling-endpoint input paths are caught by their arc at every process and stay out of the correlation figures, the pad stage tables and derate, as their pending rows say. ``io30_out`` is not timed at ss at all.

The ``derate`` bench of ``signoff/olpadpath_ss.toml`` and ``olpadpath_ff.toml`` holds ``derated_error_worst_pct`` to 10 percent at all four corners of each process. A shipped corner is derated from the other one. The figures below come from the ``derate`` bench of ``signoff run signoff/olpadpath_ss.toml`` and ``olpadpath_ff.toml`` in the same CI run (36 min 42 s on 2 cores), and the same command run by hand at the eight corners gave the same figures. The worst error is 1.15 percent at ss (``out16`` fall at ``u_ss_1p25V_0C``, 125 C below its base) and 1.30 percent at ff (``out16`` fall at ``u_ff_1p45V_100C``, 140 C above its base).

The fault ``pad_ratio_base_temperature`` of the ss configuration reads the pad stage table at the base's temperature, so that the pad stages are scaled for the supply only. The shipped corners do not see it, because both sit at 125 C (1.13 and 1.02 percent). ``u_ss_1p40V_100C`` gives 4.59 percent and ``u_ss_1p25V_0C`` 24.69 percent, where the bench fails. At ff the same patch gives 23.50 percent at ``u_ff_1p45V_100C`` (run by hand on a patched copy, not in CI).

.. list-table:: Derated OpenSTA path delays at ss and ff against direct ngspice runs of the same decks (ps), ``derate`` bench of the ss and ff configurations in CI
   :header-rows: 1

   * - Corner (base, temperature distance)
     - Path and endpoint edge
     - Derated
     - ngspice
     - Error
   * - ``u_ss_1p25V_0C`` (``slow_1p35V_125C``, -125 C)
     - ``in`` rise
     - 892.4
     - 893.5
     - -0.11 %
   * - ``u_ss_1p25V_0C`` (``slow_1p35V_125C``, -125 C)
     - ``io30_in`` rise
     - 892.4
     - 893.5
     - -0.12 %
   * - ``u_ss_1p25V_0C`` (``slow_1p35V_125C``, -125 C)
     - ``out16`` fall
     - 1810.5
     - 1831.6
     - -1.15 %
   * - ``u_ss_1p25V_0C`` (``slow_1p35V_125C``, -125 C)
     - ``out16`` rise
     - 2202.0
     - 2205.0
     - -0.14 %
   * - ``u_ss_1p40V_100C`` (``slow_1p35V_125C``, -25 C)
     - ``in`` rise
     - 737.2
     - 735.3
     - +0.27 %
   * - ``u_ss_1p40V_100C`` (``slow_1p35V_125C``, -25 C)
     - ``io30_in`` rise
     - 737.2
     - 735.3
     - +0.27 %
   * - ``u_ss_1p40V_100C`` (``slow_1p35V_125C``, -25 C)
     - ``out16`` fall
     - 1847.5
     - 1851.8
     - -0.23 %
   * - ``u_ss_1p40V_100C`` (``slow_1p35V_125C``, -25 C)
     - ``out16`` rise
     - 2511.5
     - 2513.1
     - -0.06 %
   * - ``slow_1p08V_125C`` (``slow_1p35V_125C``, +0 C)
     - ``in`` rise
     - 1086.7
     - 1099.2
     - -1.13 %
   * - ``slow_1p08V_125C`` (``slow_1p35V_125C``, +0 C)
     - ``io30_in`` rise
     - 1086.8
     - 1099.2
     - -1.13 %
   * - ``slow_1p08V_125C`` (``slow_1p35V_125C``, +0 C)
     - ``out16`` fall
     - 3187.8
     - 3189.6
     - -0.06 %
   * - ``slow_1p08V_125C`` (``slow_1p35V_125C``, +0 C)
     - ``out16`` rise
     - 3227.1
     - 3242.3
     - -0.47 %
   * - ``slow_1p35V_125C`` (``slow_1p08V_125C``, +0 C)
     - ``in`` rise
     - 777.4
     - 769.7
     - +1.00 %
   * - ``slow_1p35V_125C`` (``slow_1p08V_125C``, +0 C)
     - ``io30_in`` rise
     - 777.6
     - 769.7
     - +1.02 %
   * - ``slow_1p35V_125C`` (``slow_1p08V_125C``, +0 C)
     - ``out16`` fall
     - 2022.1
     - 2016.8
     - +0.26 %
   * - ``slow_1p35V_125C`` (``slow_1p08V_125C``, +0 C)
     - ``out16`` rise
     - 2679.9
     - 2670.8
     - +0.34 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``in`` rise
     - 605.5
     - 605.0
     - +0.09 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``io30_in`` rise
     - 605.5
     - 604.8
     - +0.11 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``io30_out`` fall
     - 2074.7
     - 2051.6
     - +1.13 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``io30_out`` rise
     - 2546.8
     - 2542.3
     - +0.18 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``out16`` fall
     - 1775.4
     - 1752.6
     - +1.30 %
   * - ``u_ff_1p45V_100C`` (``fast_1p32V_m40C``, +140 C)
     - ``out16`` rise
     - 2221.4
     - 2216.4
     - +0.22 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``in`` rise
     - 702.7
     - 703.4
     - -0.10 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``io30_in`` rise
     - 702.7
     - 703.3
     - -0.09 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``io30_out`` fall
     - 1832.5
     - 1826.4
     - +0.34 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``io30_out`` rise
     - 2124.0
     - 2123.9
     - +0.01 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``out16`` fall
     - 1584.4
     - 1579.6
     - +0.30 %
   * - ``u_ff_1p25V_m20C`` (``fast_1p32V_m40C``, +20 C)
     - ``out16`` rise
     - 1840.1
     - 1839.2
     - +0.05 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``in`` rise
     - 653.4
     - 656.0
     - -0.41 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``io30_in`` rise
     - 652.7
     - 655.9
     - -0.49 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``io30_out`` fall
     - 1653.7
     - 1660.8
     - -0.43 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``io30_out`` rise
     - 1999.7
     - 2003.0
     - -0.17 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``out16`` fall
     - 1418.2
     - 1424.6
     - -0.45 %
   * - ``fast_1p32V_m40C`` (``fast_1p65V_m40C``, +0 C)
     - ``out16`` rise
     - 1722.6
     - 1728.1
     - -0.32 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``in`` rise
     - 527.3
     - 525.3
     - +0.37 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``io30_in`` rise
     - 527.0
     - 524.9
     - +0.40 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``io30_out`` fall
     - 1441.0
     - 1433.0
     - +0.56 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``io30_out`` rise
     - 1890.4
     - 1888.1
     - +0.13 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``out16`` fall
     - 1215.2
     - 1207.9
     - +0.60 %
   * - ``fast_1p65V_m40C`` (``fast_1p32V_m40C``, +0 C)
     - ``out16`` rise
     - 1625.6
     - 1621.3
     - +0.27 %

Second slice
------------

``tests/cases/padslice2.v`` is a second slice of our own, on pad and stdcell kinds that the first slice does not use. Every cell went through ``write_path_spice`` and the bind step with no change to the code.

.. list-table:: Paths of the second slice
   :header-rows: 1

   * - Path
     - Chain
   * - ``out4``
     - ``sg13g2_dfrbp_2``, ``nand3_1``, ``o21ai_1``, ``buf_2``, ``sg13g2_IOPadOut4mA``
   * - ``tri30``
     - ``sg13g2_dfrbpq_1``, ``nor3_1``, ``inv_2``, ``sg13g2_IOPadTriOut30mA`` with its enable held high
   * - ``io16_out``
     - ``sg13g2_dfrbpq_2``, ``a22oi_1``, ``xnor2_1``, ``and2_2``, ``sg13g2_IOPadInOut16mA`` with its driver on
   * - ``io4_in``
     - ``sg13g2_IOPadInOut4mA`` with its driver off, ``or2_1``, ``nand2_1``, ``xor2_1``, ``sg13g2_dfrbpq_1``

Its SDCs are written by ``tests/cases/padslice2_sdc.tcl`` from the rooms that ``loads`` finds (1.11, 4.38 and 3.91 pF on ``pad_out4``, ``pad_tri30`` and ``pad_io16_out`` at tt, 0.63, 0.02 and 1.82 pF at ss). At both slow corners the kit's table gives ``sg13g2_IOPadTriOut30mA`` a falling pad slew of 1.27 and 1.31 ns with no external load, above its 1.20 ns ``max_transition``, so ``tri30`` is not timed at ss and stands on ``signoff/pending``, as ``io30_out`` of the first slice does. ``io4_in`` falling is caught by its arc at every corner (``paths:io4_in/fall``, -34.88 and -44.39 percent at the typical corners).

CI times and correlates the slice at the typical corners, and the ``correlate_slice2`` bench of ``signoff/olpadpath.toml`` holds its stage median and worst path error to the bounds of the first slice. The figures below come from ``bin/olpadpath correlate -corner typ`` and ``-corner slow`` with ``-paths build/slice2/paths`` (5 workers, on the landing that added the slice). The output pads show the same offset against the kit's tables as in the first slice.

.. list-table:: Second slice, ngspice against the kit's tables
   :header-rows: 1

   * - Corner
     - Stage median
     - Worst path
   * - ``typ_1p20V_25C``
     - 6.71 %
     - 11.36 % (``out4`` fall)
   * - ``typ_1p50V_25C``
     - 5.85 %
     - 12.94 % (``out4`` fall)
   * - ``slow_1p08V_125C``
     - 5.88 %
     - 12.17 % (``out4`` fall)
   * - ``slow_1p35V_125C``
     - 6.75 %
     - 14.77 % (``out4`` fall)

The pad stage tables of the slice were built outside CI with ``bin/olpadpath padtable -corner typ -paths build/slice2/paths`` and ``-corner slow`` (168 runs in 172 s and 120 runs in 113 s on 5 workers), and the slice was derated with ``-compare direct`` at the four unseen pairs of tt and the two of ss, with the ss fits of the CI sample. Every derated path came within 1.11 percent of direct ngspice:

.. list-table:: Worst derated path error of the second slice against direct ngspice
   :header-rows: 1

   * - Target
     - Worst error
   * - tt, 1.10 V, 0 C
     - 0.76 % (``io4_in`` rise)
   * - tt, 1.40 V, 60 C
     - 0.60 % (``out4`` rise)
   * - tt, 1.45 V, 100 C
     - 0.34 % (``io16_out`` rise, ``out4`` rise)
   * - tt, 1.25 V, -20 C
     - 0.54 % (``out4`` fall)
   * - ss, 1.25 V, 0 C
     - 1.11 % (``out4`` rise)
   * - ss, 1.40 V, 100 C
     - 0.29 % (``out4`` rise)

The ff corners of the slice were not run. In the derate reports one or two stdcell stages per path miss their direct stage delay by more than 10 percent (the ``a22oi_1`` stage is -14.7 percent in the correlation), because k is taken per path and each stage keeps its own table error. No bound applies to single stages there.

Liberty step
------------

``bin/olpadpath liberty -corner NAME`` characterises the seven stdcells of the slice (``sg13g2_inv_1``, ``sg13g2_nand2_1``, ``sg13g2_nor2_1``, ``sg13g2_a21oi_1``, ``sg13g2_mux2_1``, ``sg13g2_buf_8`` and ``sg13g2_dfrbp_1``) in ngspice at one signoff corner and writes ``build/liberty/olpadpath_sg13g2_stdcell_NAME.lib``. A corner is a shipped one (``typ_1p20V_25C``) or an unseen one written ``u_1p40V_60C`` (tt) or ``u_ss_1p25V_0C``. Every run goes through the pool and cache with one thread. The file's header is our own: 50 percent delay thresholds, 20 and 80 percent slew thresholds with ``slew_derate_from_library`` 1, ns, pF, V, uA, nW, and a ``voltage_map`` for ``VDD`` and ``VSS``. Every pin has its ``related_power_pin`` and ``related_ground_pin``. Pin names, directions, functions and the ``ff`` group are read from the kit's Liberty, the ports from its Verilog and the area from the LEF ``SIZE``. No value of a kit table, capacitance, power or limit is read.

The decks come from one template per kind of run under ``templates/`` (``liberty_combinational.sp``, ``liberty_clock.sp``, ``liberty_clear.sp``, ``liberty_constraint.sp``, ``liberty_pulse.sp``, ``liberty_capacitance.sp``, ``liberty_state.sp``, ``liberty_leakage.sp``). Each input is a piecewise-linear source of straight ramps between the rails, sized so that the time between the slew thresholds is the table index. One deck holds up to 24 points. Each point sets every input source and every load with ``alter`` and runs its own ``tran``, with no ``reset``, which took 1.41 times less CPU than ``alterparam`` and ``reset`` over a whole corner (``reports/ci_time_benchmark.txt``). A point gives the same figures whether it runs first or second in its deck (``charlib-7.9``). The charge windows start exactly at a ramp's corner, so a start time one unit in the last place away decides whether ngspice counts the first time step. Moving from ``alterparam`` to ``alter`` moved such start times by one unit, Regenerating the committed sample with ``alter`` (``bin/olpadpath liberty -corner typ_1p20V_25C -report reports``) and comparing it point by point with the sample before moved pin capacitances by up to 0.38 percent and energies near zero by up to 3.49 percent, and no delay or transition by more than 0.14 percent or 0.56 ps. A run whose measure is missing fails its cell at that corner, and the cell is left out of the file and must stand on ``signoff/pending`` as ``olpadpath_stdcell:liberty:CELL/CORNER/present``.

The steps of a characterisation are these:

- **Pin capacitance** is the charge that the pin's source gives while a 100 ps ramp lasts, divided by the swing, for the rising and the falling ramp, each written as ``rise_capacitance`` and ``fall_capacitance``. A combinational input switches its output into 4 fF, in the first side state that lets it, so that the charge holds what the output's swing couples back during the edge, as a driver in a path sees it. Charge drawn after the edge is left out, because the driver then already holds the rail. The flip-flop's inputs move in a still state, where the clock's own inverters switch all the same. The method was chosen by the study in Pin capacitance of the combinational inputs. The least pin capacitance of the characterised cells is the smallest load of every grid.
- **Leakage** is taken in every input state, and for the flip-flop in every stored state as well (12 states). A transient stores the state, and the operating point that follows starts every internal net at the level that run left it at. The supply current of that point times the supply is the leakage.
- **max_capacitance** of each output is the load at which its worst transition, at the smallest transition of the index, reaches the library's ``max_transition`` (``-max_transition``, 1.0 ns by default). It is found by the secant on runs at two loads and then at each estimate, until within 1 percent, and rounded down to three digits. The smallest transition of the index is the fastest output transition of the cells at the smallest load.
- **Index grids** start at five points per axis, geometric from the smallest transition to ``max_transition`` and from the smallest load to the output's ``max_capacitance``. Each grid and the centre of each of its cells are run. An interval whose centre misses bilinear interpolation of its four corners by more than 5 percent or 2 ps, on any delay or transition table of any side state, is halved on the axis whose curvature makes most of the miss (or both), and the grid is run again, until every centre holds. An axis may not pass 12 points, and a grid that would is a miss of its cell.
- **Side states.** An input with several side states is first run in each of them at the grid's four corners and one centre. States within 5 percent of a slower one on every delay and transition there share one table, that of the slowest, under the ``when`` of the levels they share where no other state has those levels. Every other state keeps a table under its own ``when``, and states of unlike senses always do (``S`` of ``sg13g2_mux2_1``). An arc whose states all share one table has no ``when``.
- **Internal power** of each output edge is the supply charge over the edge's window times the supply, less C V\ :sup:`2` of the load where the supply charges it and less the cell's mean leakage over the window. The flip-flop's clock and clear events switch both outputs at once, so their energy is written once, on ``Q``.
- **Constraints.** Setup and hold of ``D`` and recovery and removal of ``RESET_B`` are found by bisection to 1 ps on the offset of the constrained pin's 50 percent point from the clock's. A setup, hold or recovery point passes when ``Q`` has crossed 50 percent at its reference ``CLK`` to ``Q`` delay (ample margin) plus 10 percent and is settled at the end, and a removal point passes when ``Q`` never reaches 50 percent. The first bracket is plus and minus 0.15 ns and a quarter of both ramps, doubled at most three times where its ends do not hold. Each table starts on the smallest and the largest transition of the index on both axes and gains points where OpenSTA's interpolation misses between them (see below). The minimum pulse width of ``CLK`` (high and low) and of ``RESET_B`` (low) is the narrowest pulse, between its 50 percent points, that still stores the new value. A pulse of a slow ramp that only just reaches the rail already stores it, so that width is written.

The time step of a run is a twentieth of the output's estimated transition (before the probes, of the input ramp), from 2 to 20 ps. The input ramp is straight between breakpoints and needs no step of its own. Against runs at a 0.1 ps step on 24 points of the inverter's grid, a 2 ps step moved a delay or transition by 0.07 ps at most, 5 ps by 0.35 ps and 10 ps by 1.3 ps. A constraint or pulse run, whose reading is a level at a set time, takes 10 ps at most. A flip-flop's runs start their operating point from its cleared state, which removed the gmin stepping that each of its runs had needed.

OpenSTA interpolates a constraint table bilinearly between its points, so every setup, hold, recovery and removal table is checked there. Each table is run by the same bisection at its centre and at three quarters of both intervals of its last cell, and the written table is looked up at those points as OpenSTA looks it up, bilinear in the cell that holds the point (``charlib-12.2`` has OpenSTA report a setup time off the grid and finds the same value). A point misses when the written value differs from the direct one by more than both 5 percent of the direct value and 2 ps, because a percentage of a value near zero means nothing. A table that misses gains the geometric mean of the interval that brackets the missed point, on the index whose curvature makes most of the miss, or on both while an index has two points. The index is geometric and the hold tables bend most at its fast end. In a run of the same command at ``typ_1p20V_25C`` that split at the arithmetic mean, checked the centre of every new cell and allowed six rounds, the hold rise table still missed by 2.3 ps (5.82 percent) in its sixth round, on 7x6 points.

In the next round every point run so far is checked again on the grown table, and the centre of each new cell that holds a missed point is run as well. A grid point added in a later round starts its bracket at the table's value plus and minus 32 ps. Its clock is never placed earlier than for the first bracket, because an earlier clock brings the edges that set the state up closer to it, which moved one hold point by 16 ps. A check point always starts from the first bracket, so its direct value does not depend on the table. A table that still misses in its fifth round fails its cell, which is left out and listed like any other failed cell. The report gives each table's size, the points it gained, its worst point in each round and every point run between its points. ``charlib-12.17`` compares the direct value at the centre of the hold rise table at ``typ_1p20V_25C`` with a plain deck of our own, which must store the new value with the data edge 5 ps later and fail 5 ps earlier.

The figures below come from ``bin/olpadpath liberty -corner typ_1p20V_25C -report reports -workers 2`` and ``-corner u_1p40V_60C``, run for the landing that also took pin capacitance during the ramp (``reports/liberty_typ_1p20V_25C.txt`` and ``reports/liberty_u_1p40V_60C.txt``). The worst point of a round is the one that the report names, and every point has the same transition on the constrained and the related pin. Every table holds, so the flip-flop is written at both corners.

.. list-table:: Constraint tables of ``sg13g2_dfrbp_1``, written against direct values between their points: the worst point on the first 2x2 table, and the final table with its worst point
   :header-rows: 1

   * - Table
     - ``typ_1p20V_25C`` on 2x2
     - final
     - ``u_1p40V_60C`` on 2x2
     - final
   * - setup rise
     - -4.5 ps (2.36 %) at 504.6 ps
     - 2x2
     - -5.5 ps (3.79 %) at 503.9 ps
     - 2x2
   * - setup fall
     - -2.0 ps (1.01 %) at 752.3 ps
     - 2x2
     - -5.7 ps (3.99 %) at 503.9 ps
     - 2x2
   * - hold rise
     - +28.5 ps (22.21 %) at 504.6 ps
     - 5x5, +1.5 ps (1.22 %) at 433.7 ps
     - +24.4 ps (23.82 %) at 503.9 ps
     - 5x5, +1.3 ps (1.41 %) at 421.2 ps
   * - hold fall
     - +15.1 ps (19.50 %) at 504.6 ps
     - 5x5, +1.4 ps (1.98 %) at 433.7 ps
     - +16.5 ps (21.47 %) at 503.9 ps
     - 5x5, +1.4 ps (1.99 %) at 421.2 ps
   * - recovery rise
     - -0.8 ps (0.42 %) at 504.6 ps
     - 2x2
     - +2.6 ps (1.73 %) at 503.9 ps
     - 2x2
   * - removal rise
     - +5.2 ps (2.90 %) at 504.6 ps
     - 2x2
     - +1.6 ps (1.18 %) at 503.9 ps
     - 2x2

Both hold tables end on five points per axis after four rounds, 21 points added each (0.009271, 0.09629, 0.3103, 0.557 and 1 ns at ``typ_1p20V_25C``), and the other four tables hold on their first points. On 2x2 points the hold tables lay 15 to 29 ps (19 to 24 percent) above the direct value at the centre, which is pessimistic for hold.

The check costs CI time at ``typ_1p20V_25C``. In the run of the same command before pin capacitance was taken during the ramp, on 2 cores with an empty cache, ``bin/olpadpath liberty -corner typ_1p20V_25C -workers 2`` took 284.1 s before and 444.3 s after (+160 s). Its constraint runs went from 80 s to 248 s, 39 s more for the 12 check points of the first round and 129 s for the three later rounds of the two hold tables. At ``u_1p40V_60C``, which CI holds to its stamp and does not run, the constraint runs went from 74 s to 286 s on a busier machine (277.8 s and 540.7 s for the whole command). The regeneration that wrote the committed files ran both corners side by side on 2 cores each and took 476.9 s and 473.5 s.

signoff judges the written files in ``signoff/olpadpath_stdcell.toml``, kind ``models``, whose ``[library]`` holds the seven cells and whose corners are ``typ_1p20V_25C``, with the file that CI has just written, and ``u_1p40V_60C``, with the committed file ``liberty/olpadpath_sg13g2_stdcell_u_1p40V_60C.lib``. The unseen corner is characterised outside CI with the command on the file's first line. Its header carries a stamp built as the pool builds its cache key, over a deck of the command's model sections and netlist with the kit's root and ``$PDK_ROOT`` as tokens, every file that deck includes, the OSDI binaries, the ngspice version, the deck templates, the Tcl of the characteriser and the kit's files that the pin facts come from. The decks of the later rounds follow from these and the first results, so none of them is needed for the stamp. ``.ci/run`` holds the file to that stamp with ``bin/olpadpath liberty -corner u_1p40V_60C -check FILE``, which runs nothing and puts the file in ``build/liberty`` where it holds, so that signoff's own runs judge every table of it as before (``charlib-11.1`` to ``charlib-11.3``). The packing of points into decks depends on ``-workers``, so a stamp cannot come from the decks themselves. The ``typ_1p20V_25C`` sample written again with 4 workers instead of 2 came out the same byte for byte apart from its header, which then gained the stamp line, and both corners' reports came out the same byte for byte. Its own ``liberty``, ``logic``, ``arcs`` and ``reference`` checks read the files, run every table at one grid point and one point between, run each constraint at one grid point, and compare pin capacitance, leakage and energy. The configuration adds the checks that signoff leaves to us, as benches:

- ``map``: Yosys maps ``tests/cases/libmap.v`` (a register bank with an active-low clear, a mux, an adder and some random logic) with ``dfflibmap`` and ``abc`` on each written file alone. No cell may come from elsewhere (``map_foreign_cells``, at most 0), and the register must map to the file's flip-flop (``map_flop_cells``, at least 1).
- ``stages``: OpenSTA times ``out16`` on the written file and the kit's I/O Liberty of the nearest shipped corner, and the sum of its stdcell stages must lie within 10 percent of the same stages of the direct ngspice run of the path decks at the corner (``stdcell_stage_error_worst_pct``). At an unseen corner the report sets the derated stages beside them.
- ``paths``: Yosys maps ``tests/cases/fanout.v`` on the written file alone, OpenSTA times it, and its worst paths and the worst path through each net of 16 or more pins run in ngspice at the corner with real load cells. The worst whole-path error must be at most 10 percent (``liberty_path_error_worst_pct``, a row of the configuration itself, since the locked limits file has none). See Whole paths on the written files.

``[[rebuilt]]`` holds the committed sample, ``liberty/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib``, to the file CI has just built. The fault ``liberty_swapped_edges`` (a deliberate test bug in the writer that swaps the rising and falling delay tables of every combinational arc) must fail signoff's ``arcs`` check.

The figures below come from ``bin/olpadpath liberty -corner typ_1p20V_25C -report reports -workers 2`` and ``-corner u_1p40V_60C -report reports -workers 2``, run for the landing that took pin capacitance during the ramp and checked the constraint tables between their points (``reports/liberty_typ_1p20V_25C.txt`` and ``reports/liberty_u_1p40V_60C.txt``). The smallest load is 1.448 fF and 1.531 fF (the ``D`` pin of the flip-flop), and the smallest transition, the fastest output at that load, 9.271 ps and 7.798 ps. Every cell is written at both corners. The worst error between grid points of each cell is the one closest to the 5 percent or 2 ps rule over all its arcs, tables and side states.

.. list-table:: Worst error between grid points per cell, against direct runs at the centres of the final grids
   :header-rows: 1

   * - Cell
     - ``typ_1p20V_25C``
     - ``u_1p40V_60C``
     - max_capacitance (pF)
   * - ``sg13g2_inv_1``
     - 3.27 % (1.03 ps), A, 8x9
     - 2.87 % (1.10 ps), A, 8x9
     - 0.248, 0.302
   * - ``sg13g2_nand2_1``
     - 4.59 % (2.15 ps), B, 7x8
     - 4.49 % (1.97 ps), B, 8x8
     - 0.182, 0.230
   * - ``sg13g2_nor2_1``
     - 2.76 % (1.08 ps), B, 8x9
     - 4.89 % (1.91 ps), B, 7x9
     - 0.122, 0.151
   * - ``sg13g2_a21oi_1``
     - 4.91 % (1.99 ps), A1, 6x6
     - 4.65 % (1.69 ps), A1, 7x6
     - 0.120, 0.149
   * - ``sg13g2_mux2_1``
     - 4.24 % (2.46 ps), A0, 5x5
     - 4.82 % (9.48 ps), A0, 5x5
     - 0.247, 0.302
   * - ``sg13g2_buf_8``
     - 4.66 % (6.23 ps), A, 6x6
     - 4.74 % (4.59 ps), A, 6x5
     - 1.98, 2.42
   * - ``sg13g2_dfrbp_1``
     - 1.45 % (0.62 ps), CLK, 5x5
     - 1.55 % (0.55 ps), CLK, 5x5
     - 0.248 (``Q``), 0.247 (``Q_N``); 0.302, 0.301

In the run before these two changes, the side states of ``B1`` of ``sg13g2_a21oi_1`` differed by up to 73 percent and those of ``A0`` and ``A1`` of ``sg13g2_mux2_1`` by up to 34 percent, so each kept a table. The four side states of the clear arcs of ``sg13g2_dfrbp_1`` fell into two tables, one per level of ``CLK``.

On the written file OpenSTA gives the summed stdcell stages of ``out16`` 4.95 percent (rise) and 4.74 percent (fall) below the direct ngspice run at ``u_1p40V_60C``, and 4.59 and 4.63 percent below at ``typ_1p20V_25C`` (``bin/olpadpath libcheck -check stages -corner NAME -report reports``, on the committed files, ``reports/liberty_stages_u_1p40V_60C.txt`` and ``reports/liberty_stages_typ_1p20V_25C.txt``). The slice's SDC now gives the clock the deck's launch transition (see Clock transition of the register paths), and the register's stage is 2.6 and 3.1 percent fast at ``u_1p40V_60C``, where it was 8.6 to 8.9 percent fast without it. The derated stages sum to 6.99 and 8.23 percent below the same runs (CI run of 34 min 54 s named in Derate, with the lv NMOS Idlow at tt from the interpolated table).

.. list-table:: Stdcell stages of ``out16`` at ``u_1p40V_60C`` (ps): OpenSTA on the written file, the direct ngspice run, and derate
   :header-rows: 1

   * - Edge, stage
     - Written file
     - ngspice
     - Error
     - Derated
     - Error
   * - rise, ``out16_reg`` CLK->Q
     - 128.2
     - 131.6
     - -2.57 %
     - 128.1
     - -2.68 %
   * - rise, ``out16_nand`` A1->Y
     - 46.6
     - 50.4
     - -7.48 %
     - 45.6
     - -9.48 %
   * - rise, ``out16_mux`` A0->X
     - 91.1
     - 96.5
     - -5.61 %
     - 81.8
     - -15.25 %
   * - rise, ``out16_buf`` A->X
     - 60.0
     - 64.4
     - -6.84 %
     - 63.5
     - -1.45 %
   * - rise, stdcell stages
     - 325.9
     - 342.9
     - -4.95 %
     - 319.0
     - -6.99 %
   * - fall, ``out16_reg`` CLK->Q
     - 141.3
     - 145.8
     - -3.08 %
     - 139.8
     - -4.15 %
   * - fall, ``out16_nand`` A1->Y
     - 38.5
     - 40.7
     - -5.22 %
     - 36.0
     - -11.55 %
   * - fall, ``out16_mux`` A0->X
     - 101.1
     - 108.6
     - -6.98 %
     - 92.1
     - -15.19 %
   * - fall, ``out16_buf`` A->X
     - 64.3
     - 67.2
     - -4.41 %
     - 64.6
     - -3.84 %
   * - fall, stdcell stages
     - 345.2
     - 362.4
     - -4.74 %
     - 332.5
     - -8.23 %

The derated stages are those of the derated whole path, whose k was fitted on whole paths including the pad stage, so a single derated stage is not held to any bound.

The other four tt corners of the signoff table are characterised outside CI with the same command (``bin/olpadpath liberty -corner NAME -workers 1``, four corners side by side on 4 cores, 9.6 to 10.2 minutes each, with the code of the landing that added the stdcells, whose decks still set each point with ``alterparam`` and ``reset``; they have not been run again since). A configuration like ``olpadpath_stdcell.toml`` with these four corners, run by hand and not committed, gave PASS on ``liberty`` (100 items), ``logic`` (32), ``arcs`` (931), ``reference`` (``typ_1p50V_25C``, median error against the kit's tables 4.62 percent) and the three own rows.

.. list-table:: The other tt corners, outside CI: the worst error between grid points over every cell, and the summed stdcell stages of ``out16`` on the written file against direct ngspice runs (rise, fall)
   :header-rows: 1

   * - Corner
     - Worst between points
     - Stdcell stages
   * - ``typ_1p50V_25C``
     - 4.97 % (8.86 ps), ``sg13g2_mux2_1`` A0
     - -6.69 %, -5.77 %
   * - ``u_1p10V_0C``
     - 4.90 % (13.05 ps), ``sg13g2_buf_8`` A
     - -4.90 %, -4.52 %
   * - ``u_1p45V_100C``
     - 4.93 % (10.41 ps), ``sg13g2_nor2_1`` A
     - -6.26 %, -5.18 %
   * - ``u_1p25V_m20C``
     - 5.28 % (1.77 ps), ``sg13g2_nand2_1`` B
     - -5.08 %, -4.87 %

The corner's file is written whole from one run, because every grid of it starts at the least pin capacitance of that run's cells, so a run of fewer cells cannot be merged into it. A run whose ``-cells`` leaves out a cell that the corner's file holds is therefore refused before any run. After the run the file is replaced only when every cell it held was kept. Where such a cell failed, the file and its report stay as they were, the run's own file and report are written beside them with ``.failed`` appended, and the command fails naming the cells. Every file is written under a temporary name and renamed into place, so an interrupted write leaves the last whole file. ``-max_transition`` is held to 0.1 to 10 ns before any run, and a corner whose fastest output transition reaches ``max_transition`` fails as soon as the probes have measured it.

Clock transition of the register paths
--------------------------------------

The slice's SDC sets no clock transition, and OpenSTA reads CLK to Q of ``sg13g2_dfrbp_1`` at a transition of 0, below the first index of the table (10.05 ps on our file at ``typ_1p20V_25C``, 18.6 ps on the kit's). The path decks do not start from a step. Where the clock pin has no slew, ``write_path_spice`` ramps every clock edge over the first transition index of the kit's CLK to Q table, 18.6 ps or 31 ps from rail to rail. It prints times with four significant digits, and at 22 ns that widens the launch edge to run from 21.98 to 22.02 ns. The register is therefore launched in 40 ps from rail to rail, 24.0 ps between 20 and 80 percent. Only the preset edge at 2 ns keeps its 31 ps.

``tests/studies/clock_transition.tcl`` times the register stage of ``out16`` on our file and on the kit's with ``set_clock_transition`` in copies of the corner's SDC under ``build/``. It also runs the bound decks in ngspice with the launch ramp set to each transition, a 0.1 ps ramp standing in for 0. The figures below come from ``taskset -c 4,5 tclsh tests/studies/clock_transition.tcl -workers 2`` at ``typ_1p20V_25C``, on the file of ``bin/olpadpath liberty -corner typ_1p20V_25C``, which came out the same byte for byte as the committed sample. The deck as bound gives 170.5 ps (``Q`` falling, ``out16`` rise) and 191.4 ps (``Q`` rising, ``out16`` fall).

.. list-table:: CLK to Q of ``out16_reg`` at ``typ_1p20V_25C`` (ps): OpenSTA on our file and on the kit's at each clock transition, the deck run with its launch ramp at that transition, and the errors of OpenSTA against the deck as bound and against the run at the same ramp
   :header-rows: 1

   * - Q edge, clock transition
     - Ours
     - Kit
     - ngspice, same ramp
     - Ours against the deck
     - Kit against the deck
     - Ours against the same ramp
   * - fall, 0
     - 157.2
     - 168.9
     - 161.1
     - -7.78 %
     - -0.92 %
     - -2.40 %
   * - fall, 10.05
     - 161.5
     - 173.8
     - 164.3
     - -5.26 %
     - +1.94 %
     - -1.69 %
   * - fall, 18.6
     - 165.2
     - 177.9
     - 168.0
     - -3.11 %
     - +4.36 %
     - -1.66 %
   * - fall, 24.0
     - 167.5
     - 180.5
     - 170.5
     - -1.75 %
     - +5.90 %
     - -1.75 %
   * - rise, 0
     - 177.0
     - 186.6
     - 182.0
     - -7.54 %
     - -2.48 %
     - -2.76 %
   * - rise, 10.05
     - 181.3
     - 191.5
     - 185.2
     - -5.29 %
     - +0.07 %
     - -2.14 %
   * - rise, 18.6
     - 184.9
     - 195.7
     - 188.9
     - -3.38 %
     - +2.25 %
     - -2.09 %
   * - rise, 24.0
     - 187.2
     - 198.3
     - 191.4
     - -2.17 %
     - +3.62 %
     - -2.17 %

Of the -7.78 and -7.54 percent of the stage check, the clock transition makes 6.03 and 5.37 points. Read at the deck's 24.0 ps, our stage is 1.75 and 2.17 percent fast. Of the 10.3 and 10.2 ps that OpenSTA adds between 0 and 24.0 ps, 4.3 ps lie below the first index and are extrapolated, and the rest is interpolated inside the table. The ngspice stage grows by 9.4 ps from the 0.1 ps ramp to 24.0 ps.

What is left is an offset of the table against the path deck, and the extrapolation plays no part in it. Our stage is 1.69 and 2.14 percent fast at the first index, where no extrapolation enters, and 1.66 to 2.17 percent fast at every transition inside the table. Read at 0, the extrapolation adds 0.7 and 0.6 points against the 0.1 ps ramp. Note that OpenSTA loads ``Q`` with our ``A1`` capacitance of ``sg13g2_a21oi_1`` (3.591 fF), while the deck holds the kit's (3.445 fF). By the load slope of the table that difference is worth about +0.35 ps, and at equal load the offset would be 0.2 points larger.

The kit's file agrees with the deck at a transition of 0 (-0.92 and -2.48 percent) only because OpenSTA reads its table there, 18.6 ps below its first index. At the deck's 24.0 ps it is 5.90 and 3.62 percent slow.

The slice's SDC therefore gives the clock the deck's launch transition: ``set_clock_transition 0.024`` follows ``create_clock`` in ``tests/cases/padslice.sdc``, and ``tests/cases/padslice_sdc.tcl`` writes it into the ss and ff files. ``write_path_spice`` takes no slew from ``set_clock_transition`` on the ideal clock, and with the line ``bin/olpadpath paths`` wrote all 44 emitted decks of the six shipped corners the same byte for byte. The STA path delay of each register path grows by 11.6 to 11.7 ps at ``typ_1p20V_25C``. A bound deck stops at the launch plus twice its STA path delay plus 1 ns, and the register decks stop 23 ps later with no ngspice figure moved. ``bin/olpadpath correlate -corner typ -leave_out "in_fall io30_in_fall"`` (the names that ``-leave_out arc`` now finds) and ``bin/olpadpath libcheck -check stages -corner typ_1p20V_25C`` gave these figures with and without the line:

.. list-table:: The stage check and correlate, with the slice's SDC as committed and with a 24 ps clock transition
   :header-rows: 1

   * - Figure
     - No clock transition
     - 24 ps
   * - Stage check at ``typ_1p20V_25C``, ``out16_reg`` CLK->Q (rise, fall)
     - -7.78 %, -7.54 %
     - -1.75 %, -2.17 %
   * - Stage check, stdcell stages of ``out16`` (rise, fall)
     - -4.88 %, -4.53 %
     - -2.53 %, -2.35 %
   * - Correlate, ``out16_reg`` CLK->Q against the kit's file (rise, fall)
     - +0.92 %, +2.54 %
     - -5.57 %, -3.50 %
   * - Correlate, whole paths ``out16`` and ``io30_out`` (rise, fall)
     - -6.64, -7.97, -7.52, -8.44 %
     - -7.10, -8.48, -7.93, -8.88 %
   * - Correlate at ``typ_1p20V_25C``, stage median and worst path
     - 3.38 %, 8.44 %
     - 3.52 %, 8.88 %
   * - Correlate at ``typ_1p50V_25C``, stage median and worst path
     - 5.39 %, 9.46 %
     - 5.39 %, 9.83 %

Correlate's errors are ngspice against OpenSTA, and the stage check's OpenSTA against ngspice.

The later stop changes the stamp of every register deck, so the committed ss and ff pad stage tables were written again (``bin/olpadpath padtable -corner slow -base slow_1p08V_125C -out padtable`` and ``-corner fast -base fast_1p32V_m40C -out padtable``). Every delay and stop of both tables came out the same, and only the stamps of the 48 and 108 register rows changed. The k of ``typ_1p20V_25C`` moves from 0.9336 to 0.9290, because the register paths' STA delays grow. The derate figures given in earlier sections come from runs before the line was added, and the CI run of the landing that added it gives them afresh.

Whole paths on the written files
--------------------------------

signoff's ``arcs`` check drives every arc with a straight ramp into a lumped load. A design adds what those runs leave out, real input waveforms and real fanout gates, so ``bin/olpadpath libcheck -check paths -corner NAME`` runs a design of our own on the written file as an integrator would.

- ``tests/cases/fanout.v`` holds a register on the selects of 32 muxes, an inverter on 16 gates, ``sg13g2_buf_8`` on 32 pins, a net of 4 pins and a chain of every cell twice over, all placed as cells so that abc keeps them, and an adder and a rotator that abc maps. Yosys maps it with ``dfflibmap`` and ``abc`` on the written file alone, reading the same file with ``read_liberty -lib`` for the placed cells, and ``rename -unescape`` leaves every name fit to stand as a SPICE node. At both CI corners it maps to 537 cells, 179 of them flip-flops, and abc adds nets of 23 and 24 pins (``shift_q[1]`` and ``shift_q[2]``).
- OpenSTA times it with no wire load, because the written files define none and ``set_wire_load_model -name Zero`` stops on them. The clock has a 50 ps transition and every other input 50 ps, both checked to lie inside every table of the file. The bench takes the five worst register-to-register paths, one per endpoint, and the worst register-to-register path through the driver of each net of 16 or more load pins. A path found twice runs once. A path that ends on the register it starts from would have its data pin tied in the deck, so it is named on the screen and in the report and not run.
- Each path is reported again by every pin and edge, and ``write_path_spice`` emits its deck. With no wire load OpenSTA 3.1.0 places the cell of every load pin of a net itself, joined by 0.1 mOhm. The bench's bind step ties each load cell's side inputs so that it switches with the net, except where the load cell is also a gate of the path, which keeps the path's side inputs and its path input before the path's edge. Every output of a load cell carries the summed pin capacitance, in the file being timed, of the pins its net drives. That load only sets how fast the load cell's own output swings. Placing those cells from the kit's netlist instead moved no path by more than 0.8 percent at ``typ_1p20V_25C`` and took the bench from 64 to 162 s on 2 cores. The capturing register is placed at the endpoint with its clock low and its clear inactive. Each gate of the path is tied to the condition of the arc that OpenSTA timed it by, the launching register's clear is tied inactive, the pin resistors are raised to 10 mOhm and the clock ramps at the STA transition over the slew thresholds (rows 64 to 67 of the design review). The deck is then bound and run as a path deck of the slice is, through the pool and cache, and its error is OpenSTA against ngspice over the whole path.
- At a shipped corner the kit's own file times the same pins of the same netlist, and its errors against the same runs stand beside ours. The kit's file is not timed at an unseen corner.
- ``designpaths-5.1`` runs the bench at ``typ_1p20V_25C`` on ``tests/cases/fanout_select.v``, the 32-pin select net of the design alone, and a deck of the same path written by hand (``tests/cases/fanout_select_path.sp``, with a lumped load on each mux output). The two agree within 1 percent (1003.9 ps both when it was written).

The figures below come from ``bin/olpadpath libcheck -check paths -corner NAME -report reports`` on the committed files (``reports/liberty_paths_typ_1p20V_25C.txt`` and ``reports/liberty_paths_u_1p40V_60C.txt``, which give every stage). The five worst paths share their first 18 of 20 stages and give the same figures, so one row stands for them.

.. list-table:: Whole paths of ``tests/cases/fanout.v`` on the written files, OpenSTA against ngspice
   :header-rows: 1

   * - Path
     - Our file, ``typ_1p20V_25C``
     - Kit's file, ``typ_1p20V_25C``
     - Our file, ``u_1p40V_60C``
   * - five worst, 20 stages
     - -1.42 %
     - +0.34 %
     - +2.04 %
   * - through ``en_n`` (16 pins)
     - -0.44 %
     - +4.09 %
     - +2.70 %
   * - through ``en_strong`` (32 pins)
     - -1.17 %
     - +6.70 %
     - -0.42 %
   * - through ``sel_q`` (32 pins)
     - -2.24 %
     - +1.34 %
     - -1.91 %
   * - through ``shift_q[1]`` (23 pins)
     - +4.92 %
     - +4.59 %
     - +7.27 %
   * - through ``shift_q[2]`` (24 pins)
     - +2.25 %
     - +2.32 %
     - +4.73 %

The worst path of our files is the one through ``shift_q[1]``, 4.92 and 7.27 percent slow, within the 10 percent of the specification at both corners, so no cell is left out. Before pin capacitance was taken during the ramp it was 10.37 and 10.58 percent slow, on an earlier form of the bench that tied every load cell to switch, gates of the path included, and loaded its outputs with the kit's pin capacitances. Single stages miss by far more than whole paths. On that path the ``sg13g2_a21oi_1`` B1 stage ``_645_`` is 30.2 percent slow on our file and 24.7 percent slow on the kit's, and the ``sg13g2_nor2_1`` that the heavy net drives (``_640_``) 9.1 percent fast. The pin capacitance study below traced ``_645_`` to its input waveform: on the study's copies OpenSTA gave ``_644_``, the nor2 before it, an output slew of 80 ps where ngspice gave 35 ps.

Pin capacitance of the combinational inputs
-------------------------------------------

OpenSTA sums the pin capacitance of every load on a net into one lumped load, and the driver's tables give both its delay and its output slew at that load. A real input draws its charge unevenly. It draws little while its transistors are off, most near its own switching point, where the swing of its output couples back through the gate-drain overlap, and some after its edge has ended, while its inner nodes and its output settle. One figure per edge stands for all of it. We measured the twelve inputs of the six combinational stdcells by several methods at ``typ_1p20V_25C`` and ``u_1p40V_60C``, wrote each method into a copy of the committed Liberty file, and let both benches of the written file judge every copy.

``tests/studies/pin_capacitance.tcl`` builds each point with the characteriser's own ``capacitance_point`` (and ``quiet_state`` for the still state) and runs it through the capacitance deck template, so the netlist, models, ramp and time step are those of the characteriser. Each point adds its charge windows to the characteriser's own measures. A copy differs from the committed file only in ``capacitance``, ``rise_capacitance`` and ``fall_capacitance`` of those twelve inputs. The flip-flop's pins and every table stay as they are. The study's switching run gives the committed figures within 0.001 percent. It then runs ``bin/olpadpath libcheck -check paths`` and ``-check stages`` with ``-lib`` on each copy at its corner. Yosys mapped ``tests/cases/fanout.v`` to the same netlist on every copy, so the paths bench judged one netlist throughout and only its worst paths moved.

The figures below come from ``OMP_NUM_THREADS=1 PDK=ihp-sg13g2 taskset -c 0,1 tclsh tests/studies/pin_capacitance.tcl -report reports/pin_capacitance.txt`` (2 workers), with the path runs, device tables, pad stage tables and derate inputs of an earlier CI run copied into ``build/``. ``reports/pin_capacitance.txt`` holds every pin at both corners.

.. list-table:: Methods. Every ramp is 100 ps between the slew thresholds unless given, and every figure is the charge of the pin's source over the window divided by the window's swing.
   :header-rows: 1

   * - Method
     - Side state and output load
     - Charge window
   * - still
     - the first still state in the order of the kit's pins, no load (``sg13g2_inv_1`` and ``sg13g2_buf_8`` have none and switch their output, as in the characteriser's earlier method)
     - whole ramp and 1 ns after
   * - switching
     - the first side state that switches the output, no load (the characteriser's method and the committed files)
     - whole ramp and 1 ns after
   * - half
     - as switching
     - up to the ramp's 50 percent point
   * - half_slow
     - as switching, on a 400 ps ramp
     - up to the ramp's 50 percent point
   * - upper
     - as switching
     - up to the ramp's 80 percent point
   * - ramp
     - as switching
     - the ramp alone
   * - ramp_2fF, ramp_4fF, ramp_10fF
     - as switching, with 2, 4 or 10 fF on the output
     - the ramp alone

Every method writes ``rise_capacitance`` from the rising ramp and ``fall_capacitance`` from the falling one. ``switching_shared``, ``upper_shared`` and ``ramp_4fF_shared`` write the mean of both on both edges instead, to show what the split by edge is worth.

.. list-table:: Pin capacitance at ``typ_1p20V_25C`` (fF, rising and falling ramp), against the kit's ``rise_capacitance`` and ``fall_capacitance`` of the same corner
   :header-rows: 1

   * - Method
     - ``inv_1`` A
     - ``nand2_1`` A
     - ``nor2_1`` B
     - ``a21oi_1`` A1
     - ``mux2_1`` A0
     - ``mux2_1`` S
     - ``buf_8`` A
   * - kit
     - 2.919, 2.816
     - 2.928, 2.844
     - 2.993, 2.845
     - 2.986, 3.042
     - 2.823, 2.738
     - 5.097, 5.004
     - 8.709, 8.423
   * - still
     - 3.777, 3.763
     - 2.248, 2.380
     - 2.199, 2.197
     - 2.248, 2.380
     - 1.995, 2.127
     - 5.507, 5.415
     - 9.682, 9.712
   * - switching
     - 3.777, 3.763
     - 3.750, 3.744
     - 3.747, 3.753
     - 3.591, 3.591
     - 3.515, 3.523
     - 6.137, 6.055
     - 9.682, 9.712
   * - half
     - 2.777, 2.692
     - 2.732, 2.661
     - 2.706, 2.611
     - 2.716, 2.606
     - 2.474, 2.447
     - 4.563, 4.462
     - 7.233, 6.945
   * - half_slow
     - 2.969, 2.870
     - 2.894, 2.856
     - 2.971, 2.744
     - 2.853, 2.793
     - 2.637, 2.561
     - 4.944, 4.751
     - 7.554, 7.185
   * - upper
     - 4.021, 3.894
     - 3.389, 3.635
     - 3.820, 3.154
     - 2.984, 3.085
     - 2.699, 2.606
     - 5.467, 5.228
     - 8.294, 7.904
   * - ramp
     - 3.762, 3.739
     - 3.706, 3.718
     - 3.730, 3.591
     - 3.371, 3.432
     - 2.966, 2.814
     - 5.879, 5.678
     - 9.003, 8.668
   * - ramp_4fF
     - 3.714, 3.605
     - 3.267, 3.533
     - 3.674, 3.000
     - 3.010, 3.182
     - 2.969, 2.814
     - 5.879, 5.677
     - 9.088, 8.734

The switching figures lie 11 to 34 percent above the kit's at ``typ_1p20V_25C`` over all twelve inputs and both edges (``sg13g2_inv_1`` A 3.777 fF against 2.919 fF rising, where the kit's ``rise_capacitance_range`` of that pin runs from 2.576 to 3.266 fF). ``ramp_4fF`` lies 1 percent below to 28 percent above them. The kit has no file of ``u_1p40V_60C``, and the report sets its ``typ_1p50V_25C`` file beside our figures of that corner.

.. list-table:: Worst error of each bench (percent, at most 10), with the sign of the worst path or stage sum. Paths is ``liberty_path_error_worst_pct`` and stages is ``stdcell_stage_error_worst_pct``.
   :header-rows: 1

   * - Method
     - Paths, ``typ_1p20V_25C``
     - Paths, ``u_1p40V_60C``
     - Stages, ``typ_1p20V_25C``
     - Stages, ``u_1p40V_60C``
   * - still
     - 11.45 (-)
     - 10.87 (-)
     - 8.99 (-)
     - 10.56 (-)
   * - switching
     - 10.37 (+)
     - 10.58 (+)
     - 4.88 (-)
     - 6.42 (-)
   * - switching_shared
     - 10.35 (+)
     - 10.54 (+)
     - 4.86 (-)
     - 6.42 (-)
   * - half
     - 15.80 (-)
     - 14.42 (-)
     - 10.36 (-)
     - 11.51 (-)
   * - half_slow
     - 11.83 (-)
     - 9.64 (-)
     - 9.54 (-)
     - 10.34 (-)
   * - upper
     - 6.39 (-)
     - 9.03 (+)
     - 8.42 (-)
     - 8.70 (-)
   * - upper_shared
     - 7.64 (-)
     - 8.74 (+)
     - 8.76 (-)
     - 9.13 (-)
   * - ramp
     - 8.26 (+)
     - 9.15 (+)
     - 6.86 (-)
     - 7.48 (-)
   * - ramp_2fF
     - 6.51 (+)
     - 8.24 (+)
     - 6.93 (-)
     - 7.48 (-)
   * - ramp_4fF
     - 4.60 (+)
     - 6.86 (+)
     - 6.96 (-)
     - 7.55 (-)
   * - ramp_10fF
     - 5.67 (-)
     - 2.85 (+)
     - 6.94 (-)
     - 7.64 (-)
   * - ramp_4fF_shared
     - 4.35 (+)
     - 6.56 (+)
     - 7.37 (-)
     - 8.11 (-)

The kit's own file gives 6.73 percent on the same mapped netlist at ``typ_1p20V_25C`` (``en_buf_X_fall``, through ``en_strong``), and 4.16 percent on the path through ``shift_q[1]``, which is the worst path of the switching copy at both corners.

What the study shows:

- The charge of the whole window is the difference between two settled states, so a load on the output does not move it (within 1.07 percent at 2, 4 and 10 fF). A load changes a figure only through a window that ends before the output has settled. On a 400 ps ramp every output settles within the ramp, and the ramp window gives the whole window within 1.49 percent.
- No lumped load fits a heavy net. On ``shift_q[1]`` at ``typ_1p20V_25C`` the 23 pins sum to 85.1 fF by the switching method, and the register's CLK->Q comes out 420.6 ps with a 348.6 ps slew against 381.2 ps and 410.6 ps in ngspice. On the written CLK->Q table the ngspice delay belongs to a lumped 70.8 fF and the ngspice slew to 100.6 fF. ``sel_q`` (32 pins) gives 171.8 and 228.0 fF against 196.4 fF, and ``u_1p40V_60C`` the same picture (73.2 and 103.7 fF against 87.2 fF on ``shift_q[1]``).
- The charge up to the 50 percent point sets the driver's delay, and on the net's own slow edge it comes close (``half_slow`` sums to 68.2 fF on ``shift_q[1]``, against the 70.8 fF that the delay wants). It leaves the slew short and every later stage fast. ``half`` misses both benches at both corners, and ``half_slow`` misses the paths bench at ``typ_1p20V_25C`` and the stages bench at ``u_1p40V_60C``.
- The still state misses the paths bench at both corners and the stages bench at ``u_1p40V_60C``. It drops the Miller charge of the state in which the bench's load cells switch, and it takes ``mux2_1`` A0 down to 2.0 fF.
- The switching method misses the paths bench by 0.37 and 0.58 points. It counts the charge that arrives after the pin's edge has ended, 16 and 20 percent of ``mux2_1`` A0 (rising and falling ramp) and 7 and 11 percent of ``buf_8`` A, whose inner stages switch late.
- Sharing one figure between the edges changes the switching method by 0.04 points at most, because its edges differ by 2.3 percent at most. The windows that end with the ramp split the edges by up to 22 percent (``nor2_1`` B under 4 fF, 3.674 and 3.000 fF), and there the split moves the benches by 0.25 to 1.25 points, not always the same way.

Every method that ends its window with the ramp passes both benches at both corners. We recommend ``ramp_4fF``, the charge of the pin's source during its own ramp alone (100 ps between the slew thresholds), in the first side state that switches the output, with 4 fF on every output, and ``rise_capacitance`` and ``fall_capacitance`` each from its own ramp. Its worst figure is 7.55 percent (the stages at ``u_1p40V_60C``), against 9.03 for ``upper`` and 9.15 for ``ramp``.

- Charge that reaches a pin after its edge has ended is supplied while its driver already holds the rail, so it moves neither the 50 percent delay nor the 20 to 80 percent slew that OpenSTA reads from the lumped load. The ramp window leaves it out.
- The output load stands for the cell's own fanout. It slows the output's swing, and with it the charge that the swing couples back, past the end of the input's edge, as in a design. 4 fF is about one input of ``inv_1``, ``nand2_1``, ``nor2_1``, ``a21oi_1`` or a data input of ``mux2_1`` (3.5 to 3.8 fF by the switching method). ``mux2_1`` drives its output from an inner stage, so its inputs do not see the load at all.
- The choice of load does not decide the verdict. Without a load and at 2 and 10 fF the same window passes both benches, with a worst figure of 9.15, 8.24 and 7.64 percent.
- Five to seven of the twelve inputs differ by more than 5 percent between their edges under this method, so both figures are written.

What it leaves:

- The register stage on a heavy net stays slow (``shift_q[1]``, +4.0 percent at ``typ_1p20V_25C`` and +6.1 percent at ``u_1p40V_60C``), because ``ramp_4fF`` sums to 76.4 fF where the delay wants 70.8 fF.
- On the same path the ``sg13g2_a21oi_1`` B1 stage after ``sg13g2_nor2_1`` ``_644_`` stays 22 to 36 percent slow in every copy that reports the path, and 24.6 percent slow on the kit's file. On the switching copy at ``typ_1p20V_25C`` OpenSTA gives the nor2's output a slew of 80 ps (the kit's file 70 ps) where ngspice gives 35 ps. That is the input waveform of the nor2, not the pin capacitance.
- The stage sums of ``out16`` stay 6.8 to 7.6 percent fast, led by the register's CLK->Q (9.1 to 9.3 percent fast at ``u_1p40V_60C``), whose clock ramps in the path deck and not in OpenSTA.
- The flip-flop's pins were not measured with the new window. Its ``D`` input drives the open master latch with the clock low, so its charge may also run past the edge.
- signoff's own capacitance items (charge over swing, within a factor of 1.35) were not run on the copies.

The characteriser takes ``ramp_4fF`` since the landing that added the whole-path bench (``lib/olpadpath/charlib/capacitance.tcl``), for the flip-flop's pins as well, whose still state draws no charge after its edge. The study ran before two changes to that bench, after which a load cell that is also a gate of the path keeps the path's side inputs, and each load cell's outputs carry the pin capacitances of their nets in the file being timed instead of the kit's. It also ran before the slice's SDC gave the clock its transition. Its figures are therefore those of the earlier bench and SDC. The files written with the method give 4.92 and 7.27 percent on the paths bench and 4.63 and 4.95 percent on the stages bench at ``typ_1p20V_25C`` and ``u_1p40V_60C`` (Whole paths on the written files, and the Liberty step above).

Runs, cache and stops
---------------------

Every ngspice run of the kit goes through one pool, which starts each run in a folder of its own as the leader of a process group of its own (``setsid``). A run is whole when its log ends as a finished batch run ends (with ngspice's time summary, or with the note that a ``.control`` section ran the analyses), no line of the log reports an error, a time step too small or an aborted analysis, every ``.measure``, ``meas`` and printed scalar of the deck is there and reads as a number, and every output the step declares exists. A fresh run that is not whole is run once more and then fails the step with its log.

The cache holds raw ngspice output, keyed by the deck, every file it includes and the ngspice version. An entry is held to the same check before any reader sees it, because a log cut inside a number (``7.344721e-1`` of ``7.344721e-10``) still reads as a number. An entry that fails the check, or that the step's reader refuses, is dropped and run again, and the command prints one line that names the entry and the reason (``pool-3.6`` to ``pool-3.9``).

While a pool runs, Tclx traps SIGINT, SIGTERM and SIGHUP. The trap sends SIGTERM to the process group of every run under way, so the shell and ngspice end together, and the command fails with the signal's name and exits with 128 plus its number (``pool-5.1`` and ``pool-5.2``, with a stand-in for ngspice that waits). A SIGKILL cannot be trapped and leaves the runs going.
