kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "ota_gain"
figure = "loop.dc_gain_db"
min = 60
unit = "dB"
about = "OTA DC gain"

[[spec]]
name = "residual_offset"
figure = "cal.residual_mv"
max = 2
unit = "mV"
samples = 3
corners = ["ss_cold"]
reason = "mismatch samples at the slow corner"
about = "Residual offset, # of samples 3"

[[spec]]
name = "sndr"
figure = "sndr_model.sndr_db"
min = 72
unit = "dB"
about = "SNDR on the model"

[[spec]]
name = "sndr_stretch"
figure = "sndr_model.sndr_db"
min = 78
unit = "dB"
stretch = true
about = "Stretch SNDR on the model"
