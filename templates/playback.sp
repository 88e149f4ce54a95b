* olpadpath playback @DEVICE@ w=@WIDTH@u l=@LENGTH@u
.include @HEADER@

vdrain d 0 0
vgate g 0 0
xdut d g 0 0 @DEVICE@ w=@WIDTH@u l=@LENGTH@u ng=1

.control
set wr_vecnames
set wr_singlescale
set appendwrite

* one gate sweep per supply, drain held at the supply
foreach supply @SUPPLIES@
  let vd = @SIGN@ * $supply
  let vs = @SIGN@ * @STEP@
  alter vdrain dc = $&vd
  dc vgate 0 $&vd $&vs
  wrdata playback.txt v(d) i(vdrain)
end
.endc
.end
