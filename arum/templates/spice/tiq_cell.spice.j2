* {{ cell.name }}: threshold {{ "%.4f"|format(cell.vth_tt_v) }} V at tt, 27 C
.subckt {{ cell.name }} vin t vddq vss
{% set n = "l=%s w=%s %s=%d"|format(size(cell.ln_um), size(cell.wn_um), kit.finger_parameter, cell.fingers_n) %}
{% set p = "l=%s w=%s %s=%d"|format(size(cell.lp_um), size(cell.wp_um), kit.finger_parameter, cell.fingers_p) %}
xn1 mid vin vss vss {{ cell.nfet }} {{ n }}
xp1 mid vin vddq vddq {{ cell.pfet }} {{ p }}
xn2 t mid vss vss {{ cell.nfet }} {{ n }}
xp2 t mid vddq vddq {{ cell.pfet }} {{ p }}
.ends {{ cell.name }}
