* {{ title }}
* ------------------------------------------------------------------
* glitch.sp.j2  output extremes after a triangular input glitch
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 rest=0 apex=1 width=1e-10 load=1e-15 stop=1e-9
.param t0={{ t0 }}
{% for pin in sides %}.param side_{{ pin | lower }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- glitch, held inputs and load ----
* The glitch rises from its rest level to its apex in one width and falls
* back in the next, so the width is its width at half height.
v{{ related }} {{ related }} 0 pwl(0 {rest} {t0} {rest} {t0+width} {apex} {t0+2*width} {rest} {stop} {rest})
{% for pin in sides -%}
v{{ pin }} {{ pin }} 0 {side_{{ pin | lower }}}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {load}

.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam rest = $rests[$&j]
  alterparam apex = $apexes[$&j]
  alterparam width = $widths[$&j]
  alterparam load = $loads[$&j]
  alterparam stop = $stops[$&j]
{% for pin in sides %}  alterparam side_{{ pin | lower }} = $side_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran quiet find v({{ output }}) at={{ t0 }}
  meas tran lowest min v({{ output }})
  meas tran highest max v({{ output }})
  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
