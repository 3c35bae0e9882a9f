* 5 MIP into the high-gain channel, hold capacitor in track mode
.include analog.inc
vhold hold_drv 0 0
vstrobe strobe_drv 0 0
vsel sel_drv 0 0
.param q_mip=5
.param i_peak={q_mip*0.64p/15n}
ichg pad 0 pwl(0 0 1u 0 1.005u {i_peak} 1.015u {i_peak} 1.02u 0)

.control
set num_threads=1
save v(xdut.xthh.held) v(xdut.vcm) v(xdut.xbias.vr) i(vrref)
tran 2n 10u 0 10n
set op_path = "xdut."
.include oppoint_tran.inc
let t_peak = -1
let v_base = -99
meas tran v_base avg v(xdut.xthh.held) from=0.5u to=0.99u
meas tran t_peak max_at v(xdut.xthh.held) from=1u to=10u
meas tran v_peak max v(xdut.xthh.held) from=1u to=10u
* time from the centre of the charge pulse
let tp_us = 1e6 * (t_peak - 1.01u)
let swing_mv = 1000 * (v_peak - v_base)
if t_peak > 1.02u
  echo "tp_us = $&tp_us"
  echo "swing_5mip_mv = $&swing_mv"
else
  echo "peaking: no peak found"
end
.endc
