* starting guesses for the bias, because the first Newton step of the self-heating HBTs can
* reach NaN from a cold start, and with gear the operating point then fails at some corners
.nodeset v(iref)=1.27 v(xdut.xbias.xref.helper_base)=2.0 v(xdut.xbias.xref.bline)=1.08
+ v(xdut.xbias.xref.tap_gilbert)=1.03 v(xdut.xbias.xref.tap_front)=0.91 v(xdut.vcas)=2.0
