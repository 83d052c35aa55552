# Magic DRC of one cell with the kit's full rule deck.
#
# Parameters: tech, gds, cell (see load.tcl).
# Prints one "ALEVEL_DRC_RULE <boxes> <rule text>" line per rule broken,
# "ALEVEL_DRC_TOTAL <n>" (Magic's own error count) and last "ALEVEL_END".
# A Tcl error stops the script before ALEVEL_END; the driver takes that as a failure.

source [file join [file dirname [info script]] load.tcl]

# An unknown style name is only a message and leaves drc(fast), which skips rules.
drc style drc(full)
if {[drc list style] ne "drc(full)"} {
    alevel_fail "Magic DRC style is '[drc list style]', not drc(full): check the tech file"
}

drc check
drc catchup

foreach {why boxes} [drc listall why] {
    puts "ALEVEL_DRC_RULE [llength $boxes] $why"
}
puts "ALEVEL_DRC_TOTAL [drc list count total]"
puts "ALEVEL_END"
quit -noprompt
