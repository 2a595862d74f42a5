* {{ title }}
* ------------------------------------------------------------------
* disable_check.sp.j2  disable delay measured inside ngspice
* ------------------------------------------------------------------
.lib "{{ models }}" {{ corner.process }}
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.param vdd={{ corner.vdd }}
.param slew=1e-10 load=1e-15
.param t0={{ t0 }}
.param ramp={slew/{{ ramp_share }}}

* ---- supplies ----
vvpwr vpwr 0 {vdd}
vvpb  vpb  0 {vdd}
vvgnd vgnd 0 0
vvnb  vnb  0 0

* ---- inputs, load and pull to the opposite rail ----
{% for pin, level in levels.items() -%}
{% if pin == related -%}
v{{ pin }} {{ pin }} 0 pwl(0 {{ start }} {t0} {{ start }} {t0+ramp} {{ end }})
{% else -%}
v{{ pin }} {{ pin }} 0 {{ level }}
{% endif -%}
{% endfor -%}
xdut {{ ports | join(" ") }} {{ cell }}
cload {{ output }} 0 {load}
rpull {{ output }} pull {{ pull }}
vpull pull 0 {{ pull_level }}

.control
set num_threads=1
set slews = ( {{ slews | join(" ") }} )
set loads = ( {{ loads | join(" ") }} )
set steps = ( {{ steps | join(" ") }} )
set stops = ( {{ stops | join(" ") }} )
foreach k {{ indices | join(" ") }}
  echo "point = $k"
  let j = $k + 1
  alterparam slew = $slews[$&j]
  alterparam load = $loads[$&j]
  reset
  tran $steps[$&j] $stops[$&j] 0 $steps[$&j]
  meas tran held find v({{ output }}) at={{ t0 }}
  let level = held + {{ move }}
  meas tran delay trig v({{ related }}) val={{ input_level }} {{ input_edge }}=1 targ v({{ output }}) val=level {{ output_edge }}=1
  echo "held_$k = $&held"
  echo "delay_$k = $&delay"
  destroy all
end
echo "prelay points done"
quit
.endc
.end
