gain of each block of both channels at the hold instant, for the mismatch breakdown
.include analog.inc
vhold hold_drv 0 0
vstrobe strobe_drv 0 0
vsel sel_drv 0 0
.param q_mip=1
.param i_peak={q_mip*0.64p/15n}
ichg pad 0 pwl(0 0 0.5u 0 0.505u {i_peak} 0.515u {i_peak} 0.52u 0)

.control
set num_threads=1
save v(xdut.outh) v(xdut.outg) v(xdut.heldh) v(xdut.outl) v(xdut.heldl) v(xdut.vcm) v(xdut.xbias.vr) i(vrref)

* high gain at 1 MIP, low gain at 100 MIP (clamped), both read in track mode
* at the sequencer's hold instant, 2.71 us after the centre of the charge
foreach q 1 100
  alterparam q_mip=$q
  reset
  tran 5n 3.4u 0 20n
  set op_path = "xdut."
  .include oppoint_tran.inc
  foreach node outh outg heldh outl heldl
    let base = -99
    let held = -99
    meas tran base avg v(xdut.$node) from=0.2u to=0.45u
    meas tran held find v(xdut.$node) at=3.22u
    let step = held - base
    set d_{$node}_$q = "$&step"
  end
  destroy all
end

let hg_core = $d_outh_1
let hg_gain = $d_outg_1 / $d_outh_1
let hg_th = $d_heldh_1 / $d_outg_1
let hg_total = $d_heldh_1
let lg_csa = $d_outl_100 / 100
let lg_th = $d_heldl_100 / $d_outl_100
let lg_total = $d_heldl_100 / 100
let ratio = hg_total / lg_total
if hg_core > 0
  if lg_csa > 0
    echo "hg_core_v_per_mip = $&hg_core"
    echo "hg_gain_ratio = $&hg_gain"
    echo "hg_th_ratio = $&hg_th"
    echo "hg_total_v_per_mip = $&hg_total"
    echo "lg_csa_v_per_mip = $&lg_csa"
    echo "lg_th_ratio = $&lg_th"
    echo "lg_total_v_per_mip = $&lg_total"
    echo "ratio = $&ratio"
  end
end
.endc
.end
