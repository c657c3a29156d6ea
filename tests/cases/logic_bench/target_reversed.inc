* OSC_OFFSET_PCT = -3.15
.param cal_target_fine = 269
.param cal_target      = 134
