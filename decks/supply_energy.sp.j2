* {{ title }}
* ------------------------------------------------------------------
* supply_energy.sp.j2  edge energy from supply and load ammeters
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.param vdd={{ corner.vdd }}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- circuit temperature, read back ----
btsense tsense 0 v=temper

* ---- input, side inputs, load behind an ammeter ----
v{{ pin }} {{ pin }} 0 pwl(0 {{ first }} {{ t0 }} {{ first }} {{ t1 }} {{ second }} {{ t2 }} {{ second }} {{ t3 }} {{ first }})
{% for side, level in side_levels.items() %}v{{ side }} {{ side }} 0 {{ level }}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
vload {{ output }} loaded 0
cload loaded 0 {{ load }}

.control
set num_threads=1
echo "point = 0"
op
let ileak = -(i(vvpwr) + i(vvpb))
echo "ileak_0 = $&ileak"
tran {{ step }} {{ stop }} 0 {{ step }}
meas tran qsupply1 integ i(vvpwr) from=0 to={{ t2 }}
meas tran qbody1 integ i(vvpb) from=0 to={{ t2 }}
meas tran qload1 integ i(vload) from=0 to={{ t2 }}
meas tran qsupply2 integ i(vvpwr) from={{ t2 }} to={{ stop }}
meas tran qbody2 integ i(vvpb) from={{ t2 }} to={{ stop }}
meas tran qload2 integ i(vload) from={{ t2 }} to={{ stop }}
meas tran isecond find i(vvpwr) at={{ held }}
meas tran ibodysecond find i(vvpb) at={{ held }}
meas tran celsius find v(tsense) at={{ held }}
meas tran supply find v(vpwr) at={{ held }}
{% for name in measures if name != "ileak" %}echo "{{ name }}_0 = $&{{ name }}"
{% endfor %}echo "prelay points done"
quit
.endc
.end
