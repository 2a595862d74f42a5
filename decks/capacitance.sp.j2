* {{ title }}
* ------------------------------------------------------------------
* capacitance.sp.j2  input charge over swing, rise and fall
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.param vdd={{ corner.vdd }}
.param t0={{ t0 }} ramp={{ ramp }} t1={{ t1 }}
{% for pin in side_pins %}.param level_{{ pin }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- pin under test, held pins and load ----
v{{ pin }} {{ pin }} 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd} {t1} {vdd} {t1+ramp} 0)
{% for side in side_pins %}v{{ side }} {{ side }} 0 {level_{{ side }}}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
{% if load is not none %}cload {{ output }} 0 {{ load }}
{% endif %}
.control
set num_threads=1
{% for side in side_pins %}set levels_{{ side }} = ( {{ side_levels[side] | join(" ") }} )
{% endfor -%}
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
{% for side in side_pins %}  alterparam level_{{ side }} = $levels_{{ side }}[$&j]
{% endfor %}  reset
  tran {{ step }} {{ stop }} 0 {{ step }}
  meas tran qrise integ i(v{{ pin }}) from=0 to={{ t1 }}
  meas tran qfall integ i(v{{ pin }}) from={{ t1 }} to={{ stop }}
  meas tran vmid find v({{ output }}) at={{ t1 }}
  meas tran vend find v({{ output }}) at={{ end }}
{% for name in measures %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
echo "prelay points done"
quit
.endc
.end
