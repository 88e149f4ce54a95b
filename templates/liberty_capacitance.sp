* olpadpath liberty capacitance @CELL@ at @CORNER@
* Pin capacitance: the pin rises and falls, a combinational input switching its output into a small
* load and a flip-flop's input in a still state; the charge of the pin's source during each ramp,
* divided by the swing.
* Each input is a piecewise-linear source: a level, then up to four straight ramps between the
* rails, each a start time, a full-swing time and the level it ends at; an unused slot K is a 1 ps
* ramp at K seconds that keeps the last level, past any run.
* A ramp's time between the slew thresholds (@SLEW_LOW@ and @SLEW_HIGH@ percent) is the table index.
* Each point sets every input source and every load with alter before its analysis; the source and
* load lines below hold the values before the first point (every input low, every load 0).
@MODELS@
.include @NETLIST@
.temp @TEMP@
vvdd vdd_ 0 @VDD@
vvss vss_ 0 0
@SOURCES@
x1 @PORTS@ @CELL@
@LOADS@

.control
set numdgt = 10
@POINTS@
.endc
.end
