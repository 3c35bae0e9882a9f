# capacitance only, as the sign-off extracts; the generator cells keep their
# instance names, which name the nets that carry no label
drc off
gds read ../pha_hgcore.gds
if {[cellname list exists pha_hgcore] eq 0} { error "pha_hgcore.gds holds no pha_hgcore" }
load pha_hgcore
select top cell
expand

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pha_hgcore_magic.spice
quit -noprompt
