# Magic extraction of one cell into a SPICE netlist for LVS (devices and connectivity).
#
# Parameters: tech, gds, cell (see load.tcl); out (netlist to write);
# schematic (SPICE file, or "" for none) whose .subckt gives the ports their order.
# Run in the run folder: extraction writes <cell>.ext files into the current folder.

source [file join [file dirname [info script]] load.tcl]

# Ports come from text on the pin purpose (67/16, 68/16, ...) only; `port makeall`
# would also turn stray labels into ports and hide a missing pin.
if {$schematic ne ""} {
    readspice $schematic
}

extract do local
extract all
ext2spice lvs
ext2spice -o $out
puts "ALEVEL_END"
quit -noprompt
