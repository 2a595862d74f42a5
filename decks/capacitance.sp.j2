* {{ title }}
* ------------------------------------------------------------------
* capacitance.sp.j2  pin charge up to a threshold, rise and fall
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 t1=1e-9
.param t0={{ t0 }} ramp=1e-10
{% for pin in sources %}.param low_{{ pin | lower }}=0 high_{{ pin | lower }}=0
{% endfor %}
* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0
{{ points.sensor() }}

* ---- pin under test, held pins and load ----
* The pin under test swings from low to high and back, over the ramp of
* its point (an input's max_transition); a held pin has equal levels.
{% for pin in sources -%}
v{{ pin }} {{ pin }} 0 pwl(0 {low_{{ pin | lower }}} {t0} {low_{{ pin | lower }}} {t0+ramp} {high_{{ pin | lower }}} {t1} {high_{{ pin | lower }}} {t1+ramp} {low_{{ pin | lower }}})
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
{% if load is not none %}cload {{ output }} 0 {{ load }}
{% endif %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam t1 = $t1s[$&j]
  alterparam ramp = $ramps[$&j]
{% for pin in sources %}  alterparam low_{{ pin | lower }} = $low_{{ pin | lower }}[$&j]
  alterparam high_{{ pin | lower }} = $high_{{ pin | lower }}[$&j]
{% endfor %}  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran qrise integ i(v$pins[$&j]) from=0 to=$rise_ends[$&j]
  meas tran qfall integ i(v$pins[$&j]) from=$t1s[$&j] to=$fall_ends[$&j]
  meas tran qrise_all integ i(v$pins[$&j]) from=0 to=$t1s[$&j]
  meas tran qfall_all integ i(v$pins[$&j]) from=$t1s[$&j] to=$stops[$&j]
  meas tran orise find v({{ output }}) at=$rise_ends[$&j]
  meas tran ofall find v({{ output }}) at=$fall_ends[$&j]
  meas tran vmid find v({{ output }}) at=$t1s[$&j]
  meas tran vend find v({{ output }}) at=$ends[$&j]
  {{ points.guard_tran("$ends[$&j]") }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
