* {{ name }}: written by rosca.netlist from {{ source }}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for instance, d in instances %}
{{ instance }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} W={{ d.finger_width | um }} L={{ d.length | um }}
{%- endfor %}
.ends {{ name }}
