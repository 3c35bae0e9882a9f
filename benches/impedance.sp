hg input impedance at vgh, clamp off
.options method=gear reltol=1e-4
* the reference, the low-gain amplifier and the gain stage around the core

vdd vdd 0 {vdd}
xbias vdd 0 ib ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd 0 ib_vref vcm vcmg pha_vref
xlg vdd 0 vgl vcm outl ib_lg pha_csa_lg
xgain vdd 0 outh vcmg outg ib_gain pha_gain
cw_outg outg 0 40f
cpad pad 0 680p
cw_outh outh 0 50f
xhg vdd 0 pad vgh vgl vcm outh ib pha_hgcore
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
