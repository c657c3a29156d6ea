.param cal_target      = 13.4
.param cal_target_fine = 269
