# Magic extraction of one cell into a SPICE netlist for LVS (devices and connectivity).
#
# Parameters: tech, gds, cell (see load.tcl); out (netlist to write); port_names: the cell's
# declared ports in their order (a Tcl list); ports: the same as a SPICE stub
# `.subckt <cell> P1 P2 ...` / `.ends`. The Python driver writes both from the cell's generator,
# never from the schematic under test: a schematic with two ports swapped would otherwise order
# the extracted ports alike, and netgen, which matches pins by name, would not notice.
# Run in the run folder: extraction writes <cell>.ext files into the current folder.

source [file join [file dirname [info script]] load.tcl]

# Ports come from text on the pin purpose (67/16, 68/16, ...) only; `port makeall`
# would also turn stray labels into ports and hide a missing pin. So would `readspice`: it makes
# a port of any label named in the stub. The pins are therefore listed first, and the stub is read
# only for declared ports drawn as pins; a declared port without a pin stays out of the extracted
# .subckt line, where the LVS verdict finds it missing.
proc alevel_pins {} {
    set names {}
    set first [port first]
    set last [port last]
    if {![string is integer -strict $first] || $first < 0} {
        return $names
    }
    for {set i $first} {$i <= $last} {incr i} {
        if {![catch {port $i name} name] && $name ne ""} {
            lappend names $name
        }
    }
    return $names
}

set alevel_pins [alevel_pins]
puts "ALEVEL_PINS $alevel_pins"
set alevel_drawn {}
set alevel_missing {}
foreach p $port_names {
    if {[lsearch -exact [string tolower $alevel_pins] [string tolower $p]] >= 0} {
        lappend alevel_drawn $p
    } else {
        lappend alevel_missing $p
    }
}
if {$alevel_missing ne ""} {
    puts "ALEVEL_NOT_PINS $alevel_missing"
    set ports "[file rootname $ports].drawn.spice"
    set f [open $ports w]
    puts $f "* the declared ports of $cell drawn as pins, in the declared order"
    puts $f ".subckt $cell $alevel_drawn"
    puts $f ".ends"
    close $f
}
if {$alevel_drawn ne ""} {
    readspice $ports
}

extract do local
extract all
ext2spice lvs
ext2spice -o $out
puts "ALEVEL_END"
quit -noprompt
