* starting guesses for the bias and the switch lines, because the first Newton step of the
* self-heating HBTs can reach NaN from a cold start; without the switch lines dynamic gmin
* stepping fails and the slower true gmin stepping takes each operating point
.nodeset v(iref)=1.16 v(xdut.xbias.xref.helper_base)=1.92 v(xdut.xbias.xref.bline)=1.12
+ v(xdut.xbias.xref.tap_gilbert)=1.03 v(xdut.xbias.xref.tap_front)=0.91 v(xdut.vcas)=2.12
+ v(xdut.sel_p)=1.93 v(xdut.sel_n)=1.93 v(xdut.sw_p)=1.93 v(xdut.sw_n)=1.93
