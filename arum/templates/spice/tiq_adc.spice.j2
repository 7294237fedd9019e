* tiq_adc: tiq_core and tiq_encoder, written by arum netlist from {{ source }}
{% include "spice/tiq_core.spice.j2" %}

{% include "spice/tiq_encoder.spice.j2" %}

.subckt tiq_adc vin d0 d1 d2 d3 d4 vddq vdd vss
xcore vin {% for k in range(1, count + 1) %}t{{ k }} {% endfor %}vddq vss tiq_core
xencoder {% for k in range(1, count + 1) %}t{{ k }} {% endfor %}d0 d1 d2 d3 d4 vdd vss tiq_encoder
.ends tiq_adc
