* awaiq_branch: transconductor, quad and common-mode feedback of one channel
.include awaiq_gm.sp
.include awaiq_quad.sp
.include awaiq_cmfb.sp

.subckt awaiq_branch vdd vss inp inn lop lon outp outn ctap vcm ibp ibn enoff enon

* the level shifter outputs join the sink gates here, the point where gmloop opens the loop
xgm vdd vss inp inn srcp srcn gatep gaten gatep gaten ibp ibn enoff awaiq_gm
xquad outp outn lop lon srcp srcn vss awaiq_quad
xcmfb vdd vss outp outn ctap vcm gatep gaten ibn enon awaiq_cmfb
.ends awaiq_branch
