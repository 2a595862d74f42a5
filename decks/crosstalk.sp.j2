* {{ title }}
* ------------------------------------------------------------------
* crosstalk.sp.j2  victim and aggressor on coupled RLC ladders
* ------------------------------------------------------------------
{% import "points.j2" as points -%}
.lib "{{ models }}" {{ process }}
{% for path in netlists %}.include "{{ path }}"
{% endfor %}.options {{ options }}
.param vdd=1 vdda=1 level=0 astart=0 aend=1 t0={{ t0 }} ramp={{ ramp }}
.param rsection=1 lsection=0 cself=1e-15 ccouple=1e-15

* ---- supplies ----
* The victim's cells run at vdd, which the guard reads back, and the
* aggressor's at vdda.
vvpwr  vpwr  0 {vdd}
vvpb   vpb   0 {vdd}
vvpwra vpwra 0 {vdda}
vvpba  vpba  0 {vdda}
vvgnd  vgnd  0 0
vvnb   vnb   0 0
{{ points.sensor() }}

* ---- victim ----
{% if released %}* The victim's driver is released: its near end is held at its rail
* only through 1 Gohm, whose time constant is far longer than any run.
vhold hold 0 {level}
rrelease v0 hold 1e9
{% else %}vvin vin 0 {level}
xvdrive {{ victim_driver | join(" ") }}
{% endif %}xvreceive {{ victim_receiver | join(" ") }}

* ---- aggressor ----
vain ain 0 pwl(0 {astart} {t0} {astart} {t0+ramp} {aend})
xadrive {{ aggressor_driver | join(" ") }}
xareceive {{ aggressor_receiver | join(" ") }}

* ---- coupled lines ----
* Each section is a series R and L on either line, c_self from each far
* node to ground and c_coupling between the two far nodes.
{% for k in range(sections) %}rv{{ k }} v{{ k }} mv{{ k }} {rsection}
lv{{ k }} mv{{ k }} v{{ k + 1 }} {lsection}
cv{{ k }} v{{ k + 1 }} 0 {cself}
ra{{ k }} a{{ k }} ma{{ k }} {rsection}
la{{ k }} ma{{ k }} a{{ k + 1 }} {lsection}
ca{{ k }} a{{ k + 1 }} 0 {cself}
cc{{ k }} v{{ k + 1 }} a{{ k + 1 }} {ccouple}
{% endfor %}
.control
set num_threads=1
{% for block in blocks %}
{{ points.open(block) }}
  alterparam vdda = $vddas[$&j]
  alterparam level = $levels[$&j]
  alterparam astart = $astarts[$&j]
  alterparam aend = $aends[$&j]
  alterparam rsection = $rsections[$&j]
  alterparam lsection = $lsections[$&j]
  alterparam cself = $cselfs[$&j]
  alterparam ccouple = $ccouples[$&j]
  {{ points.reset() }}
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran vstart find v(v{{ sections }}) at={{ t0 }}
  meas tran vext $extremes[$&j] v(v{{ sections }})
  meas tran aswung find v(a{{ sections }}) at=$ends[$&j]
  {{ points.guard_tran(t0) }}
{{ points.close(measures) }}
{% endfor %}
echo "prelay points done"
quit
.endc
.end
