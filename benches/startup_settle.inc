* time from the end of the ramp until the output named by probe stays within
* 5 % of its final value, folded into the worst of its group, named by worst
let x = $probe
let xfin = {$final}.$probe
let err = abs(x - xfin)/abs(xfin)
let late = (err gt 0.05)*(time ge tr)
let tlast = vecmax(late*time)
let tset = 0
if tlast > tr
  let tset = 1e6*(tlast - tr)
end
let off_end = 0
if err[n] > 0.05
  let off_end = 1
  echo "ramp $ramp: $probe is not within 5 % of its final value at the end"
end
echo "ramp $ramp: $probe within 5 % after $&tset us"

* worst so far, kept in the operating-point plot
set tranplot = $curplot
setplot $final
let this_off = {$tranplot}.off_end
let this_us = {$tranplot}.tset
if this_off = 1
  let failed = 1
end
if this_us > $worst
  let $worst = this_us
end
setplot $tranplot
