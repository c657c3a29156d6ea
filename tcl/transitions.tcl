#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# transitions.tcl   Transition counts of the nets in a VCD
# ----------------------------------------------------------------------------

package require Tcl 8.6
package provide transitions 1.0

namespace eval transitions {
    variable usage {usage: tclsh tcl/transitions.tcl --vcd FILE --scope PATH --span SECONDS
       [--levels one|all (one)] [--clock NET] [--netlist FILE]

Counts the transitions of every bit of every net declared in scope PATH
(for example wakeband_cal_tb.dut), and with --levels all in every scope
below it, over SECONDS from the first time in the dump. Parameters are
left out. The values in the first $dumpvars block are the starting levels,
and every later change of a bit counts once, up to and including the end
of the window. --clock names a net of PATH that is left out of the check,
with every net that shares its identifier, and must toggle. --netlist names
a Verilog netlist written by Yosys, every wire of which must be in PATH
with its width. Prints "result" lines, one "toggled NET COUNT" line per
bit that moved, and "check quiet pass" or "check quiet fail". The exit
status is 0 on a pass, 1 on a fail or on any error, and 2 on a usage
error.}

    variable units {s 1.0 ms 1.0e-3 us 1.0e-6 ns 1.0e-9 ps 1.0e-12 fs 1.0e-15}
}

# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

proc transitions::ReadText {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path: file is empty"
    }
    return $text
}

# Splits a bit string to the width of its net, extended on the left as the
# VCD format asks: with x or z when the leftmost bit is x or z, else with 0.
proc transitions::Extend {value width} {
    set value [string tolower $value]
    set length [string length $value]
    if {$length > $width} {
        error "value $value is wider than its $width bits"
    }
    set fill [string index $value 0]
    if {$fill ni {x z}} {
        set fill 0
    }
    return [split "[string repeat $fill [expr {$width - $length}]]$value" ""]
}

# Returns a dict with the timescale in s, the nets by identifier code (scope,
# name, width, first index, last index), the first and last time, and for
# every code its starting bits and the times and bits of each later change.
proc transitions::read_vcd {path} {
    variable units
    set text [ReadText $path]
    set tokens [regexp -all -inline {\S+} $text]
    set count [llength $tokens]

    set timescale ""
    set nets [dict create]
    set scope {}
    set position 0
    set header_done 0

    # Header
    while {$position < $count} {
        set token [lindex $tokens $position]
        incr position
        switch -- $token {
            {$timescale} {
                set end [lsearch -exact -start $position $tokens {$end}]
                if {$end < 0} {
                    error "$path: \$timescale has no \$end"
                }
                set field [join [lrange $tokens $position [expr {$end - 1}]] ""]
                if {![regexp {^(1|10|100)(s|ms|us|ns|ps|fs)$} $field -> factor unit]} {
                    error "$path: timescale \"$field\" is not understood"
                }
                set timescale [expr {$factor * [dict get $units $unit]}]
                set position [expr {$end + 1}]
            }
            {$scope} {
                lassign [lrange $tokens $position [expr {$position + 2}]] kind name end
                if {$end ne {$end}} {
                    error "$path: malformed \$scope"
                }
                lappend scope $name
                incr position 3
            }
            {$upscope} {
                if {[lindex $tokens $position] ne {$end} || [llength $scope] == 0} {
                    error "$path: malformed \$upscope"
                }
                set scope [lrange $scope 0 end-1]
                incr position
            }
            {$var} {
                set end [lsearch -exact -start $position $tokens {$end}]
                if {$end < 0} {
                    error "$path: \$var has no \$end"
                }
                set fields [lrange $tokens $position [expr {$end - 1}]]
                set position [expr {$end + 1}]
                if {[llength $fields] < 4 || [llength $fields] > 5} {
                    error "$path: malformed \$var \"[join $fields]\""
                }
                lassign $fields kind width code name range
                if {![regexp {^[1-9][0-9]*$} $width]} {
                    error "$path: net $name has width \"$width\""
                }
                set first [expr {$width - 1}]
                set last 0
                if {$range ne ""} {
                    if {[regexp {^\[(-?[0-9]+):(-?[0-9]+)\]$} $range -> first last]} {
                        if {abs($first - $last) + 1 != $width} {
                            error "$path: net $name has width $width and range $range"
                        }
                    } elseif {[regexp {^\[(-?[0-9]+)\]$} $range -> index] && $width == 1} {
                        append name $range
                        set first 0
                    } else {
                        error "$path: net $name has range \"$range\""
                    }
                }
                if {[llength $scope] == 0} {
                    error "$path: net $name lies outside every scope"
                }
                dict lappend nets $code [list [join $scope .] $name $width $first $last $kind]
            }
            {$enddefinitions} {
                if {[lindex $tokens $position] ne {$end}} {
                    error "$path: malformed \$enddefinitions"
                }
                incr position
                set header_done 1
                break
            }
            {$date} - {$version} - {$comment} {
                set end [lsearch -exact -start $position $tokens {$end}]
                if {$end < 0} {
                    error "$path: $token has no \$end"
                }
                set position [expr {$end + 1}]
            }
            default {
                error "$path: unexpected \"$token\" in the header"
            }
        }
    }
    if {!$header_done} {
        error "$path: no \$enddefinitions"
    }
    if {$timescale eq ""} {
        error "$path: no \$timescale"
    }
    if {[dict size $nets] == 0} {
        error "$path: no nets declared"
    }

    # Value changes
    set start   [dict create]
    set changes [dict create]
    set time  ""
    set first_time ""
    set initial 1
    set block ""
    while {$position < $count} {
        set token [lindex $tokens $position]
        incr position
        switch -glob -- $token {
            {#*} {
                set value [string range $token 1 end]
                if {![regexp {^[0-9]+$} $value]} {
                    error "$path: time \"$token\" is not a whole number"
                }
                set value [scan $value %lld]
                if {$time ne "" && $value < $time} {
                    error "$path: time goes back from $time to $value"
                }
                set time $value
                if {$first_time eq ""} {
                    set first_time $time
                }
                continue
            }
            {$dumpvars} - {$dumpall} - {$dumpon} {
                set block $token
                continue
            }
            {$dumpoff} {
                error "$path: the dump is switched off at time $time"
            }
            {$comment} {
                set end [lsearch -exact -start $position $tokens {$end}]
                if {$end < 0} {
                    error "$path: \$comment has no \$end"
                }
                set position [expr {$end + 1}]
                continue
            }
            {$end} {
                if {$block eq ""} {
                    error "$path: \$end outside a block"
                }
                if {$block eq {$dumpvars}} {
                    set initial 0
                }
                set block ""
                continue
            }
            {[bBrR]*} {
                set value [string range $token 1 end]
                set code [lindex $tokens $position]
                incr position
                if {$code eq ""} {
                    error "$path: value $token has no identifier"
                }
                set kind [string tolower [string index $token 0]]
            }
            {[01xXzZ]*} {
                set value [string index $token 0]
                set code [string range $token 1 end]
                set kind b
                if {$code eq ""} {
                    error "$path: value $token has no identifier"
                }
            }
            default {
                error "$path: unexpected \"$token\" at time $time"
            }
        }

        if {![dict exists $nets $code]} {
            error "$path: value for undeclared identifier \"$code\""
        }
        set width [lindex [dict get $nets $code] 0 2]
        if {$kind eq "b"} {
            if {![regexp {^[01xXzZ]+$} $value]} {
                error "$path: value \"$value\" of $code is not a bit string"
            }
            if {[catch {Extend $value $width} bits]} {
                error "$path: $bits"
            }
        } else {
            if {![string is double -strict $value]} {
                error "$path: real value \"$value\" of $code is not a number"
            }
            set bits [list [expr {double($value)}]]
        }
        if {$initial && ($block eq {$dumpvars} || $time eq "" || $block eq {$dumpall})} {
            dict set start $code $bits
        } else {
            if {$time eq ""} {
                error "$path: value change before the first time"
            }
            dict lappend changes $code [list $time $bits]
        }
    }
    if {$first_time eq ""} {
        error "$path: no time in the dump"
    }
    if {$initial} {
        error "$path: no \$dumpvars block"
    }
    return [dict create timescale $timescale nets $nets start $start \
        changes $changes first $first_time last $time]
}

# Wire names and widths of a Yosys Verilog netlist, as name width pairs
proc transitions::netlist_wires {path} {
    set text [ReadText $path]
    set wires [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*wire\s+(.*);\s*$} $line -> declaration]} {
            continue
        }
        set declaration [string trim $declaration]
        if {[regexp {^\[(-?[0-9]+):(-?[0-9]+)\]\s+(\S+)$} $declaration -> first last name]} {
            set width [expr {abs($first - $last) + 1}]
        } elseif {[regexp {^(\S+)$} $declaration -> name]} {
            set width 1
        } else {
            error "$path: wire declaration \"$line\" is not understood"
        }
        dict set wires [string trimleft $name \\] $width
    }
    if {[dict size $wires] == 0} {
        error "$path: no wire declarations"
    }
    return $wires
}

# ----------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------

# Returns a dict that maps every bit name (NAME or NAME[INDEX], with the
# path below the scope in front) to its identifier code and its transition
# count over span seconds from the first time.
proc transitions::count {dump scope span {levels one}} {
    set scale [dict get $dump timescale]
    set end [expr {[dict get $dump first] + $span / $scale}]
    if {[dict get $dump last] < $end * (1.0 - 1.0e-12)} {
        error [format "dump ends %.6g s after its first time, before the %.6g s window ends" \
            [expr {([dict get $dump last] - [dict get $dump first]) * $scale}] $span]
    }

    set counts [dict create]
    dict for {code aliases} [dict get $dump nets] {
        foreach alias $aliases {
            lassign $alias net_scope name width first last kind
            if {$kind eq "parameter"} {
                continue
            }
            if {$net_scope ne $scope} {
                if {$levels ne "all" || ![string match "$scope.*" $net_scope]} {
                    continue
                }
                set name "[string range $net_scope [string length $scope.] end].$name"
            }
            if {![dict exists $dump start $code]} {
                error "net $name has no value in the first \$dumpvars block"
            }

            # Bits go most significant first, as in the value strings.
            set names [list $name]
            if {$width > 1} {
                set step [expr {$first >= $last ? -1 : 1}]
                set names {}
                for {set index 0} {$index < $width} {incr index} {
                    lappend names "$name\[[expr {$first + $step * $index}]\]"
                }
            }
            set totals [lrepeat [llength $names] 0]
            set previous [dict get $dump start $code]
            if {[dict exists $dump changes $code]} {
                foreach change [dict get $dump changes $code] {
                    lassign $change time bits
                    if {$time > $end} {
                        break
                    }
                    set index 0
                    foreach old $previous new $bits {
                        if {$old ne $new} {
                            lset totals $index [expr {[lindex $totals $index] + 1}]
                        }
                        incr index
                    }
                    set previous $bits
                }
            }
            foreach bit_name $names total $totals {
                dict set counts $bit_name [list $code $total]
            }
        }
    }
    if {[dict size $counts] == 0} {
        error "no nets in scope $scope"
    }
    return $counts
}

# Checks that every wire of a netlist is in the scope with its width.
proc transitions::check_netlist {dump scope wires} {
    set widths [dict create]
    dict for {code aliases} [dict get $dump nets] {
        foreach alias $aliases {
            lassign $alias net_scope name width
            if {$net_scope eq $scope} {
                dict set widths $name $width
            }
        }
    }
    set missing {}
    dict for {name width} $wires {
        if {![dict exists $widths $name]} {
            lappend missing $name
        } elseif {[dict get $widths $name] != $width} {
            error "net $name has [dict get $widths $name] bits in the dump, $width in the netlist"
        }
    }
    if {[llength $missing] > 0} {
        error "[llength $missing] netlist wires are not in the dump, first [lindex $missing 0]"
    }
}

# ----------------------------------------------------------------------------
# Front end
# ----------------------------------------------------------------------------

proc transitions::Fail {message {status 1}} {
    puts stderr "transitions.tcl: $message"
    exit $status
}

proc transitions::main {arguments} {
    variable usage
    set options [dict create --clock "" --netlist "" --levels one]
    if {[llength $arguments] % 2 != 0} {
        puts stderr $usage
        exit 2
    }
    foreach {option value} $arguments {
        if {$option ni {--vcd --scope --span --levels --clock --netlist}} {
            puts stderr $usage
            exit 2
        }
        dict set options $option $value
    }
    foreach option {--vcd --scope --span} {
        if {![dict exists $options $option]} {
            puts stderr $usage
            exit 2
        }
    }
    set span [dict get $options --span]
    if {![string is double -strict $span] || $span <= 0} {
        Fail "span must be a positive number of seconds: \"$span\"" 2
    }
    set levels [dict get $options --levels]
    if {$levels ni {one all}} {
        Fail "levels must be one or all: \"$levels\"" 2
    }
    set scope [dict get $options --scope]
    set clock [dict get $options --clock]

    if {[catch {
        set dump [read_vcd [dict get $options --vcd]]
        set counts [count $dump $scope $span $levels]
        if {[dict get $options --netlist] ne ""} {
            check_netlist $dump $scope [netlist_wires [dict get $options --netlist]]
        }
    } message]} {
        Fail $message
    }

    # The clock and every alias of it, such as the input pins it drives
    set clock_total 0
    if {$clock ne ""} {
        if {![dict exists $counts $clock]} {
            Fail "no clock net $clock in scope $scope"
        }
        lassign [dict get $counts $clock] clock_code clock_total
        dict for {name entry} $counts {
            if {[lindex $entry 0] eq $clock_code} {
                dict unset counts $name
            }
        }
    }

    set total 0
    set moved {}
    foreach name [lsort -dictionary [dict keys $counts]] {
        set value [lindex [dict get $counts $name] 1]
        if {$value > 0} {
            lappend moved $name $value
            incr total $value
        }
    }
    puts "result bits = [dict size $counts]"
    puts "result window_s = $span"
    if {$clock ne ""} {
        puts "result clock_transitions = $clock_total"
    }
    puts "result transitions = $total"
    foreach {name value} $moved {
        puts "toggled $name $value"
    }
    if {$clock ne "" && $clock_total == 0} {
        puts "check quiet fail (clock $clock did not toggle)"
        exit 1
    }
    if {$total > 0} {
        puts "check quiet fail"
        exit 1
    }
    puts "check quiet pass"
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    transitions::main $argv
}
