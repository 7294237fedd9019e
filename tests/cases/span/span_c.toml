kind = "analog"
kit = "sky130"

# hsa unset and KLU, as in the sign-off configuration
[spice]
init = ["unset ngbehavior", "set num_threads=1"]
options = "klu"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[bench]]
name = "dc_span"
deck = "tests/cases/span/dc_span.sp"

[library]
layout = "build/test_fingers/gds/{cell}.gds"
schematic = "build/test_fingers/netlist/{cell}.spice"

# no parasitics key, so the cells are extracted without resistance and only the devices differ from the schematic
[[cell]]
name = "tiq_core"
ports = "vin t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vddq vss"

[[cell]]
name = "tiq_encoder"
ports = "t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 d0 d1 d2 d3 d4 vdd vss"

[[cell]]
name = "tiq_adc"
ports = "vin d0 d1 d2 d3 d4 vddq vdd vss"
