* the element's starting guesses (benches/element/nodeset.inc) under each channel of the tile
.nodeset  v(iref0)=1.16 v(xdut.xch0.xelement.xbias.xref.helper_base)=1.92 v(xdut.xch0.xelement.xbias.xref.bline)=1.12 v(xdut.xch0.xelement.xbias.xref.tap_gilbert)=1.03 v(xdut.xch0.xelement.xbias.xref.tap_front)=0.91 v(xdut.xch0.xelement.vcas)=2.12 v(xdut.xch0.xelement.sel_p)=1.93 v(xdut.xch0.xelement.sel_n)=1.93 v(xdut.xch0.xelement.sw_p)=1.93 v(xdut.xch0.xelement.sw_n)=1.93
.nodeset  v(iref1)=1.16 v(xdut.xch1.xelement.xbias.xref.helper_base)=1.92 v(xdut.xch1.xelement.xbias.xref.bline)=1.12 v(xdut.xch1.xelement.xbias.xref.tap_gilbert)=1.03 v(xdut.xch1.xelement.xbias.xref.tap_front)=0.91 v(xdut.xch1.xelement.vcas)=2.12 v(xdut.xch1.xelement.sel_p)=1.93 v(xdut.xch1.xelement.sel_n)=1.93 v(xdut.xch1.xelement.sw_p)=1.93 v(xdut.xch1.xelement.sw_n)=1.93
.nodeset  v(iref2)=1.16 v(xdut.xch2.xelement.xbias.xref.helper_base)=1.92 v(xdut.xch2.xelement.xbias.xref.bline)=1.12 v(xdut.xch2.xelement.xbias.xref.tap_gilbert)=1.03 v(xdut.xch2.xelement.xbias.xref.tap_front)=0.91 v(xdut.xch2.xelement.vcas)=2.12 v(xdut.xch2.xelement.sel_p)=1.93 v(xdut.xch2.xelement.sel_n)=1.93 v(xdut.xch2.xelement.sw_p)=1.93 v(xdut.xch2.xelement.sw_n)=1.93
.nodeset  v(iref3)=1.16 v(xdut.xch3.xelement.xbias.xref.helper_base)=1.92 v(xdut.xch3.xelement.xbias.xref.bline)=1.12 v(xdut.xch3.xelement.xbias.xref.tap_gilbert)=1.03 v(xdut.xch3.xelement.xbias.xref.tap_front)=0.91 v(xdut.xch3.xelement.vcas)=2.12 v(xdut.xch3.xelement.sel_p)=1.93 v(xdut.xch3.xelement.sel_n)=1.93 v(xdut.xch3.xelement.sw_p)=1.93 v(xdut.xch3.xelement.sw_n)=1.93
