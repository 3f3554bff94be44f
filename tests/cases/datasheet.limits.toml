kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[spec]]
name = "low_first"
figure = "filter_ac.atten40_db"
min = 10
unit = "dB"
about = "worst is the first value"

[[spec]]
name = "low_last"
figure = "filter_ac.atten60_db"
min = 10
unit = "dB"
about = "worst is the last value"

[[spec]]
name = "high_first"
figure = "filter_noise.vn_uv"
max = 20
unit = "uV rms"
about = "worst is the first value"

[[spec]]
name = "high_last"
figure = "filter_im3.im3_dbc"
max = 20
unit = "dBc"
about = "worst is the last value"

[[spec]]
name = "band"
figure = "filter_ac.bw_mhz"
min = 4
max = 6
unit = "MHz"
about = "worst is nearest the lower end"

[[spec]]
name = "band_flipped"
figure = "filter_ac.fc_mhz"
min = 4
max = 6
unit = "MHz"
about = "worst is nearest the upper end"

[[spec]]
name = "model_row"
figure = "model.fc_err_pct"
max = 1
corners = ["tt"]
unit = "%"
about = "no model bench yet"
