* OSC_OFFSET_PCT = -3.15
.csparam offset_design_pct = -3.15
.param cal_target      = 134
.param cal_target_fine = 269
