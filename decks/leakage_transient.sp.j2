* {{ title }}
* ------------------------------------------------------------------
* leakage_transient.sp.j2  supply current after a switch and a hold
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options gmin={{ gmin }} abstol=1e-16 reltol=1e-5
.param vdd={{ corner.vdd }}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- circuit temperature, read back ----
btsense tsense 0 v=temper

* ---- inputs switched into the state, then held ----
{% for pin, levels in inputs.items() %}v{{ pin }} {{ pin }} 0 pwl(0 {{ levels[0] }} 1n {{ levels[0] }} 1.1n {{ levels[1] }})
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
echo "point = 0"
tran 10p {{ stop }}
meas tran ipwr avg i(vvpwr) from={{ hold }} to={{ stop }}
meas tran ipb avg i(vvpb) from={{ hold }} to={{ stop }}
meas tran celsius find v(tsense) at={{ hold }}
meas tran supply find v(vpwr) at={{ hold }}
echo "ipwr_0 = $&ipwr"
echo "ipb_0 = $&ipb"
echo "celsius_0 = $&celsius"
echo "supply_0 = $&supply"
echo "prelay points done"
quit
.endc
.end
