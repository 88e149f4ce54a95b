# olpadpath

olpadpath is a Tcl kit for integrators of the SG13G2 I/O library. It tells how a short core-to-pad or pad-to-core path times at a core supply and temperature that the shipped corners do not cover. The answer will be an OpenSTA path report on the kit's Liberty, correlated against ngspice runs of the same path, and scaled to the target corner through a device-current model built on the Idlow correlation of "On Idlow with Emphasis on Speculative SPICE Modeling" (Sections 2 and 3).

This release holds the device step on `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` and `sg13_hv_pmos` (the sweep at any of the five process corners, the fit of Idlow/Idsat = f(X), and the held-out playback that signoff judges at tt), the paths step at the two shipped typical corners (OpenSTA on the kit's Liberty, the path decks bound for ngspice, their correlation with the kit's tables, the largest legal pad loads of a netlist, and the pad drive check), the derate step of the tt, ss and ff processes (stdcell stages scaled by CV/Ideff from the device tables, pad stages by a table of their own ngspice delays, written as `set_timing_derate` lines that OpenSTA reads on the nearest shipped corner), and the stdcell part of the Liberty step (the seven stdcells of the slice characterised in ngspice at any signoff corner and written as a Liberty file that OpenSTA and Yosys read). `liberty/olpadpath_sg13g2_stdcell_typ_1p20V_25C.lib` is a sample of that file, written by the command named at its head. `signoff/pending` lists every part of the specification that is still open, and every model that misses with its measured error.

```
apt-get install -y tcl tcllib tclx8.4 && bin/olpadpath sweep -kit ihp-sg13g2 -corner tt && bin/olpadpath fit -devices all -corner tt -out fits/ && bin/olpadpath paths && bin/olpadpath correlate && bin/olpadpath padtable && bin/olpadpath derate -vdd 1.40 -temp 60 -compare direct
tclsh tests/all.tcl
```

The first command sweeps the four devices at tt with the default grids and fits them, times the pad slice at both typical corners and correlates it with ngspice, tabulates the pad stage delays over core supply and temperature, and derates the slice to 1.40 V and 60 C, with the direct ngspice runs beside it. The second runs the unit tests. `bash .ci/run` does both, sweeps and fits all five process corners, times and correlates the slice at the slow and fast corners too, times and correlates a second slice of other pad and stdcell kinds (`tests/cases/padslice2.v`, its SDC written by `tests/cases/padslice2_sdc.tcl`) at the typical corners under `build/slice2/`, holds the committed pad stage tables of ss and ff (`padtable/slow.csv` and `padtable/fast.csv`, built outside CI by the command on their first line) to the stamps of the decks it writes again, characterises the stdcells at `typ_1p20V_25C`, holds the committed file of `u_1p40V_60C` to the stamp of its inputs (`liberty -check`), then runs signoff on each configuration under `signoff/` on what it has just built and prints the pending list. The device models that miss their bound, `sg13_lv_nmos` at tt, ff, fs and sf, `sg13_hv_nmos` at ss and `sg13_hv_pmos` at ss, ff, fs and sf, are listed on `signoff/pending` and kept out of `fits/`, and derate then takes their Idlow from the device table.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every device sweep and playback run |
| tclsh 8.6 with tcllib | the kit itself (`math::optimize`, `math::linearalgebra`, `json`, `tcltest`) |
| Tclx 8.4 (Debian's `tclx8.4`) | the signal trap that ends a stopped command's ngspice runs |
| `setsid` (util-linux) and `kill` (procps) | one process group per ngspice run, so that a stop ends the shell and ngspice together |
| `signoff` | the project's sign-off: `signoff run signoff/olpadpath.toml` for tt, `signoff/olpadpath_ss.toml`, `_ff`, `_sf` and `_fs` for the other processes, and `signoff/olpadpath_stdcell.toml` for the written stdcell Liberty, each including its locked limits file `signoff/NAME.limits.toml` (the specification's bounds, an equal copy of the project's lock, never edited here); only a last line of SIGNOFF PASS is signed off |
| OpenSTA (`sta`) 3.1.0 | the paths step, `write_path_spice`, the derated paths, and the slice timed on the written Liberty |
| Yosys 0.69 | the mapping check of the written stdcell Liberty (`dfflibmap` and `abc`) |
| `script` (Debian's bsdutils) | the test that drives `sta` through a pseudo-terminal |
| the ihp-sg13g2 kit in `$PDK_ROOT` | device corner libraries and the kit's `.spiceinit` |

Every ngspice run sets `PDK=ihp-sg13g2` and `OMP_NUM_THREADS=1` and gets a copy of the kit's `.spiceinit` in its own run folder, with `set num_threads=1` added because ngspice otherwise sets two OpenMP threads of its own. Path runs are cached under `build/cache/` by the SHA-256 of the deck, every file it includes and the ngspice version; the cache holds raw ngspice output only. A run from the cache is checked as a fresh run is (its log ends as a finished ngspice run ends, and every measure of the deck is there and reads as a number), and an entry that fails the check, or that a reader refuses, is dropped and run again with one line that says so. A command stopped by SIGINT, SIGTERM or SIGHUP ends the ngspice runs under way and exits with 128 plus the signal's number; a SIGKILL cannot be trapped and leaves them running.

## Commands

Commands run from `tclsh` as `bin/olpadpath COMMAND ?options?`, or inside `sta` as `olpadpath COMMAND ?options?` after `source bin/olpadpath.tcl`, with the kit's root as the working folder, because every default path is relative to it. `-help` on any command lists its options and defaults. Every option is checked before any run: an option given twice, a `-workers` that is not a whole number of at least 1, or a folder to be written that cannot be written fails at once. `-corner` takes a process in either spelling (`tt` or `typ`, `ss` or `slow`, `ff` or `fast`). Each long command ends with the files it wrote and its elapsed time. A command that fails writes none of its output files and leaves the last good ones in place. The raw ngspice runs, run folders and cache that it leaves on the way are working files, not outputs. A temperature outside -40 to 125 C is accepted and marked as extrapolated on the screen and in every file it reaches.

Reports go to `build/reports/` unless `-report` names another folder. The reports under `reports/` are committed samples, and only an explicit `-report reports` writes them again.

| Command | Reads | Writes |
|---|---|---|
| `sweep` | the kit's device corner libraries | `build/devices/<corner>/<device>.csv`, raw runs under `build/devices/<corner>/raw/` |
| `fit` | the device tables, `signoff/pending` | `fits/<device>.<corner>.json`, `fits/screening.csv`, `build/reports/fit_<corner>.txt`; a device and process listed as a miss goes to `build/fits_listed/` instead |
| `playback` | the fits and tables, a model header deck | figures on standard output; run by signoff as a bench |
| `paths` | the slice netlist, the SDC and path list of the corner's process (`tests/cases/padslice.sdc` at tt, `padslice_ss.sdc` and `padslice_ff.sdc`, and `padslice_ss.paths` without `io30_out`), the kit's Liberty | `build/paths/<corner>/` (OpenSTA log, report, stage table and emitted deck per path and edge, `slice.sdc`, the SDC it timed with, whose loads `correlate`, `direct`, `padtable` and `derate` take, and `slice.v` and `slice.paths`, the netlist and path list it timed, which `derate` and `libcheck -check stages` read there and never from the project's own slice), replaced only when the corner succeeds; a failed run is left in `build/paths/<corner>.failed/` |
| `loads` | a netlist with its pad cells (by default the slice), the SDC that `paths` would take for the process or `-sdc`, the kit's Liberty of every shipped corner of the process | nothing; prints, for every pad output pin, the largest port load that keeps it within its `max_capacitance` and its `max_transition` at the tightest corner (the c2p slews timed by OpenSTA, the pad's transition tables looked up as OpenSTA does), rounded down to 10 fF, and one `load_pf_PORT = VALUE` line per port; `tests/cases/padslice_sdc.tcl` writes the ss and ff SDCs from it |
| `correlate` | the path runs, `signoff/pending` | bound decks under each path run, `build/paths/<corner>/k.csv`, `build/reports/correlate_<corner>.txt`, written for every corner only once all have given their figures. By default (`-leave_out arc`) it leaves out the runs caught by their arc, a pad-to-core arc on a rising pad edge whose kit table is flat in input transition or whose ngspice stage delay is negative, and reports them on lines of their own; every run left out must stand on the pending list |
| `drive` | the kit's pad netlist and Liberty | the sink and source currents of every output pad cell (the 4, 16 and 30 mA cells of `IOPadOut`, `IOPadTriOut` and `IOPadInOut`, or `-cells`) against its `drive_current`; run by signoff as a bench |
| `direct` | the path runs of a shipped corner | the same decks run at another core supply (within the lv sweep grid) and temperature, the measured side of the derate step; `build/reports/direct_<target>.txt` |
| `padtable` | the path runs of a shipped corner | `build/padtable/<process>.csv`, the pad stage delay of every kept path run on a grid of core supply and temperature (by default the decks of the process's corner of lowest supply, at 1.05 to 1.65 V with its shipped supplies added, and -40, 25 and 125 C), each row with the stop of the deck that gave it and a stamp of that deck, and by default (`-skip arc`) without the base's runs caught by their arc, as correlate finds them; with `-check FILE`, no run, but every row of a committed table held to the stamp of the deck written now |
| `derate` | the device tables and fits, `k.csv`, the path runs of the base corner with the netlist, path list and SDC that `paths` kept beside them, the pad stage table, `signoff/pending` (which must hold the base's runs caught by their arc, left out by default); every missing input is listed at once, with the command that writes it, before any run | `build/derate/derate_<process>_<vdd>_<temp>.sdc` and `build/reports/derate_<process>_<vdd>V_<temp>C.txt`; with `-compare direct`, the errors against direct ngspice runs (a signoff bench). The SDC takes its place only when OpenSTA has given the delays it was written for and every direct run has been read, so a failed run writes none and the last good one stays |
| `liberty` | the kit's stdcell netlist, and the pin names, functions and areas of its Liberty, Verilog and LEF | `build/liberty/olpadpath_sg13g2_stdcell_<corner>.lib`, its runs under `build/liberty/runs/<corner>/`, and `build/reports/liberty_<corner>.txt` (each cell's grids, error between grid points, max_capacitance and constraints, and each constraint table's direct runs between its points against its written values); a cell that fails is left out and must stand on the pending list. With `-check FILE` it runs nothing, holds a committed file to the stamp of its command's inputs and puts it in `-out` where it holds. A run never loses a cell of the corner's file: a run that leaves out a cell the file holds is refused before any run, and a run in which such a cell fails leaves the file in place and puts its own output beside it with `.failed` appended |
| `libcheck` | a written stdcell Liberty | `-check map`: Yosys maps `tests/cases/libmap.v` on it alone; `-check stages`: OpenSTA times the slice's `out16` stdcell stages on it against direct ngspice runs, with the derated stages beside them at an unseen corner (`build/reports/liberty_stages_<corner>.txt`); `-check paths`: Yosys maps `tests/cases/fanout.v` (or `-design`, with its `-clock` port) on it alone, OpenSTA times it with no wire load and with clock and input transitions inside the file's tables, and its worst paths and the worst path through each net of 16 or more pins run in ngspice at the corner with the kit's netlist of every load cell and of the capturing register (`build/reports/liberty_paths_<corner>.txt`, with the kit's own file beside it at a shipped corner); all three run by signoff as benches |
| `pending` | `signoff/pending`, the signoff configurations, `fits/` | a check that every row parses, that no accuracy gate stands on it, and that no device listed as a miss at a process, under any item of that process (`devices:sg13_lv_nmos/tt` or `tt_cold`), has a record in `fits/` or is named by that process's configuration |

The method, its figures and the runs that made them are in `doc/method.rst`. The studies that are run outside CI (convergence over the supported range, the grids between their points, the CV/Ideff check of the pad sub-stages, their split over the pad stage table's grid and the device-current model set against it, the derate benchmark, the sweep against xargs, the settling before a path's launch edge, the timing of one pad cell's timing group, the clock transition of the register stage, the pin capacitance methods) are scripts in `tests/studies/`, each named there beside its figures. The design review table is in `doc/design_review.rst`.
