# Hierarchical extraction of pld_chain

# Extract each gencell as a subcircuit of its own, so that scripts/merge_extracted.tcl can
# merge the fingers of every drawn unit. Wiring capacitance stays with the level that holds it.
set root [pwd]
cd build/layout/mag
load pld_chain
file mkdir ../ext
extract path ../ext
extract all

# Write the netlist
ext2spice hierarchy on
ext2spice format ngspice
ext2spice cthresh 0
ext2spice -p ../ext -o ../pld_chain.hier.spice
cd $root
puts "extract: wrote build/layout/pld_chain.hier.spice"
quit -noprompt
