.subckt cell g vss
XC0 vss g vss vss sg13_hv_nmos w=3u l=10u ng=3
XC1 vss g vss vss sg13_hv_nmos w=3u l=10u ng=3
.ends cell
