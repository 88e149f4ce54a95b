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
