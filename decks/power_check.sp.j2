* {{ title }}
* ------------------------------------------------------------------
* power_check.sp.j2  edge energy from ammeters in the supply leads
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
* dc current of the end state, then of the start state
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
  alterparam end_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  op
  let dcafter = i(vapwr) + i(vapb)
  set dcafter = "$&dcafter"
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $start_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  op
  let dcbefore = i(vapwr) + i(vapb)
  set dcbefore = "$&dcbefore"

* edge over the window of the tables
  tran $steps[$&j] $runs[$&j] 0 $steps[$&j]
  meas tran tin when v($related[$&j])=$input_levels[$&j] $input_edges[$&j]=1
  meas tran delay trig v($related[$&j]) val=$input_levels[$&j] $input_edges[$&j]=1 targ v({{ output }}) val=$output_levels[$&j] $output_edges[$&j]=1
  meas tran qpwr integ i(vapwr) from=0 to=$stops[$&j]
  meas tran qpb integ i(vapb) from=0 to=$stops[$&j]
  meas tran vend find v({{ output }}) at=$ends[$&j]
  {{ points.guard_tran("$ends[$&j]", "supply") }}
  let supplied = $vdds[$&j] * (qpwr + qpb)
  let leaked = $vdds[$&j] * ($dcbefore * tin + $dcafter * ($stops[$&j] - tin))
  let charged = $charges[$&j] * $loads[$&j] * $vdds[$&j] * $vdds[$&j]
  let energy = supplied - leaked - charged
  echo "dcbefore_$k = $dcbefore"
  echo "dcafter_$k = $dcafter"
{{ points.close(measures | reject("in", ("dcbefore", "dcafter"))) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
