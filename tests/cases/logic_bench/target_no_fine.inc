* OSC_OFFSET_PCT = -3.15
.param cal_target      = 134
