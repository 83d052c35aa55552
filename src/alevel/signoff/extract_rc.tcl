# Magic R+C extraction of one cell, for post-layout simulation.
#
# Parameters: tech, gds, cell (see load.tcl); raw (Magic's extresist netlist to write); cap (Magic's
# capacitance-only netlist to write). Run in the run folder, and only on a cell that passed LVS:
# extresist crashes (exit 139) when two ports are shorted.
#
# Neither netlist is simulated as it is: extresist adds each coupling to both nets' ground capacitance
# while ext2spice still writes the coupling (Magic's bug report RTimothyEdwards/magic#550), so the
# Python driver (alevel.signoff.parasitics) keeps the raw netlist's transistors and resistors and
# takes every capacitance once from the capacitance-only netlist of the same extraction.

source [file join [file dirname [info script]] load.tcl]

# Flat, as Magic's author advises for extresist: one .ext file then holds every record, which the
# check of the capacitances (parasitics.read_ext) reads without resolving a hierarchy.
flatten ${cell}__alevel_flat
load ${cell}__alevel_flat
cellname delete $cell
cellname rename ${cell}__alevel_flat $cell
select top cell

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
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist off
ext2spice -o $cap
ext2spice extresist on
ext2spice -o $raw
puts "ALEVEL_END"
quit -noprompt
