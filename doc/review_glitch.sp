* review_glitch.sp  glitch cases of the second plan review on inv_1
* ------------------------------------------------------------------
* Run: sed "s|{PDK_ROOT}|$PDK_ROOT|" doc/review_glitch.sp > build/review_glitch.sp
*      ngspice -b build/review_glitch.sp
* ------------------------------------------------------------------
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include {PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.options gmin=1e-15 reltol=1e-4
.param vdd=1.8 h=0.84 w=1n cl=2f
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
vgnd vgnd 0 0
vnb vnb 0 0
va a 0 pwl(0 0 1n 0 {1n+w} {h} {1n+2*w} 0)
x1 a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_1
cl y 0 {cl}
.control
set num_threads=1
* ---- transfer curve: unity-gain points ----
dc va 0 1.8 1m
let g = deriv(v(y))
meas dc vil when g=-1 cross=1
meas dc vih when g=-1 cross=2
meas dc vol find v(y) when g=-1 cross=2
meas dc voh find v(y) when g=-1 cross=1
echo "VIL = $&vil VIH = $&vih"
* ---- case 1: triangular glitch, w is both rise time and width at half height ----
foreach hh 0.5 0.6 0.7 0.84
  alterparam h = $hh
  alterparam w = 1n
  reset
  tran 5p 5n
  meas tran vmin min v(y)
  let pk = 1.8 - vmin
  echo "case1 h=$hh w=1n peak=$&pk"
  destroy tran1 
end
* ---- case 4: 2 fF, widths 20 ps and 0.1 ns ----
foreach ww 20p 100p
  foreach hh 1.0 1.14 1.3 1.5 1.72 1.8
    alterparam h = $hh
    alterparam w = $ww
    reset
    tran 0.5p 3n
    meas tran vmin min v(y)
    let pk = 1.8 - vmin
    echo "case4 w=$ww h=$hh peak=$&pk"
  end
end
* ---- case 3: 150 fF, output width at half its peak ----
alterparam cl = 150f
foreach ww 20p 50p
  foreach hh 1.3 1.8
    alterparam h = $hh
    alterparam w = $ww
    reset
    tran 0.5p 5n
    meas tran vmin min v(y)
    let pk = 1.8 - vmin
    let half = 1.8 - pk/2
    meas tran ta when v(y)=half fall=1
    meas tran tb when v(y)=half rise=1
    let wout = tb - ta
    echo "case3 cl=150f w=$ww h=$hh peak=$&pk outwidth=$&wout"
  end
end
quit
.endc
.end
