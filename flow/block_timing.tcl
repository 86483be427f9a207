# Static timing of a block at one corner, sourced by flow/block.tcl after it has defined fail

# search bracket and steps, in ns
set timing_shortest 0.001
set timing_longest 100.0
set timing_steps 40
set timing_grid 0.0001

# slew of every input port, in ns: the edge of a cml_buf_1 output at a fan-out of one
set timing_input_slew 0.010

proc report_text {args} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $args} message]
    set text [sta::redirect_string_end]
    if {$status} {
        fail "[lindex $args 0] failed: $message"
    }
    return $text
}

# OpenSTA takes its units from the first Liberty it reads, and every figure here is in ns and fF.
proc read_block_liberty {liberty} {
    if {![file isfile $liberty] || ![file readable $liberty]} {
        fail "no Liberty $liberty to time the block with"
    }
    if {[catch {read_liberty $liberty} message]} {
        fail "cannot read the Liberty $liberty: $message"
    }
    set units [report_text report_units]
    foreach {quantity unit} {time 1ns capacitance 1fF} {
        if {![regexp -line "^\\s*$quantity\\s+(\\S+)\\s*$" $units -> found]} {
            fail "OpenSTA gives no $quantity unit after reading $liberty"
        }
        if {$found ne $unit} {
            fail "the Liberty $liberty gives $quantity in $found, not $unit"
        }
    }
}

# arcs of the cell itself, without the net's edge into an input (its name ends in the role, wire)
proc arc_count {args} {
    set count 0
    foreach edge [join [get_timing_edges {*}$args]] {
        if {![string match "* wire" [get_property $edge full_name]]} {
            incr count
        }
    }
    return $count
}

# Every instance on a signal net needs a Liberty cell, and every output of it an arc. An input
# without arcs is only listed, because a Liberty may time a differential pair on its true pin alone
# (complementary_pin). Run before global_connect, so that VB pins are still open.
proc check_block_cells {} {
    set missing {}
    set untimed {}
    set bare_inputs {}
    foreach inst [get_cells *] {
        # get_nets and get_lib_cells give NULL where there is nothing
        set pins [lmap pin [get_pins -of_objects $inst] {
            if {[get_nets -quiet -of_objects $pin] in {{} NULL}} {
                continue
            }
            set pin
        }]
        if {[llength $pins] == 0} {
            continue
        }
        if {[get_lib_cells -quiet -of_objects $inst] in {{} NULL}} {
            lappend missing "[get_full_name $inst] ([get_property $inst ref_name])"
            continue
        }
        foreach pin $pins {
            set direction [get_property $pin direction]
            if {$direction eq "output" && [arc_count -to $pin] == 0} {
                lappend untimed [get_full_name $pin]
            }
            if {$direction eq "input" && [arc_count -from $pin] + [arc_count -to $pin] == 0} {
                lappend bare_inputs [get_full_name $pin]
            }
        }
    }
    if {[llength $missing] > 0} {
        fail "the Liberty has no cell for [join $missing {, }]"
    }
    if {[llength $untimed] > 0} {
        fail "no timing arc of the Liberty reaches [join $untimed {, }]"
    }
    return $bare_inputs
}

# OpenRCX on the routed wires with the platform's rules. Its result reaches OpenSTA only through
# the SPEF, so the SPEF is read back.
proc extract_block_parasitics {rules spef} {
    if {![file isfile $rules]} {
        fail "no extraction rules $rules"
    }
    file delete $spef
    if {[catch {
        define_process_corner -ext_model_index 0 X
        extract_parasitics -ext_model_file $rules
        write_spef $spef
    } message]} {
        fail "extraction failed: $message"
    }
    # write_spef only reports an empty extraction as information
    if {![file isfile $spef]} {
        fail "extraction wrote no parasitics to $spef"
    }
    read_block_parasitics $spef
}

proc read_block_parasitics {spef} {
    if {[catch {read_spef $spef} message]} {
        fail "cannot read the parasitics $spef: $message"
    }
    set text [report_text report_parasitic_annotation -report_unannotated]
    if {![regexp {Found (\d+) partially unannotated drivers} $text -> partial] || $partial > 0} {
        fail "[expr {[info exists partial] ? $partial : "some"}] drivers are partially unannotated after reading $spef"
    }
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found} $text -> count listed]} {
        fail "cannot read the parasitic annotation report: $text"
    }

    # a bias cell's VB drives a special net that joins by abutment and has no routed wire to extract
    set pins [lmap line [split [string trim $listed] "\n"] {string trim $line}]
    if {[llength [lsearch -all -inline -not $pins {}]] != $count} {
        fail "cannot read the $count unannotated drivers in: $text"
    }
    set block [ord::get_db_block]
    foreach pin [lsearch -all -inline -not $pins {}] {
        set terminal [$block findITerm $pin]
        if {$terminal eq "NULL"} {
            set terminal [$block findBTerm $pin]
        }
        set net [expr {$terminal eq "NULL" ? "NULL" : [$terminal getNet]}]
        if {$net eq "NULL" || ![$net isSpecial]} {
            fail "a signal net has no parasitics after reading $spef: $pin drives it"
        }
    }
}

# Launch and capture pairs follow the netlist from each register's outputs through any gates, so a
# pair that the Liberty leaves untimed is still found.
proc register_pairs {} {
    set registers [lmap register [all_registers] {get_full_name $register}]
    if {[llength $registers] == 0} {
        fail "no instance of the block is a latch or flip-flop in the Liberty"
    }
    set pairs {}
    foreach launch $registers {
        set seen {}
        set front [list $launch]
        while {[llength $front] > 0} {
            set next {}
            foreach inst $front {
                foreach output [get_pins -of_objects [get_cells $inst] -filter "direction == output"] {
                    foreach net [get_nets -quiet -of_objects $output] {
                        if {$net eq "NULL"} {
                            continue
                        }
                        foreach load [get_pins -of_objects $net -filter "direction == input"] {
                            set cell [get_full_name [get_cells -of_objects $load]]
                            if {$cell in $seen} {
                                continue
                            }
                            lappend seen $cell
                            if {$cell in $registers} {
                                lappend pairs [list $launch $cell]
                            } else {
                                lappend next $cell
                            }
                        }
                    }
                }
            }
            set front $next
        }
    }
    if {[llength $pairs] == 0} {
        fail "no register of the block drives another"
    }
    return $pairs
}

proc worst_slack {pairs delay} {
    set worst {}
    foreach pair $pairs {
        lassign $pair launch capture
        set paths [find_timing_paths -from [get_cells $launch] -to [get_cells $capture] -path_delay $delay \
            -group_path_count 100 -endpoint_path_count 1]
        if {[llength $paths] == 0} {
            fail "the path from $launch to $capture is unconstrained"
        }
        # get_property rounds a slack to 1 fs and so calls a float residue met that report_checks
        # calls violated. The slack is taken unrounded, in seconds.
        foreach path $paths {
            set slack [$path slack]
            if {![string is double -strict $slack] || abs($slack) > 1.0} {
                fail "the path from $launch to $capture has no $delay slack ($slack)"
            }
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
    }
    return [expr {$worst * 1e9}]
}

proc constrain_clock {port period} {
    create_clock -name $port -period $period [get_ports $port]
    set_propagated_clock [get_clocks $port]
}

proc closes {port pairs period} {
    constrain_clock $port $period
    return [expr {[worst_slack $pairs max] >= 0}]
}

# Bisection over a fixed bracket and count of steps, which holds because setup slack never falls
# as the period grows. The result is then put on the 0.1 ps grid, checked on both sides.
proc closing_period {port pairs manner} {
    set low $::timing_shortest
    set high $::timing_longest
    if {[closes $port $pairs $low]} {
        fail "the register paths close at $low ns already $manner, so the Liberty's delays can't be in ns"
    }
    if {![closes $port $pairs $high]} {
        fail "the register paths do not close even at $high ns $manner"
    }
    for {set step 0} {$step < $::timing_steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[closes $port $pairs $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set period [expr {round($high / $::timing_grid) * $::timing_grid}]
    if {![closes $port $pairs $period]} {
        set period [expr {$period + $::timing_grid}]
    }
    if {![closes $port $pairs $period] || [closes $port $pairs [expr {$period - $::timing_grid}]]} {
        fail "the register slack $manner does not grow steadily with the period near $period ns"
    }
    return [format %.4f $period]
}

proc path_section {title args} {
    set text [report_text report_checks {*}$args -format full_clock_expanded \
        -fields {capacitance slew fanout input_pin net} -digits 4 -group_path_count 100 -endpoint_path_count 1]
    if {![string match "*slack (MET)*" $text] || [string match "*VIOLATED*" $text]} {
        fail "the report of $title does not show every path met"
    }
    return "== $title\n\n$text"
}

# cells that drive register clock pins, back to the ports
proc clock_tree {} {
    set cells {}
    set front [all_registers -clock_pins]
    while {[llength $front] > 0} {
        set next {}
        foreach pin $front {
            set net [get_nets -quiet -of_objects $pin]
            if {$net in {{} NULL}} {
                continue
            }
            foreach driver [get_pins -of_objects $net -filter "direction == output"] {
                set cell [get_full_name [get_cells -of_objects $driver]]
                if {$cell ni $cells} {
                    lappend cells $cell
                    lappend next {*}[get_pins -of_objects [get_cells $cell] -filter "direction == input"]
                }
            }
        }
        set front $next
    }
    return $cells
}

# table lookups of the clock tree and of the registers' clock arcs and checks, for hand sums
proc arc_section {registers} {
    set tree [clock_tree]
    set done {}
    set text ""
    foreach cell [lsort -unique [concat $tree $registers]] {
        foreach edge [join [get_timing_edges -of_objects [get_cells $cell]]] {
            set name [get_property $edge full_name]
            if {$cell ni $tree && ([string match "* Latch D to Q" $name] || [string match "* combinational" $name])} {
                continue
            }
            set from [get_property $edge from_pin]
            set to [get_property $edge to_pin]
            set key "[get_full_name $from] [get_full_name $to]"
            if {$key in $done} {
                continue
            }
            lappend done $key
            append text "[join $key { to }]\n[report_text report_dcalc -from $from -to $to -digits 4]\n"
        }
    }
    return $text
}

# CLK_N is left without a clock of its own (see doc/slice_template.rst), so it is kept out of the
# input paths, where it would only show the clock tree as data.
proc time_block {out block_name clock_port complement_port bare_inputs parasitics} {
    foreach port [list $clock_port $complement_port] {
        if {[llength [get_ports -quiet $port]] == 0} {
            fail "the block has no clock port $port"
        }
    }
    # every input, the clock too, comes from a cml_buf_1 or cml_bufef_1 at about a fan-out of one
    set_input_transition $::timing_input_slew [all_inputs]

    set pairs [register_pairs]
    set registers [lsort -unique [concat {*}$pairs]]
    set from_to {}
    foreach pair $pairs {
        lappend from_to [list -from [get_cells [lindex $pair 0]] -to [get_cells [lindex $pair 1]]]
    }

    # with time borrowing
    set period [closing_period $clock_port $pairs "with time borrowing"]
    constrain_clock $clock_port $period
    set hold [worst_slack $pairs min]
    if {$hold < 0} {
        fail "hold slack of the register paths is [format %.4f $hold] ns, which no period mends"
    }
    set sections {}
    foreach pair $pairs options $from_to {
        lappend sections [path_section "setup, [join $pair { to }], at $period ns with time borrowing" \
            {*}$options -path_delay max]
        lappend sections [path_section "hold, [join $pair { to }], at $period ns" {*}$options -path_delay min]
    }
    set data_inputs [lmap port [all_inputs -no_clocks] {
        if {[get_full_name $port] eq $complement_port} {
            continue
        }
        set port
    }]
    if {[llength $data_inputs] > 0} {
        lappend sections "== inputs to registers, no input delays, at $period ns\n\n[report_text report_checks \
            -unconstrained -from $data_inputs -format full -fields {capacitance slew fanout} -digits 4 \
            -group_path_count 100 -endpoint_path_count 1]"
    }
    if {[llength [all_outputs]] > 0} {
        lappend sections "== registers to outputs, no output delays, at $period ns\n\n[report_text report_checks \
            -unconstrained -to [all_outputs] -format full -fields {capacitance slew fanout} -digits 4 \
            -group_path_count 100 -endpoint_path_count 1]"
    }
    lappend sections "== clock at $period ns\n\n[report_text report_clock_properties]\n[report_text report_clock_skew]"
    lappend sections "== constraint check\n\n[report_text check_setup -verbose]"
    lappend sections "== clock tree and register arcs at $period ns\n\n[arc_section $registers]"

    # without time borrowing
    set_max_time_borrow 0 [get_cells $registers]
    set plain_period [closing_period $clock_port $pairs "without time borrowing"]
    constrain_clock $clock_port $plain_period
    foreach pair $pairs options $from_to {
        lappend sections [path_section "setup, [join $pair { to }], at $plain_period ns without time borrowing" \
            {*}$options -path_delay max]
    }

    set nets {}
    foreach net [get_nets *] {
        # a supply net added after linking has a NULL port, and a filter on it crashes OpenSTA
        set driven [llength [get_pins -quiet -of_objects $net -filter "direction == output"]]
        foreach port [get_ports -quiet -of_objects $net] {
            if {$port ne "NULL" && [get_property $port direction] eq "input"} {
                set driven 1
            }
        }
        if {$driven} {
            append nets [report_text report_net -digits 4 [get_full_name $net]] \n
        }
    }
    lappend sections "== signal nets\n\n$nets"
    lappend sections "== parasitics\n\n$parasitics\n\n[report_text report_parasitic_annotation]"

    set library [lindex [get_libs *] 0]
    set header [list "Timing of $block_name" "" \
        "Liberty: [get_name $library] ([get_property $library filename])" \
        "Clock: $clock_port on port $clock_port, 50% duty cycle, propagated, and $complement_port carries no clock" \
        "Register paths: [join [lmap pair $pairs {join $pair { to }}] {, }]" \
        "Closing period with time borrowing: $period ns" \
        "Closing period without time borrowing: $plain_period ns" \
        "Worst hold slack: [format %.4f $hold] ns" \
        "Search: bisection in $::timing_steps steps between $::timing_shortest and $::timing_longest ns, put on a\
         $::timing_grid ns grid, which closes at the period and fails $::timing_grid ns below it" \
        "Input pins without arcs: [expr {[llength $bare_inputs] > 0 ? [join $bare_inputs {, }] : {none}}]"]
    set path $out/$block_name.timing.rpt
    set file [open $path w]
    puts $file "[join $header \n]\n\n[join $sections \n\n]"
    close $file

    puts "block: timing at [get_name $library]: register paths close at $period ns with time borrowing,\
        $plain_period ns without, hold slack [format %.4f $hold] ns ($path)"
}
