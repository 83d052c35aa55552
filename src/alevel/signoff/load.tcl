# Shared opening of every alevel Magic script: read $gds and open $cell, or stop.
#
# Parameters (Tcl variables set by the caller's prologue): tech, gds, cell.
# Magic goes on silently after each of these faults, and the cell it then opens is
# new and empty: DRC clean, extracting to an empty netlist. So each is checked here
# and ends the run with an ALEVEL_ERROR line, which the Python driver raises as ToolError.

proc alevel_fail {message} {
    puts "ALEVEL_ERROR $message"
    quit -noprompt
}

# The kit's magicrc takes the tech file from $PDK_ROOT, or from a ~/.ciel path when it is unset.
if {[tech name] ne $tech} {
    alevel_fail "Magic runs technology '[tech name]', not '$tech': check the -rcfile and \$PDK_ROOT"
}

# `gds read` of a missing or corrupt file only prints a message.
gds read $gds

set alevel_cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
if {$alevel_cells eq ""} {
    alevel_fail "no cell read from $gds: it is missing or not a GDS file; write it again with the generator"
}
if {[lsearch -exact $alevel_cells $cell] < 0} {
    alevel_fail "cell '$cell' is not in $gds (cells read: [join $alevel_cells {, }]): check the cell name and that the file is a GDS written by the generator"
}

load $cell
# `what -list` of everything in the cell: {paint types} {labels} {subcells}.
select top cell
select area
if {[join [what -list] ""] eq ""} {
    alevel_fail "cell '$cell' in $gds has no shapes Magic knows: check the generator's GDS layers"
}
# The box is now the cell's extent, which `drc check` and extraction work on.
select top cell
