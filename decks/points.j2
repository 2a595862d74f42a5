* ------------------------------------------------------------------
* points.j2  point loop, corner and guard of a session deck
* ------------------------------------------------------------------
{#- Each point sets its supply before the reset and its temperature after
    it, because reset restores the deck's temperature. The guard reports
    both as ngspice sees them, for the measuring code to compare. #}
{% macro sensor() -%}
* ---- circuit temperature, read back by every point ----
btsense tsense 0 v=temper
{%- endmacro %}

{% macro open(block) -%}
* ---- points {{ block.first }} to {{ block.indices[-1] }} ----
{% for name, values in block.columns.items() -%}
set {{ name }} = ( {{ values | join(" ") }} )
{% endfor -%}
foreach k {{ block.indices | join(" ") }}
  echo "point = $k"
  let j = $k - {{ block.first }} + 1
  alterparam vdd = $vdds[$&j]
{%- endmacro %}

{% macro reset() -%}
reset
  option temp = $temps[$&j]
{%- endmacro %}

{% macro guard_tran(at, supply="vpwr") -%}
meas tran celsius find v(tsense) at={{ at }}
  meas tran supply find v({{ supply }}) at={{ at }}
{%- endmacro %}

{% macro guard_op(supply="vpwr") -%}
let celsius = v(tsense)
  let supply = v({{ supply }})
{%- endmacro %}

{% macro close(measures) -%}
{% for name in measures %}  echo "{{ name }}_$k = $&{{ name }}"
{% endfor %}  destroy all
end
{%- endmacro %}
