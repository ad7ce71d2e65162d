* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc

* the element's grid, bias and switch drivers, with its own netlist
.include $ROOT/cells/element.spice
xgrid vcc vddd vcc_front vcc_core vcc_out 0 element_grid
xbias iref enable_n sel_q invert vcc vddd vb_front vb_balun vb_gilbert vcas sel_p sel_n sw_p sw_n 0
+ element_bias
.nodeset v(iref)=1.16 v(xbias.xref.helper_base)=1.92 v(xbias.xref.bline)=1.12
+ v(xbias.xref.tap_gilbert)=1.03 v(xbias.xref.tap_front)=0.91 v(vcas)=2.12
+ v(sel_p)=1.93 v(sel_n)=1.93 v(sw_p)=1.93 v(sw_n)=1.93
