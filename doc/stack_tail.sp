* stack_tail.sp  NAND2 stack node after B falls, window end to 10 us
* ------------------------------------------------------------------
* Run: make netlists
*      sed "s|{PDK_ROOT}|$PDK_ROOT|" doc/stack_tail.sp > build/stack_tail.sp
*      ngspice -b build/stack_tail.sp
* ------------------------------------------------------------------
.lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt
.include netlist/prelay_nand2_std_2.sp
.temp 25
.options gmin=1e-15 reltol=1e-4 trtol=1 method=gear
.param vdd=1.8 before=1.8

* ---- 0.0531329 ns slew into 8.79004 fF, window end 5.103 ns ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
va a 0 {vdd}
vb b 0 pwl(0 {before} 0.1n {before} 0.188555n 0)
x1 a b vgnd vnb vpb vpwr y prelay_nand2_std_2
cl y 0 8.79004f

.control
set num_threads=1
* ---- dc current of the end state (A high, B low) ----
alterparam before=0
reset
op
let idc = -(i(vvpwr) + i(vvpb))
print idc v(x1.n1)
* ---- edge and tail ----
alterparam before=1.8
reset
tran 1p 10u 0 10n
let isupply = -(i(vvpwr) + i(vvpb))
meas tran iwindow find isupply at=5.103n
meas tran i100n find isupply at=100n
meas tran i10u find isupply at=9.99u
meas tran qwindow integ isupply from=0 to=5.103n
meas tran qtail integ isupply from=5.103n to=10u
let ewindow = 1.8 * qwindow
let etail = 1.8 * qtail
echo "current at the window end $&iwindow A, at 100 ns $&i100n A, at 10 us $&i10u A"
echo "supply energy in the window $&ewindow J, from the window end to 10 us $&etail J"
quit
.endc
.end
