* olpadpath Idsat operating point @DEVICE@ w=@WIDTH@u l=@LENGTH@u @TEMP@ C
.lib @LIBRARY@ @SECTION@
.temp @TEMP@

vds d 0 @DRAIN@
vgs g 0 @DRAIN@
xdut d g 0 0 @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1

.control
set numdgt = 10
op
let id = i(vds)
print id
.endc
.end
