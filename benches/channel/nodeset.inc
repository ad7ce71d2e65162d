* the element's starting guesses (benches/element/nodeset.inc) under the channel's instance, for the same
* reason: the first Newton step of the self-heating HBTs can reach NaN from a cold start
.nodeset v(iref)=1.16 v(xdut.xelement.xbias.xref.helper_base)=1.92 v(xdut.xelement.xbias.xref.bline)=1.12
+ v(xdut.xelement.xbias.xref.tap_gilbert)=1.03 v(xdut.xelement.xbias.xref.tap_front)=0.91 v(xdut.xelement.vcas)=2.12
+ v(xdut.xelement.sel_p)=1.93 v(xdut.xelement.sel_n)=1.93 v(xdut.xelement.sw_p)=1.93 v(xdut.xelement.sw_n)=1.93
