.subckt balun p_in p_ret s_p s_n s_ct lp=80p ls=25p k=0.75 kss=0.5 cw=3f
* the kit has no transformer model, so coupled inductors stand in, each with series loss for q of 15 at 110 ghz

* primary
lp p_in p_mid {lp}
rp p_mid p_ret {6.2832*110e9*lp/15}

* centre-tapped secondary
ls1 s_p s_mid1 {ls}
rs1 s_mid1 s_ct {6.2832*110e9*ls/15}
ls2 s_ct s_mid2 {ls}
rs2 s_mid2 s_n {6.2832*110e9*ls/15}

* coupling
kp1 lp ls1 {k}
kp2 lp ls2 {k}
kss ls1 ls2 {kss}

* interwinding capacitance at the overlapping ends
cw1 p_in s_p {cw}
cw2 p_ret s_n {cw}
.ends balun
