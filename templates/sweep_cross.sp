* gate curves with the drain at each voltage given
foreach vds @DRAINS@
  let vdrain = @SIGN@ * $vds
  let vgmax = @SIGN@ * @GATE_MAX@
  let vstep = @SIGN@ * @STEP@
  alter vd dc = $&vdrain
  dc vg 0 $&vgmax $&vstep
  wrdata cross.txt v(drain) i(vd)
end
