* {{ title }}
* ------------------------------------------------------------------
* charge_path.sp.j2  small-signal pin charge with the output held
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options gmin={{ gmin }}
.param vdd={{ corner.vdd }}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- circuit temperature, read back by every point ----
btsense tsense 0 v=temper

* ---- pin and output, each held by a source ----
v{{ pin }} {{ pin }} 0 dc 0 ac 0
v{{ output }} {{ output }} 0 dc 0 ac 0
xdut {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
set pin_levels = ( {{ pin_levels | join(" ") }} )
set output_levels = ( {{ output_levels | join(" ") }} )
set pin_acs = ( {{ pin_acs | join(" ") }} )
set output_acs = ( {{ output_acs | join(" ") }} )
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
  alter v{{ pin }} dc = $pin_levels[$&j]
  alter v{{ output }} dc = $output_levels[$&j]
  alter v{{ pin }} ac = $pin_acs[$&j]
  alter v{{ output }} ac = $output_acs[$&j]
  op
  let celsius = v(tsense)
  let supply = v(vpwr)
  set celsius = "$&celsius"
  set supply = "$&supply"
  ac lin 1 {{ frequency }} {{ frequency }}
  let cin = -imag(i(v{{ pin }})) / (2 * pi * {{ frequency }})
  echo "celsius_$k = $celsius"
  echo "supply_$k = $supply"
  echo "cin_$k = $&cin"
  destroy all
end
echo "prelay points done"
quit
.endc
.end
