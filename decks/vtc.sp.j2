* {{ title }}
* ------------------------------------------------------------------
* vtc.sp.j2  dc transfer curves of single-stage cells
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
* Each stage has its own input source; an input that is not swept is
* tied to the rail that lets the swept one switch the output.
{% for stage in stages %}v{{ stage.source }} {{ stage.source }} 0 0
x{{ stage.source }} {{ stage.ports | join(" ") }} {{ stage.cell }}
{% endfor %}
.control
set num_threads=1
set numdgt=10
set width=240
set height=1000000
{% for block in blocks %}
{{ points.open(block) }}
  {{ points.reset() }}
  dc v$sources[$&j] 0 $vdds[$&j] $steps[$&j]
  let celsius = v(tsense)[0]
  let supply = v(vpwr)[0]
  let rows = length(v(vpwr))
  echo "vtc begin $k"
  print v($sources[$&j]) v($outputs[$&j])
  echo "vtc end $k"
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
