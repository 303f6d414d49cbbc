include = "limits.toml"

[[spec]]
name   = "ring_start"
figure = "osc.start_failures"
max    = 0
about  = "runs that fail to start (schematic)"
