# rows of a made-up configuration for the datasheet tests
[[spec]]
name   = "coverage_high"
figure = "osc.fmax_ghz"
min    = 4.75
unit   = "GHz"
about  = "highest frequency reached (schematic)"

[[spec]]
name   = "spur"
figure = "osc.spur_dbc"
max    = -32
unit   = "dBc"
about  = "reference spur (schematic)"

[[spec]]
name    = "power"
figure  = "osc.power_mw"
max     = 16
unit    = "mW"
corners = ["tt"]
about   = "power at 4.75 GHz (model)"

[[spec]]
name    = "spur_stretch"
figure  = "osc.spur_dbc"
max     = -35
unit    = "dBc"
stretch = true
about   = "reference spur (schematic)"
