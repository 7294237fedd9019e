* tiq_encoder: thermometer to Gray to binary in {{ library }} cells, written by arum netlist
.subckt tiq_encoder {% for k in range(1, count + 1) %}t{{ k }} {% endfor %}d0 d1 d2 d3 d4 vdd vss
{% for gate in gates %}
x{{ gate.name }} {{ gate.nodes()|join(" ") }} {{ gate.kit_cell }}
{% endfor %}
.ends tiq_encoder
