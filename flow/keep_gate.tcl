# ----------------------------------------------------------------------------
# keep_gate.tcl   Clock gate cells and their nets kept as instanced
# ----------------------------------------------------------------------------

# The RTL instances the AND, NOR2 and NOR3 of the clock gate, so that no
# step may resize or remove them.
foreach name {u_gclk u_fclk u_hold} {
    set inst [get_cells $name]
    if {[llength $inst] != 1} {
        error "clock gate cell $name not found in the netlist"
    }
    set_dont_touch $inst
}

# clk must reach the two gate inputs and nothing else, because any buffer on
# it would switch after the gate has shut. Hold repair cannot pad an enable
# whose loads are kept cells and stops with RSZ-3009 when it tries, so the
# enables are kept too and their gating checks report what is left.
foreach name {clk gate_open hold_n} {
    set net [get_nets $name]
    if {[llength $net] != 1} {
        error "clock gate net $name not found in the netlist"
    }
    set_dont_touch $net
}
