* operating-point check, included in a control block after the deck has set
* vcm_op (volts at vcm) and ib_op (amperes of the master bias), before any figure
* is printed. ngspice goes on from a transient operating point when gmin and
* source stepping fail, so a run whose vcm or bias is off stops here with exit 1.
* The window holds vcm over every crossing of the specified ranges (1.27 v
* with ff transistors at -40 c, 1.49 v with ss at 85 c).
let op_ok = 1
if vcm_op < 1.25
  let op_ok = 0
end
if vcm_op > 1.55
  let op_ok = 0
end
if ib_op < 6u
  let op_ok = 0
end
if ib_op > 16u
  let op_ok = 0
end
let ib_op_ua = 1e6 * ib_op
echo "operating point: vcm $&vcm_op V, master bias $&ib_op_ua uA"
if op_ok = 0
  echo "operating point outside vcm 1.25 to 1.55 V or bias 6 to 16 uA: no figures"
  quit 1
end
