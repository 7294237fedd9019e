kind = "analog"
kit = "sky130"

# hsa unset and KLU, as in the sign-off configuration
[spice]
init = ["unset ngbehavior"]
options = "klu"

[library]
layout = "build/test_contacts/gds/{cell}.gds"
schematic = "build/test_contacts/netlist/{cell}.spice"

[[cell]]
name = "tiq_cell_01"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_02"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_03"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_04"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_05"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_06"
ports = "vin t vddq vss"
parasitics = "rc"

[[cell]]
name = "tiq_cell_07"
ports = "vin t vddq vss"
parasitics = "rc"
