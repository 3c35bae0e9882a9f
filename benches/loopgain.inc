* loop gain of the loop named by the variable loop, from a voltage run and a
* current run at the same break (Tian's double injection); pm_ok stays 0 when
* the loop has no unity-gain crossing, no phase there, or positive feedback at dc
alter vp_$loop acmag = 1
alter ip_$loop acmag = 0
ac dec 20 1m 1g
set vrun = $curplot
let tv = -v(o_$loop)/v(r_$loop)
alter vp_$loop acmag = 0
alter ip_$loop acmag = 1
ac dec 20 1m 1g
alter ip_$loop acmag = 0
let iret = i(vp_$loop)
let ti = (1 - iret)/iret
let tv = {$vrun}.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let f0db_$loop = 0
let ph0db_$loop = 999
meas ac f0db_$loop when tdb=0 fall=last
meas ac ph0db_$loop find tph when tdb=0 fall=last
* the loop must be negative feedback at the lowest frequency, so that the
* phase unwraps from 0
let fb_neg = 0
let t_dc = real(t[0])
if t_dc > 0
  let fb_neg = 1
else
  echo "loop $loop: loop gain $&t_dc at the lowest frequency, positive feedback"
end
let ugf = f0db_$loop
let phx = ph0db_$loop
let pm = 0
let pm_ok = 0
let ugf_mhz = 1e-6*ugf
if ugf > 0
  if phx < 999
    if fb_neg = 1
      let pm = 180 + phx
      let pm_ok = 1
    end
  end
end
