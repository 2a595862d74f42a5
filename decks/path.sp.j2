* {{ title }}
* ------------------------------------------------------------------
* path.sp.j2  repeated line from driver input to receiver input
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
{% for path in netlists %}.include "{{ path }}"
{% endfor %}.options {{ options }}
.param vdd=1 start=0 finish=1 ramp=1e-10 t0={{ t0 }}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- input ----
vin in 0 pwl(0 {start} {t0} {start} {t0+ramp} {finish})

* ---- driver, repeaters and receiver ----
{% for line in instances %}{{ line }}
{% endfor %}
* ---- wire segments, pi sections ----
{% for line in elements %}{{ line }}
{% endfor %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam start = $starts[$&j]
  alterparam finish = $finishes[$&j]
  alterparam ramp = $ramps[$&j]
  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran tin when v(in)=$halves[$&j] cross=1
  meas tran tout when v(out)=$halves[$&j] cross=1
  meas tran vend find v(out) at=$ends[$&j]
  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
