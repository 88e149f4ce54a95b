* olpadpath liberty leakage @CELL@ at @CORNER@
* Leakage: an operating point with the inputs at a state's levels (a flip-flop's internal nets
* start from the levels of the run that stored its state); the supply current at that point.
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
