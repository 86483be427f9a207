# Places and routes a block of CML row cells in OpenROAD and times it at one corner
#
# openroad -exit -no_init flow/block.tcl, with BLOCK_ROWS (NAME.rows.tcl), BLOCK_NETLIST (NAME.v) and
# BLOCK_OUT set; flow/block_netlist.py writes the first two. BLOCK_LIBERTY is lib/cml_tt.lib unless set.

proc fail {message} {
    puts stderr "block: $message"
    exit 1
}

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set flow_home [env_or FLOW_HOME /opt/orfs/flow]
set tech_lef [env_or TECH_LEF $flow_home/platforms/ihp-sg13g2/lef/sg13g2_tech.lef]
set cells_folder [env_or BLOCK_CELLS cells]
set out [env_or BLOCK_OUT build/block]
set liberty [env_or BLOCK_LIBERTY lib/cml_tt.lib]
set rcx_rules [env_or BLOCK_RCX_RULES $flow_home/platforms/ihp-sg13g2/rcx_patterns.rules]
source [file join [file dirname [info script]] block_timing.tcl]
foreach name {BLOCK_ROWS BLOCK_NETLIST} {
    if {![info exists ::env($name)]} {
        fail "$name is not set"
    }
}
source $::env(BLOCK_ROWS)
file mkdir $out

# template figures (doc/slice_template.rst), in nm
set site_width 480
set row_height 30240
set margin [expr {10 * $site_width}]
set strap_pitch_sites 25
set strap_end_sites 12
set feed_pitch 192000
set feed_end 102000
set wide_stripe_space 5000
set bias_cell cml_bias_1
set clock_port CLK
set clock_complement CLK_N
# widest first; widths 4 to 8 fill any gap of four sites or more
set fillers {cml_fill_16 cml_fill_8 cml_fill_7 cml_fill_6 cml_fill_5 cml_fill_4}
set least_gap 4

# libraries and netlist
read_lef $tech_lef
read_lef $cells_folder/cml_site.lef
foreach lef [lsort [glob $cells_folder/*/*.lef]] {
    read_lef $lef
}
read_block_liberty $liberty
read_verilog $::env(BLOCK_NETLIST)
link_design $block_name
set bare_inputs [check_block_cells]

set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
if {[$tech getDbUnitsPerMicron] != 1000} {
    fail "the technology LEF has [$tech getDbUnitsPerMicron] database units per um, not 1000"
}
set site NULL
foreach lib [$db getLibs] {
    if {[$lib findSite cml_site] ne "NULL"} {
        set site [$lib findSite cml_site]
    }
}
if {$site eq "NULL"} {
    fail "no site cml_site"
}

proc master {name} {
    set master [$::db findMaster $name]
    if {$master eq "NULL" || $master eq ""} {
        fail "no LEF macro $name"
    }
    return $master
}

proc sites {master} {
    set width [$master getWidth]
    if {$width % $::site_width != 0} {
        fail "[$master getName] is [expr {$width / 1000.0}] um wide, not a whole number of sites"
    }
    return [expr {$width / $::site_width}]
}

# row width: the longest row, then widened until no row ends in a gap too narrow to fill
set row_ends {}
set row_index 0
foreach row $block_rows {
    if {[[[$block findInst [lindex $row 0]] getMaster] getName] ne $bias_cell} {
        fail "row $row_index does not start with $bias_cell"
    }
    set used 0
    foreach {name gap} $row {
        set inst [$block findInst $name]
        if {$inst eq "NULL" || $inst eq ""} {
            fail "the netlist has no instance $name"
        }
        if {$gap > 0 && $gap < $least_gap} {
            fail "the gap of $gap sites before $name is narrower than the narrowest filler"
        }
        incr used [expr {$gap + [sites [$inst getMaster]]}]
    }
    lappend row_ends $used
    incr row_index
}
proc short_end {row_sites} {
    foreach end $::row_ends {
        set left [expr {$row_sites - $end}]
        if {$left > 0 && $left < $::least_gap} {
            return 1
        }
    }
    return 0
}
set row_sites [tcl::mathfunc::max {*}$row_ends]
while {[short_end $row_sites]} {
    incr row_sites
}
set row_count [llength $block_rows]
set core_x $margin
set core_y $margin
set core_width [expr {$row_sites * $site_width}]
set die_width [expr {$core_width + 2 * $margin}]
set die_height [expr {$row_count * $row_height + 2 * $margin}]
$block setDieArea [odb::new_Rect 0 0 $die_width $die_height]
$block setCoreArea [odb::new_Rect $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $row_count * $row_height}]]

# Rows are made here because initialize_floorplan snaps the core to whole row heights on its own
# and can leave a single row. Rows alternate so that each pair shares a rail.
set row_index 0
foreach row $block_rows {
    set y [expr {$core_y + $row_index * $row_height}]
    set orient [expr {$row_index % 2 ? "MX" : "R0"}]
    odb::dbRow_create $block ROW_$row_index $site $core_x $y $orient HORIZONTAL $row_sites $site_width
    incr row_index
}

# cells left to right, fillers in every gap
proc place {inst x y orient} {
    $inst setOrient $orient
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
}

# Widest filler first, but never one that leaves a gap the narrowest can't close. Fillers take their
# row's name, so that the row's VB pattern reaches them.
proc fill {row_index column end y orient} {
    while {$column < $end} {
        set placed 0
        foreach filler $::fillers {
            set width [sites [master $filler]]
            set left [expr {$end - $column - $width}]
            if {$left == 0 || $left >= $::least_gap} {
                set inst [odb::dbInst_create $::block [master $filler] r${row_index}_fill_$::filler_count]
                place $inst [expr {$::core_x + $column * $::site_width}] $y $orient
                incr column $width
                incr ::filler_count
                set placed 1
                break
            }
        }
        if {!$placed} {
            fail "no filler closes the gap of [expr {$end - $column}] sites in row $row_index"
        }
    }
}

set filler_count 0
set row_index 0
foreach row $block_rows {
    set y [expr {$core_y + $row_index * $row_height}]
    set orient [expr {$row_index % 2 ? "MX" : "R0"}]
    set column 0
    foreach {name gap} $row {
        fill $row_index $column [expr {$column + $gap}] $y $orient
        incr column $gap
        set inst [$block findInst $name]
        place $inst [expr {$core_x + $column * $site_width}] $y $orient
        incr column [sites [$inst getMaster]]
    }
    fill $row_index $column $row_sites $y $orient
    incr row_index
}
check_placement -verbose

# supplies, and one VB net a row
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VEE -pin_pattern {^VEE$} -ground
for {set row_index 0} {$row_index < $row_count} {incr row_index} {
    set net [odb::dbNet_create $block VB_r$row_index]
    $net setSpecial
    $net setSigType ANALOG
    add_global_connection -net VB_r$row_index -inst_pattern "r${row_index}_.*" -pin_pattern {^VB$}
}
global_connect
for {set row_index 0} {$row_index < $row_count} {incr row_index} {
    [$block findNet VB_r$row_index] setDoNotTouch 1
}

# A pattern that matches nothing connects nothing and says nothing, so every VB pin is checked here.
set vb_pins 0
foreach inst [$block getInsts] {
    set row_index [expr {([[$inst getBBox] yMin] - $core_y) / $row_height}]
    foreach iterm [$inst getITerms] {
        if {[[$iterm getMTerm] getName] ne "VB"} {
            continue
        }
        set net [$iterm getNet]
        if {$net eq "NULL" || $net eq "" || [$net getName] ne "VB_r$row_index"} {
            fail "VB of [$inst getName] in row $row_index is not on VB_r$row_index"
        }
        incr vb_pins
    }
}
puts "block: $vb_pins VB pins, each on its own row's VB net"

# tracks on the 0.48 um grid of the cells
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.24 -y_pitch 0.48
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0

# Power grid. pdngen joins stripes only where they cross, and the Metal1 rails and their
# TopMetal1 twins run on top of each other, so the via stacks at each strap are drawn here.
proc layer {name} {
    set layer [$::tech findLayer $name]
    if {$layer eq "NULL" || $layer eq ""} {
        fail "no layer $name"
    }
    return $layer
}

proc cut_via {name bottom bottom_half cut cut_size cut_pitch columns rows top top_half} {
    set via [odb::dbVia_create $::block $name]
    lassign $bottom_half half_x half_y
    odb::dbBox_create $via [layer $bottom] [expr {-$half_x}] [expr {-$half_y}] $half_x $half_y
    lassign $top_half half_x half_y
    odb::dbBox_create $via [layer $top] [expr {-$half_x}] [expr {-$half_y}] $half_x $half_y
    set left [expr {-($columns - 1) * $cut_pitch / 2}]
    set bottom_y [expr {-($rows - 1) * $cut_pitch / 2}]
    set half [expr {$cut_size / 2}]
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            set x [expr {$left + $i * $cut_pitch}]
            set y [expr {$bottom_y + $j * $cut_pitch}]
            odb::dbBox_create $via [layer $cut] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
    }
    return $via
}

# strap: 3 x 3 cuts of Via1 to Via4 on 1.11 um landings, then three TopVia1 to the twin
set landing {555 555}
set strap_vias [list \
    [cut_via strap_via1 Metal1 $landing Via1 190 410 3 3 Metal2 $landing] \
    [cut_via strap_via2 Metal2 $landing Via2 190 410 3 3 Metal3 $landing] \
    [cut_via strap_via3 Metal3 $landing Via3 190 410 3 3 Metal4 $landing] \
    [cut_via strap_via4 Metal4 $landing Via4 190 410 3 3 Metal5 {1150 555}] \
    [cut_via strap_topvia1 Metal5 {1150 555} TopVia1 420 840 3 1 TopMetal1 {1470 630}]]
# feed: six TopVia2 in a row from a TopMetal2 stripe to the twin
set feed_half [expr {(5 * 1960 + 900) / 2 + 550}]
set feed_via [cut_via feed_topvia2 TopMetal1 {5850 950} TopVia2 900 1960 6 1 TopMetal2 [list $feed_half 1000]]

foreach {name type} {VCC POWER VEE GROUND} {
    set net [$block findNet $name]
    if {$net eq "NULL" || $net eq ""} {
        fail "no net $name after global_connect"
    }
    $net setSpecial
    $net setSigType $type
    set swire($name) [odb::dbSWire_create $net ROUTED]
}

# straps at most every 25 sites along each rail, the outer ones within 12 sites of the row ends
set strap_sites {}
for {set column $strap_end_sites} {$column <= $row_sites - $strap_end_sites} {incr column $strap_pitch_sites} {
    lappend strap_sites $column
}
if {[llength $strap_sites] == 0} {
    set strap_sites [list [expr {$row_sites / 2}]]
} elseif {[lindex $strap_sites end] < $row_sites - $strap_end_sites} {
    lappend strap_sites [expr {$row_sites - $strap_end_sites}]
}
set strap_count 0
for {set boundary 0} {$boundary <= $row_count} {incr boundary} {
    set y [expr {$core_y + $boundary * $row_height}]
    set net [expr {$boundary % 2 ? "VCC" : "VEE"}]
    foreach column $strap_sites {
        set x [expr {$core_x + $column * $site_width}]
        foreach via $strap_vias {
            odb::dbSBox_create $swire($net) $via $x $y STRIPE
        }
        incr strap_count
    }
}

# TopMetal2 feeds, a VEE and a VCC stripe side by side, at most 192 um apart and within 102 um of
# the row ends; each is a block pin. The stripes are wider than 5 um and cross every row, so they
# stand the 5 um of TM2.bR apart.
set feed_count [expr {max(1, int(ceil(double($core_width) / $feed_pitch)))}]
set feed_apart [expr {2 * $feed_half + $wide_stripe_space}]
for {set feed 0} {$feed < $feed_count} {incr feed} {
    set centre [expr {$core_x + (2 * $feed + 1) * $core_width / (2 * $feed_count)}]
    set centre [expr {$centre / $site_width * $site_width}]
    if {$centre - $core_x - $feed_apart / 2 > $feed_end} {
        fail "the first feed lies over 102 um from the row ends"
    }
    foreach {net x} [list VEE [expr {$centre - $feed_apart / 2}] VCC [expr {$centre + $feed_apart / 2}]] {
        set bottom [expr {$core_y - 1000}]
        set top [expr {$core_y + $row_count * $row_height + 1000}]
        set left [expr {$x - $feed_half}]
        set right [expr {$x + $feed_half}]
        odb::dbSBox_create $swire($net) [layer TopMetal2] $left $bottom $right $top STRIPE
        for {set boundary 0} {$boundary <= $row_count} {incr boundary} {
            if {($boundary % 2 ? "VCC" : "VEE") eq $net} {
                odb::dbSBox_create $swire($net) $feed_via $x [expr {$core_y + $boundary * $row_height}] STRIPE
            }
        }
        set bterm [$block findBTerm $net]
        if {$bterm eq "NULL" || $bterm eq ""} {
            set bterm [odb::dbBTerm_create [$block findNet $net] $net]
            $bterm setIoType INOUT
            $bterm setSigType [[$block findNet $net] getSigType]
        }
        set bpin [odb::dbBPin_create $bterm]
        odb::dbBox_create $bpin [layer TopMetal2] $left $bottom $right $top
        $bpin setPlacementStatus FIRM
    }
}
puts "block: $strap_count straps on [expr {$row_count + 1}] rails, $feed_count TopMetal2 feed of each supply"

# signal pins: inputs on the left edge, outputs on the right
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
place_pins -hor_layers Metal3 -ver_layers Metal4 -corner_avoidance 0 -min_distance 0.96

# signals on Metal2 to Metal5
set_routing_layers -signal Metal2-Metal5
global_route -verbose
detailed_route -output_drc $out/$block_name.route_drc.rpt -verbose 1

# the router's own count, checked against its report
set violations [detailed_route_num_drvs]
if {![file exists $out/$block_name.route_drc.rpt]} {
    fail "detailed routing wrote no report"
}
set listed 0
set report [open $out/$block_name.route_drc.rpt]
foreach line [split [read $report] \n] {
    if {[string match "violation type:*" [string trim $line]]} {
        incr listed
    }
}
close $report
if {$listed != $violations} {
    fail "detailed routing counts $violations violations and its report lists $listed"
}
if {![design_is_routed]} {
    fail "some nets are left unrouted"
}

write_db $out/$block_name.odb
write_def $out/$block_name.def

set length 0
report_wire_length -net * -detailed_route -file $out/$block_name.wire_length.csv
set table [open $out/$block_name.wire_length.csv]
foreach line [lrange [split [read $table] \n] 1 end] {
    if {[llength $line] == 0} {
        continue
    }
    if {[llength $line] != 4 || ![string is double [lindex $line 2]]} {
        fail "cannot read the wire length line '$line'"
    }
    set length [expr {$length + [lindex $line 2]}]
}
close $table
set summary [open $out/$block_name.summary.txt w]
puts $summary "block $block_name"
puts $summary "die_um [expr {$die_width / 1000.0}] x [expr {$die_height / 1000.0}]"
puts $summary "rows $row_count of $row_sites sites"
puts $summary "cells [llength [$block getInsts]] of which $filler_count fillers"
puts $summary "straps $strap_count"
puts $summary "feeds [expr {2 * $feed_count}]"
puts $summary "signal_wire_um [format %.1f $length]"
puts $summary "router_violations $violations"
close $summary
puts "block: [expr {$die_width / 1000.0}] x [expr {$die_height / 1000.0}] um, $row_count rows, signal wire [format %.1f $length] um, $violations router violations"
if {$violations > 0} {
    fail "$violations violations are left after detailed routing ($out/$block_name.route_drc.rpt)"
}

# timing on the routed wires
extract_block_parasitics $rcx_rules $out/$block_name.spef
time_block $out $block_name $clock_port $clock_complement $bare_inputs \
    "OpenRCX on the routed wires with [file tail $rcx_rules] of the ihp-sg13g2 platform, read back from $out/$block_name.spef"
