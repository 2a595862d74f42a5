* {{ title }}
* ------------------------------------------------------------------
* leakage.sp.j2  supply current in every input state
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options gmin={{ gmin }}
.param vdd=1
{% for pin in inputs %}.param level_{{ pin | lower }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- inputs ----
{% for pin in inputs %}v{{ pin }} {{ pin }} 0 {level_{{ pin | lower }}}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}

.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
{% for pin in inputs %}  alterparam level_{{ pin | lower }} = $level_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  op
  let ipwr = i(vvpwr)
  let ipb = i(vvpb)
  let vout = v({{ output }})
  {{ points.guard_op() }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
