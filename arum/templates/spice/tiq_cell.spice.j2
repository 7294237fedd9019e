* {{ cell.name }}: threshold {{ "%.4f"|format(cell.vth_tt_v) }} V at tt, 27 C
.subckt {{ cell.name }} vin t vddq vss
xn1 mid vin vss vss {{ cell.nfet }} l={{ um(cell.ln_um) }} w={{ um(cell.wn_um) }} nf={{ cell.fingers_n }}
xp1 mid vin vddq vddq {{ cell.pfet }} l={{ um(cell.lp_um) }} w={{ um(cell.wp_um) }} nf={{ cell.fingers_p }}
xn2 t mid vss vss {{ cell.nfet }} l={{ um(cell.ln_um) }} w={{ um(cell.wn_um) }} nf={{ cell.fingers_n }}
xp2 t mid vddq vddq {{ cell.pfet }} l={{ um(cell.lp_um) }} w={{ um(cell.wp_um) }} nf={{ cell.fingers_p }}
.ends {{ cell.name }}
