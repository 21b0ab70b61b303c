* awaiq: single-sideband quadrature modulator
.include awaiq_mode.sp
.include awaiq_bias.sp
.include awaiq_divider.sp
.include awaiq_branch.sp
.include awaiq_load.sp

.subckt awaiq vdd vss ckp ckn bbip bbin bbqp bbqn rfp rfn band lsb enable

xmode vdd vss band lsb enable bandon bandoff lsbon lsboff enon enoff awaiq_mode
xbias vdd vss ibn_div ibn_cmi ibn_cmq ibp_gmi ibp_gmq vcm enon enoff awaiq_bias
xdivider vdd vss ckp ckn ibn_div loip loin loqp loqn bandon bandoff lsbon lsboff awaiq_divider

* i branch
xbranchi vdd vss bbip bbin loip loin rfp rfn ctap vcm ibp_gmi ibn_cmi enoff enon awaiq_branch

* q branch, outputs crossed for the upper sideband
xbranchq vdd vss bbqp bbqn loqp loqn rfn rfp ctap vcm ibp_gmq ibn_cmq enoff enon awaiq_branch

xload rfp rfn ctap vss awaiq_load

* top-level routes
* lo lines, about 150 um of metal2 from the divider to each quad
cloip loip vss 15f
cloin loin vss 15f
cloqp loqp vss 15f
cloqn loqn vss 15f
* rf lines, both branches to the load, mirror-symmetric
crfp rfp vss 12f
crfn rfn vss 12f
* centre tap and bias lines
cctap ctap vss 5f
cvcm vcm vss 5f
.ends awaiq
