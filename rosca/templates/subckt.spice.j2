* {{ name }}: written by rosca.netlist from {{ source }}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for instance, d in instances %}
{%- if d.kind == "cap" %}
{{ instance }} {{ d.top }} {{ d.bottom }} {{ d.model }} W={{ d.width | um }} L={{ d.length | um }}
{%- else %}
{{ instance }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} W={{ d.finger_width | um }} L={{ d.length | um }}
{%- endif %}
{%- endfor %}
.ends {{ name }}
