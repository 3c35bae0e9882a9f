high-gain noise at the hold capacitor in track mode, referred to the held value at the hold instant
.include analog.inc
vhold hold_drv 0 0
vstrobe strobe_drv 0 0
vsel sel_drv 0 0
.param q_mip=1
.param i_peak={q_mip*0.64p/15n}
ichg pad 0 dc 0 ac 1 pwl(0 0 1u 0 1.005u {i_peak} 1.015u {i_peak} 1.02u 0)

.control
set num_threads=1
save v(xdut.xthh.held) v(xdut.vcm) v(xdut.xbias.vr) i(vrref)
tran 2n 10u 0 10n
set op_path = "xdut."
.include oppoint_tran.inc
let v_base = -99
let v_held = -99
let v_peak = -99
meas tran v_base avg v(xdut.xthh.held) from=0.5u to=0.99u
* the sequencer holds at count 86, 2.71 us after the centre of the charge,
* as in the linearity bench; the peak is printed beside it
meas tran v_held find v(xdut.xthh.held) at=3.72u
meas tran v_peak max v(xdut.xthh.held) from=1u to=10u
* held volts per fC of input charge
let gain_v_per_fc = (v_held - v_base) / 640
let peak_v_per_fc = (v_peak - v_base) / 640
set gain_v_per_fc = "$&gain_v_per_fc"
set peak_v_per_fc = "$&peak_v_per_fc"

delete all
noise v(xdut.xthh.held) ichg dec 20 1 100meg 1
setplot noise2
set filetype=ascii
write noise_parts.raw
let gain = $gain_v_per_fc
let peak_gain = $peak_v_per_fc
let enc_fc = onoise_total / gain
let enc_peak_fc = onoise_total / peak_gain
let onoise_uv = 1e6 * onoise_total
if gain > 0
  echo "enc_fc = $&enc_fc"
  echo "enc_peak_fc = $&enc_peak_fc"
  echo "noise_out_uv = $&onoise_uv"
else
  echo "noise: no signal at the hold capacitor"
end
.endc
.end
