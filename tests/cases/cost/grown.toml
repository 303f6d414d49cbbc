# runs whose decks grew after the baseline commit

[[run]]
name   = "faults/replica_up_source_quarter/run/spec/pfdcp/ss"
units  = 8.5
commit = "def5678"
note   = "3.20"
reason = "pump matched at five seeds"
