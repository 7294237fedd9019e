* {{ cell.name }}: threshold {{ "%.4f"|format(cell.vth_tt_v) }} V at tt, 27 C
.subckt {{ cell.name }} vin t vddq vss
{% if devices is defined %}
{% for line in devices %}
{{ line }}
{% endfor %}
{% else %}
{% set n = "l=%s w=%s %s=1"|format(size(cell.ln_um), size(cell.wn_um / cell.fingers_n), kit.finger_parameter) %}
{% set p = "l=%s w=%s %s=1"|format(size(cell.lp_um), size(cell.wp_um / cell.fingers_p), kit.finger_parameter) %}
{% for out, gate in (("mid", "vin"), ("t", "mid")) %}
{% set stage = loop.index %}
{% for finger in range(1, cell.fingers_n + 1) %}
xn{{ stage }}_{{ finger }} {{ out }} {{ gate }} vss vss {{ cell.nfet }} {{ n }}
{% endfor %}
{% for finger in range(1, cell.fingers_p + 1) %}
xp{{ stage }}_{{ finger }} {{ out }} {{ gate }} vddq vddq {{ cell.pfet }} {{ p }}
{% endfor %}
{% endfor %}
{% endif %}
.ends {{ cell.name }}
