* {{ title }}
* ------------------------------------------------------------------
* energy_tail.sp.j2  supply charge drawn after the energy window
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 ramp=1e-10 load=1e-15 window_end=1
.param t0={{ t0 }}
{% for pin in inputs %}.param start_{{ pin | lower }}=0 end_{{ pin | lower }}=0
{% endfor %}{% if released %}.param initial=0
{% endif %}
* ---- supply and ammeters ----
* An ammeter reads positive where the cell draws current from the supply.
vsupply supply 0 {vdd}
vapwr supply vpwr 0
vapb  supply vpb  0
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- inputs and load ----
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin | lower }}} {t0} {start_{{ pin | lower }}} {t0+ramp} {end_{{ pin | lower }}} {window_end} {end_{{ pin | lower }}})
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {load}
{% if released %}
* ---- released output starts at the other rail ----
.ic v({{ output }})={initial}
{% endif %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam ramp = $ramps[$&j]
  alterparam load = $loads[$&j]
  alterparam window_end = $stops[$&j]
{% if released %}  alterparam initial = $initials[$&j]
{% endif %}
* dc current of the end state
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
  alterparam end_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  op
  let dcafter = i(vapwr) + i(vapb)
  set dcafter = "$&dcafter"
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $start_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}

* edge and tail in one run, the step held to the tail's largest
  tran $steps[$&j] {{ tail_end }} 0 {{ tail_step }}
  meas tran vend find v({{ output }}) at=$stops[$&j]
  {{ points.guard_tran("$stops[$&j]", "supply") }}
  let isum = i(vapwr) + i(vapb)
  let late = (abs(isum - $dcafter) gt {{ tail_share }} * abs($dcafter)) * time
  let tsettle = vecmax(late)
  let tlast = vecmax(time)
  if tsettle > $stops[$&j]
    meas tran qtail integ isum from=$stops[$&j] to=$&tsettle
  else
    let tsettle = $stops[$&j]
    let qtail = 0
  end
  echo "dcafter_$k = $dcafter"
{{ points.close(measures | reject("eq", "dcafter")) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
