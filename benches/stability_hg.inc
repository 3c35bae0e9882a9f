* high-gain loop with the gain stage as its load and the low-gain amplifier
* holding vgl
* Each loop named NAME is broken between its driver o_NAME and its return r_NAME by
* a series source vp_NAME and a shunt source ip_NAME, both zero until a run sets
* their ac magnitude.
.param iclamp=0
vdd vdd 0 {vdd}

* reference unit of the bias resistor, for its value at the corner
vrref rref 0 1
xrref rref 0 0 rhigh w=1u l=38.5u b=0

* bias and references
* Where gmin and source stepping fail, ngspice falls back to a transient
* operating point that leaves the 1 ms vcm filter short of its level; the
* nodeset starts vcm at its level and the fast-start timer as it ends, and the
* operating-point check still judges the result.
.nodeset v(vcm)=1.4 v(xvref.tn)=0 v(xvref.u1)=0 v(xvref.u2)=0
xbias vdd 0 ib_hg ib_lg ib_gain ib_thh ib_thl ib_vref ib_cmp pha_bias
xvref vdd 0 ib_vref vcm o_vcmg r_vcmg pha_vref
vp_vcmg o_vcmg r_vcmg dc 0 ac 0
ip_vcmg 0 o_vcmg dc 0 ac 0

* detector and core
cpad pad 0 680p
xhg vdd 0 pad vgh vgl vcm o_hg r_hg ib_hg r_cl pha_hgcore
vp_hg o_hg r_hg dc 0 ac 0
ip_hg 0 o_hg dc 0 ac 0

* the clamp driver's return, broken apart from fb
vo_cl r_hg o_cl dc 0
vp_cl o_cl r_cl dc 0 ac 0
ip_cl 0 o_cl dc 0 ac 0
cw_outh o_hg 0 50f

* low-gain amplifier and its output buffer
* Without it vgl floats, so vgh keeps no dc path once the loop is broken and the
* loop gain takes a pole of either sign at a few hertz.
xlg vdd 0 vgl vcm o_lg r_lg o_lgbuf r_lgbuf ib_lg pha_csa_lg
vp_lg o_lg r_lg dc 0 ac 0
ip_lg 0 o_lg dc 0 ac 0
vp_lgbuf o_lgbuf r_lgbuf dc 0 ac 0
ip_lgbuf 0 o_lgbuf dc 0 ac 0
cw_outl o_lgbuf 0 40f

* overflow current out of vgh, which at dc only the clamp and the feedback
* resistor can supply
iclamp vgh 0 dc {iclamp}

* gain stage
xgain vdd 0 o_hg o_vcmg o_gain r_gain ib_gain pha_gain
vp_gain o_gain r_gain dc 0 ac 0
ip_gain 0 o_gain dc 0 ac 0
cw_outg o_gain 0 40f
