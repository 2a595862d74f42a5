* {{ title }}
* ------------------------------------------------------------------
* ladder.sp.j2  distributed RLC lines driven by one step
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.param vdd=1 rsource=1 rsection=1 lsection=0 csection=1e-15 t0={{ t0 }}
.options reltol=1e-4

* ---- step and supply ----
* The supply node only serves the guard, which reads it back.
vvpwr vpwr 0 {vdd}
vstep in 0 pwl(0 0 {t0} 0 {t0+{{ rise }}} {vdd})
{{ points.sensor() }}

* ---- lines ----
* Each section is a series R and L and a shunt C at its far end; the far
* end of the last section is open.
{% for line in lines %}* line {{ line.index }}: {{ line.length }} mm, {{ line.sections }} sections
rsource{{ line.index }} in w{{ line.index }}_0 {rsource}
{% for k in range(line.sections) %}r{{ line.index }}_{{ k }} w{{ line.index }}_{{ k }} m{{ line.index }}_{{ k }} {rsection}
l{{ line.index }}_{{ k }} m{{ line.index }}_{{ k }} w{{ line.index }}_{{ k + 1 }} {lsection}
c{{ line.index }}_{{ k }} w{{ line.index }}_{{ k + 1 }} 0 {csection}
{% endfor %}{% endfor %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam rsource = $rsources[$&j]
  alterparam rsection = $rsections[$&j]
  alterparam lsection = $lsections[$&j]
  alterparam csection = $csections[$&j]
  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran tin when v(in)=0.5 rise=1
{% for line in lines %}  meas tran tout{{ line.index }} when v(w{{ line.index }}_{{ line.sections }})=0.5 rise=1
  let delay{{ line.index }} = tout{{ line.index }} - tin
{% endfor %}  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
