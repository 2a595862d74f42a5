* {{ title }}
* ------------------------------------------------------------------
* three_state_check.sp.j2  driven delay and transition into a load
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 ramp=1e-10 load=1e-15
.param t0={{ t0 }}
{% for pin in inputs %}.param start_{{ pin | lower }}=0 end_{{ pin | lower }}=0
{% endfor %}{% if released %}.param initial=0
{% endif %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- inputs and load ----
{% for pin in inputs -%}
v{{ pin }} {{ pin }} 0 pwl(0 {start_{{ pin | lower }}} {t0} {start_{{ pin | lower }}} {t0+ramp} {end_{{ pin | lower }}})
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
{% if released %}  alterparam initial = $initials[$&j]
{% endif %}{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $start_{{ pin | lower }}[$&j]
  alterparam end_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran delay trig v($related[$&j]) val=$input_levels[$&j] $input_edges[$&j]=1 targ v({{ output }}) val=$output_levels[$&j] $output_edges[$&j]=1
  meas tran swing trig v({{ output }}) val=$first_levels[$&j] $output_edges[$&j]=1 targ v({{ output }}) val=$second_levels[$&j] $output_edges[$&j]=1
  meas tran vend find v({{ output }}) at=$ends[$&j]
  {{ points.guard_tran("$ends[$&j]") }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
