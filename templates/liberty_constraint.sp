* olpadpath liberty constraint @CELL@ at @CORNER@
* Setup, hold, recovery and removal of a flip-flop: the constrained pin's 50 percent point is set an
* offset before or after the rising clock's; the output is read at the reference delay plus 10 percent.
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
