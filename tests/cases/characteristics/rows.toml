# rows.toml: two rows for the characteristics table test

[[spec]]
name   = "delay"
figure = "line.delay_ns"
max    = 4.25
unit   = "ns"
about  = "leg delay"

[[spec]]
name      = "skew"
figure    = "mismatch.skew_ps"
samples   = 30
min       = -40
max       = 40
unit      = "ps"
about     = "mismatch skew"
