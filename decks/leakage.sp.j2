* {{ title }}
* ------------------------------------------------------------------
* leakage.sp.j2  supply current in every input state
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options gmin={{ gmin }}
.param vdd={{ corner.vdd }}
{% for pin in inputs %}.param level_{{ pin }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- inputs ----
{% for pin in inputs %}v{{ pin }} {{ pin }} 0 {level_{{ pin }}}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
{% for pin in inputs %}set levels_{{ pin }} = ( {{ levels[pin] | join(" ") }} )
{% endfor -%}
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
{% for pin in inputs %}  alterparam level_{{ pin }} = $levels_{{ pin }}[$&j]
{% endfor %}  reset
  op
  let ipwr = i(vvpwr)
  let ipb = i(vvpb)
  let vout = v({{ output }})
{% for name in measures %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
echo "prelay points done"
quit
.endc
.end
