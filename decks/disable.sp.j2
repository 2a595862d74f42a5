* {{ title }}
* ------------------------------------------------------------------
* disable.sp.j2  three-state release into a resistive pull
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 ramp=1e-10 load=1e-15 pull_level=0
.param t0={{ t0 }}
{% for pin in inputs %}.param start_{{ pin | lower }}=0 end_{{ pin | lower }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- inputs, load and pull to the opposite rail ----
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin | lower }}} {t0} {start_{{ pin | lower }}} {t0+ramp} {end_{{ pin | lower }}})
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {load}
rpull {{ output }} pull {{ pull }}
vpull pull 0 {pull_level}

.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam ramp = $ramps[$&j]
  alterparam load = $loads[$&j]
  alterparam pull_level = $pull_levels[$&j]
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $start_{{ pin | lower }}[$&j]
  alterparam end_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran tin when v($related[$&j])=$input_levels[$&j] $input_edges[$&j]=1
  meas tran held find v({{ output }}) at={{ t0 }}
  let level = held + $moves[$&j]
  meas tran tout when v({{ output }})=level $output_edges[$&j]=1
  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
