Device method
=============

We model the low-gate-drive current of each device through the correlation of "On Idlow with Emphasis on Speculative SPICE Modeling" (Sections 2 and 3). Idlow/Idsat is fitted as a cubic f(X) of the compound variable X of the paper, so that Idlow at a new length, supply or temperature follows from a direct Idsat and Vtsat. This note describes the method as built for ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at the tt process corner, and gives the figures of its first runs.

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

PMOS runs use negative biases, and the tables hold magnitudes. The deck prints currents in amperes; the reader stores them in uA/um, with the unit in the table's first line.

.. list-table:: Default lv grid
   :header-rows: 1

   * - Item
     - Values
   * - fitted lengths
     - 0.13, 0.15, 0.17 um
   * - held-out lengths (swept, never fitted)
     - 0.14, 0.16 um
   * - supplies
     - 0.60 to 1.65 V in 0.15 V steps
   * - temperatures
     - -40, 25, 125 C

The CI sample is both lv devices at tt, 30 jobs. On this machine it took 5 s on 6 workers (``bin/olpadpath sweep -kit ihp-sg13g2 -workers 6``).

Fit
---

For each device and corner the fit forms Equation (4) of the paper,

    X = [1 + A (T - 25)] [1 + B (Vdd - 1)] [1 - 0.5 / (1 - Vtsat/Vdd)]^alpha

and fits Idlow/Idsat = f(X) with f a cubic. The cubic is solved by least squares weighted to relative error at every trial of A, B and alpha, and Nelder-Mead (``math::optimize``) moves A, B and alpha to minimise the worst relative Idlow error over the fitted points. alpha is held to 1 to 2. The starts are fixed (alpha 1.0, 1.5 and 2.0 with A = B = 0), so the fit repeats exactly.

A point is flagged as weak inversion where Vdd/2 - Vtsat < 4 n kT/q with n = 1.5 (0.154 V at 25 C, 0.206 V at 125 C). Flagged points are kept out of the fit and out of the playback figure. A fitted point whose residual exceeds three times the RMS residual, and any point where Idlow < Idhigh < Idsat does not hold, is written to ``fits/screening.csv`` beside the flagged ones, with its reason, and stays in the fit.

The figures below come from ``bin/olpadpath fit -devices all -out fits/`` on the CI sample (``reports/fit_tt.txt``).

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

The paper gives A on the order of 1e-4 per K and B below 1. Both devices land at about three times that A, with a negative sign, and B well below 1. These are compared, never used as pass marks. Note that the fit cannot tell the sign convention of A, because a flipped temperature term is absorbed by an A of the other sign, so the sign of the term is checked by a hand calculation of X at 125 C and -40 C from a fixed record (``tests/cases/``).

alpha ends on its lower bound of 1 for both devices. The fit report also gives the spread about f(X) per fitted length. For the NMOS the worst residual reaches 5.6 percent at both 0.13 and 0.17 um, while the mean residual of each length stays within 0.7 percent, so the points scatter about one curve rather than shift with length. The tight curve of the paper therefore holds within about 2 percent for ``sg13_lv_pmos`` and about 5.6 percent for ``sg13_lv_nmos`` over 0.13 to 0.17 um.

Held-out playback
-----------------

The device model is read by neither OpenSTA nor Yosys, so signoff judges it through the ``playback`` bench. At each signoff corner the bench runs a deck that shares no template with the sweep, on the corner's own model header and temperature. It plays back the held-out lengths at every grid supply and at the corner's own supply, and the fitted lengths at the corner's own supply where that supply or temperature lies off the fitted grid. At the two shipped corners both lie on the grid, so only the held-out lengths are played back there. From each gate curve it takes Idsat, Idlow and Vtsat (the same constant-current routine as the sweep), predicts Idlow from f(X) and prints the worst relative error per device over the unflagged points. The bound is 5 percent. The same bench compares the sweep table's Idsat at the grid point nearest the corner with a plain ``.op`` run, and counts the table points that break Idlow < Idhigh < Idsat.

The figures below come from ``signoff run signoff/olpadpath.toml`` on the fits above (bench ``playback``, worst over the unflagged points at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - ``sg13_lv_nmos`` worst
     - Where
     - ``sg13_lv_pmos`` worst
     - Where
   * - ``typ_1p20V_25C``
     - 3.92 %
     - 0.16 um, 1.65 V
     - 1.29 %
     - 0.14 um, 1.20 V
   * - ``typ_1p50V_25C``
     - 3.92 %
     - 0.16 um, 1.65 V
     - 1.29 %
     - 0.14 um, 1.20 V
   * - ``u_1p10V_0C``
     - 4.58 %
     - 0.16 um, 1.65 V
     - 2.39 %
     - 0.17 um, 1.10 V
   * - ``u_1p40V_60C``
     - 4.28 %
     - 0.14 um, 1.05 V
     - 1.51 %
     - 0.14 um, 1.20 V
   * - ``u_1p45V_100C``
     - 3.77 %
     - 0.16 um, 1.20 V
     - 2.02 %
     - 0.16 um, 1.05 V
   * - ``u_1p25V_m20C``
     - 4.77 %
     - 0.16 um, 1.65 V
     - 1.19 %
     - 0.14 um, 1.65 V

Over the six corners the bench played back 78 unflagged NMOS points (38 flagged) and 67 unflagged PMOS points (49 flagged). The two shipped corners give the same figures because they play back the same points at 25 C. The NMOS passes with 0.23 percent to spare at ``u_1p25V_m20C``, so it is the first device to watch when the grid or the models change. The table Idsat over the ``.op`` Idsat was between 1.000000 and 1.000002 at every corner.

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

``write_path_spice`` places each gate in its own subcircuit, loaded by the Liberty pin capacitances of the next stage and feeding it through a unity voltage source, so each stage sees the ngspice waveform of the one before it and the load that the kit's table lookup sees. The bind step turns this deck into a runnable one. It puts the antenna shim ahead of the corner libraries, includes the kit netlists in place of the stubs, sets ``.temp`` and ties ``sub!``. It drives a pad input to its pin's own supply with the STA slew at that pin, presets the launching register through a first clock cycle, replaces the output port load with the SDC load, drops what ``write_path_spice`` adds on a driving pin, and writes one delay and one slew measure per stage at the pin's own threshold and supply. The step cap is 10 ps.

``correlate`` runs the bound decks through the pool and its cache, and compares every stage and whole path with OpenSTA on the kit's tables. The correlation factor k of a path and edge is the ngspice path delay over the STA path delay. The figures below come from ``bin/olpadpath correlate -corner typ`` (``reports/correlate_typ_1p20V_25C.txt`` and ``reports/correlate_typ_1p50V_25C.txt``).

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

The median absolute stage error is 3.38 percent at ``typ_1p20V_25C`` and 3.21 percent at ``typ_1p50V_25C``. The pad output arcs are 7.3 to 11.7 percent slower in the kit's tables than in ngspice on the kit's schematic netlist, which matches the offset seen while scoping (``sg13g2_IOPadOut16mA`` at 1.2 V: 1747 and 1463 ps in ngspice against 1903 and 1637 ps in OpenSTA, rise and fall). Note that OpenSTA looks up the bidirectional pad at 4.37 pF, its own pin capacitance included, while ngspice sees 4 pF outside the cell.

The ``in`` and ``io30_in`` paths with a falling endpoint start on a rising pad. The ``sg13g2_LevelDown`` inverter runs from the core supply and trips long before the pad reaches its 1.65 V threshold, so the pad-to-core stage is -39.0 ps in ngspice against 66.7 ps in the table at 1.2 V. These arcs are printed on their own lines and kept out of the stage median. Their whole paths miss the 25 percent bound, so they are left out of the correlation figures and of k, and stand on ``signoff/pending`` with their errors.

Pad drive
---------

The drive check ties the pad netlist to its rating. At ``typ_1p20V_25C`` (tt, 1.2 V core, 3.3 V iovdd, 25 C) the sink current is taken with c2p low and the pad held at iovdd, and the source current with c2p high and the pad held at 0 V, with ``c2p_en`` at the core supply. The Liberty gives no bias for ``drive_current``, and the opposite rail is the bias that gives the rating. The bound is 5 percent. The figures below come from ``bin/olpadpath drive`` (signoff bench ``drive``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Sink (mA)
     - Source (mA)
     - ``drive_current``
   * - ``sg13g2_IOPadOut16mA``
     - 16.009
     - 15.984
     - 16
   * - ``sg13g2_IOPadInOut30mA``
     - 30.016
     - 29.970
     - 30

The worst error is 0.10 percent. With the output-stage NMOS length doubled in a copy of the pad netlist, the sink current of ``sg13g2_IOPadOut16mA`` falls to 9.60 mA, 40 percent low.
