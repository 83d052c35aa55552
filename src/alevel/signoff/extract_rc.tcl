# Magic R+C extraction of one cell into an ngspice subcircuit for post-layout simulation.
#
# Parameters: tech, gds, cell (see load.tcl); out (netlist to write).
# Run in the run folder, and only on a cell that passed LVS: extresist crashes
# (exit 139) when two ports are shorted.

source [file join [file dirname [info script]] load.tcl]

extract do resistance
extract do capacitance
extract do coupling
extract do local
extract all

# extresist works on the .sim/.nodes files that ext2sim writes.
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all

# Without these two Magic writes SPICE3 with no .subckt, which ngspice cannot use.
ext2spice format ngspice
ext2spice subcircuit top on
ext2spice extresist on
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice -o $out
puts "ALEVEL_END"
quit -noprompt
