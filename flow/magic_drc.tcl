# Breve digital layout check in Magic

if {![file exists $::env(FLOW_GDS)]} {
    puts "magic_drc: no $::env(FLOW_GDS)"
    quit -noprompt
}
gds read $::env(FLOW_GDS)
load $::env(FLOW_DESIGN)
select top cell
drc euclidean on
drc style drc(full)

# Check the whole layout
drc check
drc catchup
set count [drc list count total]
if {$count eq ""} {
    puts "magic_drc: no count"
    quit -noprompt
}

# List each rule broken
# The total counts error tiles and the list counts boxes, which can differ, so the larger
# of the two is given.
set listed 0
foreach {rule boxes} [drc listall why] {
    puts "magic_drc: [llength $boxes] x $rule"
    incr listed [llength $boxes]
}
puts "magic_drc_violations = [expr {max($count, $listed)}]"
quit -noprompt
