include = "signoff/nepreg.limits.toml"

[library]
cells = ["amp", "comp"]
schematic = "build/xschem/{cell}.spice"
netlist = "build/wired/{cell}.spice"
layout = "mag/{cell}.mag"

[[cell]]
name = "comp"
layout = "mag/comp.mag"

[spice]
init = ["set num_threads=1"]
