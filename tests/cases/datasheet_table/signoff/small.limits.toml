[[spec]]
name   = "bp_gain"
figure = "ac.bp_gain_db"
min    = -1.5
max    = 1.5
unit   = "dB"
about  = "Band-pass gain at centre"

[[spec]]
name    = "cal_time"
figure  = "model.cal_ms"
max     = 40
unit    = "ms"
stretch = true
about   = "Calibration done after enable, model"
