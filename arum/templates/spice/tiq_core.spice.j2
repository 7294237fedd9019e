* tiq_core: {{ cells|length }} TIQ cells on one vin, written by arum netlist from {{ source }}
{% for cell in cells %}
{% include "spice/tiq_cell.spice.j2" %}
{% endfor %}
.subckt tiq_core vin {% for cell in cells %}t{{ cell.cell }} {% endfor %}vddq vss
{% for index in order %}
xc{{ "%02d"|format(index) }} vin t{{ index }} vddq vss tiq_cell_{{ "%02d"|format(index) }}
{% endfor %}
.ends tiq_core
