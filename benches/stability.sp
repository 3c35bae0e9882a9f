loop gain of every feedback amplifier with its real load
.include ../spice/pha_th.spice
.include stability_hg.inc

* 1000 MIP into the pad, zero until the clamp points
.param mip=0
ipmt pad 0 pwl(0 0 1u 0 1.005u {mip*0.64p/20n} 1.02u {mip*0.64p/20n} 1.025u 0)

* steady current out of the pad for the clamp's low-current points
.param ipad=0
ipad pad 0 dc {ipad}

* reference units of the clamp source resistor and of r_h, for their values at the corner
vsref sref 0 1
xsref sref 0 0 rppd w=4u l=4u b=0
vhref href 0 1
xhref href 0 0 rhigh w=3.5u l=104.8u b=0

* static control lines: both channels track, strobe low
vdd_dig vdd_dig 0 {vdd_dig}
vlow low_lv 0 0
xlshold vdd vdd_dig 0 low_lv hold holdb pha_lsup
xlssel vdd vdd_dig 0 low_lv sel selb pha_lsup
xlsstrobe vdd vdd_dig 0 low_lv strobe strobeb pha_lsup
cw_hold hold 0 60f
cw_holdb holdb 0 60f

* high-gain track-and-hold
xthh vdd 0 o_gain hold holdb o_thh r_thh ib_thh pha_th
vp_thh o_thh r_thh dc 0 ac 0
ip_thh 0 o_thh dc 0 ac 0
cw_heldh o_thh 0 100f

* low-gain track-and-hold
xthl vdd 0 o_lgbuf hold holdb o_thl r_thl ib_thl pha_th
vp_thl o_thl r_thl dc 0 ac 0
ip_thl 0 o_thl dc 0 ac 0
cw_heldl o_thl 0 100f

* comparator on the held high-gain output
vvth vth_src 0 2.12
rvth vth_src vth 5k
cvth vth 0 10p
xcmp vdd 0 o_thh vth strobe cmp_q ib_cmp pha_cmp

* output mux, one copy selecting each channel, each into the adc sampling load
xmuxh vdd 0 o_thh o_thl sel selb aout_h pha_mux
xmuxl vdd 0 o_thh o_thl selb sel aout_l pha_mux
cw_aouth aout_h 0 150f
cw_aoutl aout_l 0 150f
radch aout_h adc_h 1k
cadch adc_h 0 10p
radcl aout_l adc_l 1k
cadcl adc_l 0 10p

.options method=gear reltol=1e-4
* the comparator's latch tail floats while strobe is low
.options rshunt=1e13

.control
set num_threads=1
save v(vcm) v(xbias.vr) i(vrref) v(vdd) v(xhg.cls) i(vsref) i(vhref)
save v(o_hg) v(r_hg) vp_hg#branch v(o_lg) v(r_lg) vp_lg#branch v(o_cl) v(r_cl) vp_cl#branch
save v(o_gain) v(r_gain) vp_gain#branch v(o_vcmg) v(r_vcmg) vp_vcmg#branch
save v(o_thh) v(r_thh) vp_thh#branch v(o_thl) v(r_thl) vp_thl#branch
save v(o_lgbuf) v(r_lgbuf) vp_lgbuf#branch
op
let vcm_op = v(vcm)
let ib_op = -v(xbias.vr)*i(vrref)
let rs = -1/i(vsref)
let rh = -0.1/i(vhref)
.include oppoint.inc

* clamp off, each loop's figures kept in the operating-point plot
set keep = $curplot
foreach loop hg lg gain vcmg thh thl lgbuf
.include loopgain.inc
  set acplot = $curplot
  setplot $keep
  let pm_$loop = {$acplot}.pm
  let ok_$loop = {$acplot}.pm_ok
  let f_$loop = {$acplot}.ugf_mhz
end

if ok_hg = 1
  echo "pm_hg_deg = $&pm_hg"
  echo "ugf_hg_mhz = $&f_hg"
else
  echo "high-gain loop: phase margin cannot be read"
end
if ok_lg = 1
  echo "pm_lg_deg = $&pm_lg"
  echo "ugf_lg_mhz = $&f_lg"
else
  echo "low-gain loop: phase margin cannot be read"
end
if ok_gain = 1
  echo "pm_gain_deg = $&pm_gain"
  echo "ugf_gain_mhz = $&f_gain"
else
  echo "gain stage loop: phase margin cannot be read"
end

* buffers: the vcmg buffer into the r1 string, both track-and-hold buffers
* through the mux into the adc load, the low-gain output buffer into the hold pole
if ok_vcmg = 1
  echo "pm_buf_vcmg_deg = $&pm_vcmg"
  echo "ugf_buf_vcmg_mhz = $&f_vcmg"
end
if ok_thh = 1
  echo "pm_buf_thh_deg = $&pm_thh"
  echo "ugf_buf_thh_mhz = $&f_thh"
end
if ok_thl = 1
  echo "pm_buf_thl_deg = $&pm_thl"
  echo "ugf_buf_thl_mhz = $&f_thl"
end
if ok_lgbuf = 1
  echo "pm_buf_lgbuf_deg = $&pm_lgbuf"
  echo "ugf_buf_lgbuf_mhz = $&f_lgbuf"
end
let buf_ok = ok_vcmg*ok_thh*ok_thl*ok_lgbuf
let pm_buf = min(min(pm_vcmg, pm_thh), min(pm_thl, pm_lgbuf))
if buf_ok = 1
  echo "pm_buf_deg = $&pm_buf"
else
  echo "buffer loops: a phase margin cannot be read"
end

* clamp at the full pad current of 1000 MIP and at the largest current of its edge
* The pad current is 640 pC over 680 pF across r_h (20 pairs of 43k units). The
* edge is run with every loop closed, and its largest shunt current, read across
* xrs, becomes the second point. The shunt's limit follows r_h, so a fixed point
* such as 300 uA lies above what the clamp can carry at tt and slow_cold.
alterparam mip = 1000
reset
tran 1n 4.5u 0 5n
let icl = (v(vdd) - v(xhg.cls))/{$keep}.rs
let iedge = 0
meas tran iedge max icl from=1u to=4.5u
set tranplot = $curplot
setplot $keep
let icl_pad = (640p/680p)/rh
let iedge_ua = 1e6*{$tranplot}.iedge
echo "iclamp_edge_ua = $&iedge_ua"
alterparam mip = 0

* The edge can carry the shunt past the current at which its limit still lets
* the clamp regulate. There the amplifier's output rails and the loop has no
* small-signal gain, so where the loop cannot be read at the edge's current the
* point steps down by 5 % at a time, at most six times, to the largest current
* at which the clamp still regulates.
let icl_edge = {$tranplot}.iedge

let pm_clamp = 999
let clamp_ok = 1
foreach point pad edge
  setplot $keep
  let idrawn = icl_$point
  strcmp is_pad $point pad
  let tries = 7
  if $is_pad = 0
    let tries = 1
  end
  let read = 0
  while (read = 0) & (tries > 0)
    setplot $keep
    let tries = tries - 1
    alterparam iclamp = $&idrawn
    reset
    op
    set opnow = $curplot
    * everything that leaves fb at dc is at most what the feedback resistor
    * returns to vgh, so the rest of the drawn current is the clamp's
    let iclamp_ua = 1e6*({$keep}.idrawn - i(vp_hg))
    let carried = iclamp_ua/(1e6*{$keep}.idrawn)
    * The clamp loop is broken at the driver's return fbc, with the fb loop
    * closed. At the fb break the driver, vgh and Rf_H close a second loop that
    * meets no break: with the amplifier's output a current source, 1 mV more on
    * fb makes the clamp lift vgh by some hundred mV, which pushes current back
    * through Rf_H into fb. That loop is regenerative only while the amplifier
    * is dead, but it gives the return ratio at the fb break a right-half-plane
    * pole (about -3000 at dc).
    if carried > 0.9
      set loop = cl
.include loopgain.inc
      set acplot = $curplot
      setplot $keep
      let ok_here = {$acplot}.pm_ok
      if ok_here = 1
        let read = 1
        let pm_here = {$acplot}.pm
        let f_here = {$acplot}.ugf_mhz
        let i_here = {$opnow}.iclamp_ua
      end
    end
    setplot $keep
    if read = 0
      let idrawn = 0.95*idrawn
    end
  end
  setplot $keep
  if read = 1
    echo "iclamp_ua_$point = $&i_here"
    echo "pm_hg_clamp_deg_$point = $&pm_here"
    echo "ugf_hg_clamp_mhz_$point = $&f_here"
    if pm_here < pm_clamp
      let pm_clamp = pm_here
    end
  else
    let clamp_ok = 0
    echo "clamped high-gain loop at the $point point: phase margin cannot be read"
  end
end
setplot $keep
if clamp_ok = 1
  echo "pm_hg_clamp_deg = $&pm_clamp"
end

* clamp from its onset to the pad current
* A steady current out of the pad of 1 to 60 % of the 1000 MIP pad current
* (0.941 V over r_h parallel r_l) sets the shunt current, read across xrs.
alterparam iclamp = 0
let ipad_full = (640p/680p)/(rh*100/101)
let pm_low = 999
let low_ok = 1
foreach percent 1 3 10 30 60
  setplot $keep
  let inow = $percent/100*ipad_full
  alterparam ipad = $&inow
  reset
  op
  set opnow = $curplot
  let ishunt_ua = 1e6*(v(vdd) - v(xhg.cls))/{$keep}.rs
  set loop = cl
.include loopgain.inc
  set acplot = $curplot
  setplot $keep
  let ok_here = {$acplot}.pm_ok
  let i_here = {$opnow}.ishunt_ua
  echo "iclamp_ua_$percent = $&i_here"
  if ok_here = 1
    let pm_here = {$acplot}.pm
    let f_here = {$acplot}.ugf_mhz
    echo "pm_hg_clamp_deg_$percent = $&pm_here"
    echo "ugf_hg_clamp_mhz_$percent = $&f_here"
    if pm_here < pm_low
      let pm_low = pm_here
    end
  else
    let low_ok = 0
    echo "clamp loop at $percent % of the pad current: phase margin cannot be read"
  end
end
setplot $keep
if low_ok = 1
  echo "pm_hg_clamp_low_deg = $&pm_low"
end
.endc
.end
