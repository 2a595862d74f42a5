* {{ title }}
* ------------------------------------------------------------------
* delay.sp.j2  propagation delay over slew and load
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
{% macro edge() -%}
meas tran tin when v($related[$&j])=$input_levels[$&j] $input_edges[$&j]=1
    meas tran tout when v({{ output }})=$output_levels[$&j] $output_edges[$&j]=1
    meas tran tlo when v({{ output }})=$lower_levels[$&j] $output_edges[$&j]=1
    meas tran thi when v({{ output }})=$upper_levels[$&j] $output_edges[$&j]=1
{%- endmacro -%}
.lib "{{ models }}" {{ process }}
.include "{{ netlist }}"
.options {{ options }}
.param vdd=1 ramp=1e-10 load=1e-15 window_end=1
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
* A held input has equal start and end levels.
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
{% for pin in inputs %}  alterparam start_{{ pin | lower }} = $start_{{ pin | lower }}[$&j]
  alterparam end_{{ pin | lower }} = $end_{{ pin | lower }}[$&j]
{% endfor %}{% if released %}  alterparam initial = $initials[$&j]
{% endif %}  {{ points.reset() }}
* whole window, at the coarse step where the head is run again below
  if $twos[$&j] > 0
    tran $coarses[$&j] $coarse_runs[$&j] 0 $coarses[$&j]
  else
    tran $steps[$&j] $runs[$&j] 0 $steps[$&j]
  end
  {{ edge() }}
  meas tran qpwr_tail integ i(vvpwr) from=$splits[$&j] to=$stops[$&j]
  meas tran qpb_tail integ i(vvpb) from=$splits[$&j] to=$stops[$&j]
  meas tran vend find v({{ output }}) at=$ends[$&j]

* step of the head: the output edge's where it is finer than the ramp's
  let tedge = abs(thi - tlo)
  let hstep = tedge / $edge_shares[$&j]
  if hstep < {{ edge_floor }}
    let hstep = {{ edge_floor }}
  end
  let head = $twos[$&j]
  if hstep < $steps[$&j]
    let head = 1
  else
    let hstep = $steps[$&j]
  end

  if head > 0
* head at its own step, up to the split
    set tailplot = $curplot
    tran $&hstep $split_runs[$&j] 0 $&hstep
    {{ edge() }}
    meas tran qpwr_head integ i(vvpwr) from=0 to=$splits[$&j]
    meas tran qpb_head integ i(vvpb) from=0 to=$splits[$&j]
    let qpwr = qpwr_head + {$tailplot}.qpwr_tail
    let qpb = qpb_head + {$tailplot}.qpb_tail
    let vend = {$tailplot}.vend
    let tedge = {$tailplot}.tedge
    let hstep = {$tailplot}.hstep
  else
    meas tran qpwr integ i(vvpwr) from=0 to=$stops[$&j]
    meas tran qpb integ i(vvpb) from=0 to=$stops[$&j]
  end
  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
