* olpadpath liberty clock @CELL@ at @CORNER@
* Clocked arcs of a flip-flop: the clear pin releases, data is 1 at the first rising clock edge and
* 0 at the second, so each output makes one edge of each direction; every output carries the load.
* Each input is a piecewise-linear source: a level, then up to four straight ramps between the
* rails, each a start time, a full-swing time and the level it ends at (parameters w_PIN_*).
* A ramp's time between the slew thresholds (@SLEW_LOW@ and @SLEW_HIGH@ percent) is the table index.
@MODELS@
.include @NETLIST@
.temp @TEMP@
.param vdd=@VDD@
@PARAMS@
vvdd vdd_ 0 {vdd}
vvss vss_ 0 0
@SOURCES@
x1 @PORTS@ @CELL@
@LOADS@

.control
set numdgt = 10
@POINTS@
.endc
.end
