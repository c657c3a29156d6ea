# ----------------------------------------------------------------------------
# skip_clk.tcl   Clock tree without the clk net
# ----------------------------------------------------------------------------

# The trees start at the gate outputs (gclk and fclk). The clk net keeps its
# two gate inputs, so that nothing on it switches while the gate is shut.
set_cts_config -skip_nets clk
