* olpadpath liberty combinational @CELL@ at @CORNER@
* Combinational arc: the input rises at t1 and falls at t2, the side inputs hold a state under
* which it switches the output, every output carries the load. Delays between 50 percent points,
* transitions between the slew thresholds, supply charge over each edge's window.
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
