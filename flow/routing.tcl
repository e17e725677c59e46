read_db $::env(ODB)

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(REPORT).antenna]

# UNROUTED NETS
# A signal net with two or more pins and no routed wire counts as unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} { continue }
    set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$pins < 2} { continue }
    if {[$net getWire] eq "NULL"} { incr unrouted }
}

set report [open $::env(REPORT) w]
puts $report "antenna_nets = $antenna_nets"
puts $report "unrouted_nets = $unrouted"
close $report
