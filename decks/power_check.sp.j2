* {{ title }}
* ------------------------------------------------------------------
* power_check.sp.j2  edge energy from ammeters in the supply leads
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.param vdd={{ corner.vdd }}
.param slew=1e-10 load=1e-15 window_end=1
.param t0={{ t0 }}
.param ramp={slew/{{ ramp_share }}}
.param before={{ start }}

* ---- supply and ammeters ----
* An ammeter reads positive where the cell draws current from the supply.
vsupply supply 0 {vdd}
vapwr supply vpwr 0
vapb  supply vpb  0
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- inputs and load ----
{% for pin, level in levels.items() -%}
{% if pin == related -%}
v{{ pin }} {{ pin }} 0 pwl(0 {before} {t0} {before} {t0+ramp} {{ end }} {window_end} {{ end }})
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

* dc current of the end state, then of the start state
  alterparam before = {{ end }}
  reset
  op
  let dcafter = i(vapwr) + i(vapb)
  set dcafter = "$&dcafter"
  alterparam before = {{ start }}
  reset
  op
  let dcbefore = i(vapwr) + i(vapb)
  set dcbefore = "$&dcbefore"

* edge over the window of the tables
  tran $steps[$&j] $runs[$&j] 0 $steps[$&j]
  meas tran tin when v({{ related }})={{ input_level }} {{ input_edge }}=1
  meas tran delay trig v({{ related }}) val={{ input_level }} {{ input_edge }}=1 targ v({{ output }}) val={{ output_level }} {{ output_edge }}=1
  meas tran qpwr integ i(vapwr) from=0 to=$stops[$&j]
  meas tran qpb integ i(vapb) from=0 to=$stops[$&j]
  meas tran vend find v({{ output }}) at=$ends[$&j]
  meas tran ipwrend find i(vapwr) at=$ends[$&j]
  meas tran ipbend find i(vapb) at=$ends[$&j]
  let iend = ipwrend + ipbend
  let supplied = {{ corner.vdd }} * (qpwr + qpb)
  let leaked = {{ corner.vdd }} * ($dcbefore * tin + $dcafter * ($stops[$&j] - tin))
  let charged = {{ charges }} * $loads[$&j] * {{ corner.vdd }} * {{ corner.vdd }}
  let energy = supplied - leaked - charged
  echo "dcbefore_$k = $dcbefore"
  echo "dcafter_$k = $dcafter"
{% for name in measures if name not in ("dcbefore", "dcafter") %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
echo "prelay points done"
quit
.endc
.end
