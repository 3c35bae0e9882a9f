hg input impedance at vgh, clamp off

.include core.inc
iin 0 vgh dc 0 ac 1

.control
set num_threads=1
save v(vgh)
ac dec 20 10 1e5
let z = mag(v(vgh))
meas ac z10 find z at=10
meas ac z10k find z at=1e4
let z100k = z[length(z)-1]
let zmax = vecmax(z)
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
