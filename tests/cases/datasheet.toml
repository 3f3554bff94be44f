include = "datasheet.limits.toml"

[[bench]]
name = "filter_ac"
deck = "benches/filter_ac.sp"

[[bench]]
name = "filter_noise"
deck = "benches/filter_noise.sp"

[[bench]]
name = "filter_im3"
deck = "benches/filter_im3.sp"

[[bench]]
name = "switch"
deck = "benches/switch.sp"

[[spec]]
name = "band_mismatch"
figure = "filter_ac.bw_mhz"
min = 4
max = 6
samples = 3
unit = "MHz"
about = "worst of the samples, typical from the corner row"

[[spec]]
name = "missed"
figure = "switch.ron_ohm"
max = 20
unit = "ohm"
about = "outside its limit"

[[spec]]
name = "missed_stretch"
figure = "filter_im3.im3_dbc"
max = 12
stretch = true
unit = "dBc"
about = "stretch row"
