* {{ title }}
* ------------------------------------------------------------------
* admittance.sp.j2  small-signal input capacitance over input bias
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options gmin={{ gmin }}
.param vdd={{ corner.vdd }}
.param bias=0
{% for side in side_pins %}.param level_{{ side }}={{ side_levels[side] }}
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- circuit temperature, read back by every point ----
btsense tsense 0 v=temper

* ---- input under test, side inputs and load ----
v{{ pin }} {{ pin }} 0 dc {bias} ac 1
{% for side in side_pins %}v{{ side }} {{ side }} 0 {level_{{ side }}}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
{% if load is not none %}cload {{ output }} 0 {{ load }}
{% endif %}

.control
set num_threads=1
set biases = ( {{ biases | join(" ") }} )
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
  alter v{{ pin }} dc = $biases[$&j]
  op
  let celsius = v(tsense)
  let supply = v(vpwr)
  set celsius = "$&celsius"
  set supply = "$&supply"
  ac lin 1 {{ frequency }} {{ frequency }}
  let cin = -imag(i(v{{ pin }})) / (2 * pi * {{ frequency }})
  echo "celsius_$k = $celsius"
  echo "supply_$k = $supply"
{% for name in measures if name not in ("celsius", "supply") %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
echo "prelay points done"
quit
.endc
.end
