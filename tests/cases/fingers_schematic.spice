.subckt cell vdd vss in out
XM1 out in vss vss sg13_hv_nmos w=7u l=1u ng=3
XM2 out in vss vss sg13_hv_nmos w=2u l=2u
XM3 mid in vss vss sg13_hv_nmos w=1u l=1u
XP1 out in vdd vdd sg13_hv_pmos w=4u l=1u
XR1 mid out vss rhigh w=1u l=10u b=0
XC1 out vss cap_cmim w=10u l=10u
.ends cell
