* olpadpath pad drive @CELL@ @DIRECTION@ at @CORNER@
@LIBRARIES@
.include @NETLIST@
.global sub!
vsub sub! 0 0
.temp @TEMP@

vvdd vdd 0 @VDD@
viovdd iovdd 0 @IOVDD@
vc2p c2p 0 @CORE@
vpad pad 0 @PAD@
xpad @PORTS@ @CELL@

.control
set numdgt = 10
op
let ipad = i(vpad)
print ipad
.endc
.end
