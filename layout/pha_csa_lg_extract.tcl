# capacitance only, as the sign-off extracts; the generator cells keep their
# instance names, which name the nets that carry no label
drc off
gds read ../pha_csa_lg.gds
if {[cellname list exists pha_csa_lg] eq 0} { error "pha_csa_lg.gds holds no pha_csa_lg" }
load pha_csa_lg
select top cell
expand

extract do local
extract no resistance
extract all

ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o pha_csa_lg_magic.spice
quit -noprompt
