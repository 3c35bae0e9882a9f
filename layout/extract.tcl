# capacitance only, as the sign-off extracts; the generator cells keep their
# instance names, which name the nets that carry no label
drc off
# the cell comes from the environment (CELL), as make passes it
set cell $env(CELL)
gds read ../$cell.gds
if {[cellname list exists $cell] eq 0} { error "$cell.gds holds no $cell" }
load $cell
select top cell
expand

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o ${cell}_magic.spice
quit -noprompt
