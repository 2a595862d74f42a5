* {{ title }}
* ------------------------------------------------------------------
* delay.sp.j2  propagation delay over slew and load
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.param vdd={{ corner.vdd }}
.param slew=1e-10 load=1e-15 window_end=1
.param t0={{ t0 }}
.param ramp={slew/{{ ramp_share }}}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- inputs and load ----
{% for pin, level in levels.items() -%}
{% if pin == related -%}
v{{ pin }} {{ pin }} 0 pwl(0 {{ start }} {t0} {{ start }} {t0+ramp} {{ end }} {window_end} {{ end }})
{% else -%}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endif -%}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {load}
{% if initial is not none %}
* ---- released output starts at the other rail ----
.ic v({{ output }})={{ initial }}
{% endif %}
.control
set num_threads=1
set slews = ( {{ slews | join(" ") }} )
set loads = ( {{ loads | join(" ") }} )
set steps = ( {{ steps | join(" ") }} )
set stops = ( {{ stops | join(" ") }} )
set runs  = ( {{ runs | join(" ") }} )
set ends  = ( {{ ends | join(" ") }} )
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
  alterparam slew = $slews[$&j]
  alterparam load = $loads[$&j]
  alterparam window_end = $stops[$&j]
  reset
  tran $steps[$&j] $runs[$&j] 0 $steps[$&j]
  meas tran tin when v({{ related }})={{ input_level }} {{ input_edge }}=1
  meas tran tout when v({{ output }})={{ output_level }} {{ output_edge }}=1
  meas tran tlo when v({{ output }})={{ lower_level }} {{ output_edge }}=1
  meas tran thi when v({{ output }})={{ upper_level }} {{ output_edge }}=1
  meas tran qpwr integ i(vvpwr) from=0 to=$stops[$&j]
  meas tran qpb integ i(vvpb) from=0 to=$stops[$&j]
  meas tran ipwr find i(vvpwr) at=$ends[$&j]
  meas tran ipb find i(vvpb) at=$ends[$&j]
  meas tran vend find v({{ output }}) at=$ends[$&j]
{% for name in measures %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
echo "prelay points done"
quit
.endc
.end
