* {{ name }}: written by rosca.netlist from {{ source }}
.subckt {{ name }} {{ ports | join(" ") }}
{%- for d in devices %}
X{{ "D" if d.dummy else "M" }}{{ loop.index }} {{ d.drain }} {{ d.gate }} {{ d.source }} {{ d.bulk }} {{ d.model }} W={{ d.width | um }} L={{ d.length | um }} nf={{ d.fingers }}
{%- endfor %}
.ends {{ name }}
