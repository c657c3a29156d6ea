# ----------------------------------------------------------------------------
# wakeband_cal_synth.tcl   Yosys synthesis of the calibration logic
# ----------------------------------------------------------------------------

yosys -import

set rtl         [file join [file dirname [info script]] wakeband_cal.sv]
set liberty     $::env(LIBERTY)
set target      $::env(CAL_TARGET)
set target_fine $::env(CAL_TARGET_FINE)

# The clock gate cells are instanced by the RTL and kept as black boxes, so
# that ABC cannot restructure the gate or its enable.
read_liberty -lib $liberty
read_slang --top wakeband_cal -G TARGET=$target -G TARGET_FINE=$target_fine $rtl
hierarchy -check -top wakeband_cal

# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

synth -top wakeband_cal -flatten

# Register outputs keep their names through ABC, so that a bench can find
# the flop behind every register bit.
setattr -set keep 1 {t:$_*DFF*} {%x:+[Q]} {t:$_*DFF*} %d

dfflibmap -liberty $liberty
opt
abc -liberty $liberty
opt_clean

# Constants become tie cells and port aliases become buffers, so that the
# SPICE netlist has no shorted nodes.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean
check -assert

# ----------------------------------------------------------------------------
# Reports and netlists
# ----------------------------------------------------------------------------

tee -o wakeband_cal.stat stat -liberty $liberty
write_verilog -noattr wakeband_cal.v
write_json wakeband_cal.json
