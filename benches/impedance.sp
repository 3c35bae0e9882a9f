hg input impedance at vgh, clamp off, amplifier alone

.include core.inc
iin 0 vgh dc 0 ac 1

* reference units for the corner values of the bias resistor and of one r_h unit
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0
vhref href 0 1
xhref href 0 0 rhigh w=3.5u l=104.8u b=0

.control
set num_threads=1
save v(vgh) v(pad) v(vcm) v(xbias.vr) i(vrref) i(vhref)
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
let rh = -0.1/i(vhref)
.include oppoint.inc

* the current into the amplifier leaves out the r_h path to the pad
ac dec 20 10 1e5
let iamp = 1 - (v(vgh) - v(pad))/op1.rh
let z = mag(v(vgh)/iamp)
meas ac z10 find z at=10
meas ac z10k find z at=1e4
let z100k = z[length(z)-1]
let zmax = vecmax(z)
let zall = mag(v(vgh))
let zall_max = vecmax(zall)
echo "zin_with_rh_max_ohm = $&zall_max"
if z10 > 0
  echo "zin_10hz_ohm = $&z10"
end
if z10k > 0
  echo "zin_10khz_ohm = $&z10k"
end
if z100k > 0
  echo "zin_100khz_ohm = $&z100k"
end
if zmax > 0
  echo "zin_max_ohm = $&zmax"
end
.endc
.end
