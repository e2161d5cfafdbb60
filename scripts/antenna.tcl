# ------------------------------------------------------------------------
# antenna.tcl   Magic antenna check of a drawn cell
# ------------------------------------------------------------------------
# cd build/layout && CELL=peakdet magic -dnull -noconsole -rcfile $MAGIC_RC ../../scripts/antenna.tcl

set cell $env(CELL)
drc off
gds read $cell.gds
load $cell
select top cell

# extraction first, because antennacheck reads the flattened netlist
extract do local
extract all

# extraction warnings are feedback too
feedback clear
antennacheck

puts "antenna violations [feedback count]"
quit -noprompt
