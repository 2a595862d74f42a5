* {{ title }}
* ------------------------------------------------------------------
* energy.sp.j2  supply energy of repeated lines over a rising and a
*               falling input edge, one line a supply pair
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
{% for path in netlists %}.include "{{ path }}"
{% endfor %}.options {{ options }}
.param vdd=1 level=0 first=1e-10 second=2e-9 rampfirst=1e-10 rampsecond=1e-10

* ---- ground and the receivers' supply, not measured ----
vvgnd vgnd 0 0
vvnb  vnb  0 0
vvrx  vrx  0 {vdd}
{{ points.sensor() }}

* ---- input: from level to its opposite and back ----
vin in 0 pwl(0 {level} {first} {level} {first+rampfirst} {vdd-level} {second} {vdd-level} {second+rampsecond} {level})
{% for line in lines %}
* ---- line {{ line.index }}, {{ line.name }}: driver, repeaters and receiver ----
vvpwr{{ line.index }} vpwr{{ line.index }} 0 {vdd}
vvpb{{ line.index }}  vpb{{ line.index }}  0 {vdd}
{% for text in line.instances %}{{ text }}
{% endfor %}{% for text in line.elements %}{{ text }}
{% endfor %}{% endfor %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam rampfirst = $rampfirsts[$&j]
  alterparam rampsecond = $rampseconds[$&j]
  alterparam first = $firsts[$&j]
  alterparam second = $seconds[$&j]
  alterparam level = $levels[$&j]
  {{ points.reset() }}
  op
{% for line in lines %}  let istart{{ line.index }} = -(i(vvpwr{{ line.index }}) + i(vvpb{{ line.index }}))
  set istart{{ line.index }} = "$&istart{{ line.index }}"
{% endfor %}  alterparam level = $opposites[$&j]
  {{ points.reset() }}
  op
{% for line in lines %}  let imiddle{{ line.index }} = -(i(vvpwr{{ line.index }}) + i(vvpb{{ line.index }}))
  set imiddle{{ line.index }} = "$&imiddle{{ line.index }}"
{% endfor %}  alterparam level = $levels[$&j]
  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran tinfirst when v(in)=$halves[$&j] cross=1
  meas tran tinsecond when v(in)=$halves[$&j] cross=2
{% for line in lines %}  meas tran qpwr{{ line.index }} integ i(vvpwr{{ line.index }}) from=0 to=$ends[$&j]
  meas tran qpb{{ line.index }} integ i(vvpb{{ line.index }}) from=0 to=$ends[$&j]
  meas tran toutfirst{{ line.index }} when v({{ line.output }})=$halves[$&j] cross=1
  meas tran toutsecond{{ line.index }} when v({{ line.output }})=$halves[$&j] cross=2
  meas tran vfirst{{ line.index }} find v({{ line.output }}) at=$seconds[$&j]
  meas tran vlast{{ line.index }} find v({{ line.output }}) at=$ends[$&j]
{% endfor %}  {{ points.guard_tran("$seconds[$&j]", "vrx") }}
{% for line in lines %}  echo "istart{{ line.index }}_$k = $istart{{ line.index }}"
  echo "imiddle{{ line.index }}_$k = $imiddle{{ line.index }}"
{% endfor %}{{ points.close(transient) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
