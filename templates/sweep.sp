* olpadpath device sweep @DEVICE@ w=@WIDTH@u l=@LENGTH@u @CORNER@ @TEMP@ C
.lib @LIBRARY@ @SECTION@
.temp @TEMP@

vd drain 0 0
vg gate 0 0
xdut drain gate 0 0 @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1

.control
set wr_vecnames
set wr_singlescale
set appendwrite
set numdgt = 10

foreach vdd @SUPPLIES@
  let vfull = @SIGN@ * $vdd
  let vhalf = vfull / 2
  let vstep = @SIGN@ * @STEP@

  * gate curve with the drain at the supply
  alter vd dc = $&vfull
  dc vg 0 $&vfull $&vstep
  wrdata curves.txt v(drain) i(vd)

  echo supply $vdd

  * Idsat
  alter vg dc = $&vfull
  alter vd dc = $&vfull
  op
  let idsat = i(vd)
  print idsat

  * Idhigh
  alter vg dc = $&vfull
  alter vd dc = $&vhalf
  op
  let idhigh = i(vd)
  print idhigh

  * Idlow
  alter vg dc = $&vhalf
  alter vd dc = $&vfull
  op
  let idlow = i(vd)
  print idlow
end

@CROSS@
.endc
.end
