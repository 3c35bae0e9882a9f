loop-gain method on a loop with a known answer
* transconductor with output resistance into a divider with a loaded tap;
* the direct return ratio of this loop crosses 0 db at 30.28 mhz with 53.0 degrees
gm1 o_x 0 inn 0 1m
ro o_x 0 100k
cl o_x 0 1p
r1 r_x inn 10k
r2 inn 0 10k
cin inn 0 2p
vp_x o_x r_x dc 0 ac 0
ip_x 0 o_x dc 0 ac 0
.control
set loop = x
.include ../../benches/loopgain.inc
echo "pm = $&pm ok = $&pm_ok ugf_mhz = $&ugf_mhz"
.endc
.end
