* ------------------------------------------------------------------
* tailcell.sp  inverter with a known supply tail, for the tail deck
* ------------------------------------------------------------------
* Y follows the inverse of A from a behavioural source, which draws
* nothing from VPWR. While A is low, a switch holds a 1 pF capacitor
* at ground through 500 Mohm from VPWR; once A rises, the capacitor
* charges with a time constant of 0.5 ms, and VPWR delivers vdd^2 C
* after the edge. A 1 Tohm leak sets the dc current of both states.
.subckt tailcell A VGND VNB VPB VPWR Y
by y vgnd v = v(vpwr) - v(a)
rcharge vpwr n 500meg
ccharge n vgnd 1p
shold n vgnd vpwr a hold
rleak vpwr vgnd 1e12
.model hold sw(vt=0.9 vh=0 ron=1 roff=1e18)
.ends tailcell
