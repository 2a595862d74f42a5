* {{ title }}
* ------------------------------------------------------------------
* vtc_check.sp.j2  unity-gain levels measured in ngspice
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
{% for path in netlists %}.include "{{ path }}"
{% endfor %}.options {{ options }}
.param vdd=1

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- swept stages ----
{% for stage in stages %}v{{ stage.source }} {{ stage.source }} 0 0
x{{ stage.source }} {{ stage.ports | join(" ") }} {{ stage.cell }}
{% endfor %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  {{ points.reset() }}
  dc v$sources[$&j] 0 $vdds[$&j] $steps[$&j]
  let celsius = v(tsense)[0]
  let supply = v(vpwr)[0]
  let gain = deriv(v($outputs[$&j]))
  meas dc vm when v($outputs[$&j])=v($sources[$&j])
  * The unity-gain points nearest the switching point on either side.
  meas dc vil when gain=-1 fall=last to=$&vm
  meas dc voh find v($outputs[$&j]) when gain=-1 fall=last to=$&vm
  meas dc vih when gain=-1 rise=1 from=$&vm
  meas dc vol find v($outputs[$&j]) when gain=-1 rise=1 from=$&vm
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
