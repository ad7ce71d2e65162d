orastep back end: balun, diff_buffer and gilbert at 110 GHz

* bias reference fixture
.subckt bias_ref out vcc gnd iref=0.5m nx=1 wre=0.5u lre=20u lbc=100u
iref vcc ref_c dc {iref}
xq ref_c ref_b ref_e gnd npn13G2 Nx={nx}
xrbc ref_c ref_b gnd rppd w=1u l={lbc} ; carries the base current, to cancel the pair's drop in the series resistor
xre ref_e gnd gnd rsil w={wre} l={lre}
xrs ref_c out gnd rppd w=1u l=7.42u ; 2 k
xcs out gnd cap_cmim w=26u l=26u ; 1 pF at the block
.ends bias_ref

* switch level fixture, 300 ohm
.subckt level out vcc gnd on=1
xrt vcc out gnd rppd w=2u l={on > 0.5 ? 2.69u : 3.23u}
xrb out gnd gnd rppd w=2u l={on > 0.5 ? 10.22u : 6.52u}
.ends level

.subckt back_chain drive=1 cm=0 invert=0 lbuf=31p lgil=235p
* supply and decoupling
vsup sup 0 dc {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2
xcbulk vcc bulk_m cap_cmim w=75u l=75u ; 8.4 pF
xcbulk2 vcc bulk_m cap_cmim w=75u l=75u
xcbulk3 vcc bulk_m cap_cmim w=75u l=75u
xrbulk bulk_m 0 0 rsil w=20u l=6u ; damping, 2.5 ohm
xclocal1 vcc 0 cap_cmim w=36u l=36u ; 2 pF
xclocal2 vcc 0 cap_cmim w=36u l=36u

* selector fixture
xsel_on sel_on vcc 0 level on=1
xsel_off sel_off vcc 0 level on=0
xcsel1 sel_on 0 cap_cmim w=10u l=10u
xcsel2 sel_off 0 cap_cmim w=10u l=10u
isel_i emit_i 0 dc 4.5m ac {drive}
isel_q emit_q 0 dc 4.5m
xqs1 p_in sel_on emit_i 0 npn13G2 Nx=4
xqs2 vcc sel_off emit_i 0 npn13G2 Nx=4
xqs3 p_in sel_off emit_q 0 npn13G2 Nx=4
xqs4 vcc sel_on emit_q 0 npn13G2 Nx=4

* balun
xbal p_in vcc s_p s_n s_ct balun
xref_buf ct_ref vcc 0 bias_ref iref=1.125m nx=1 wre=1u lre=29.9u lbc=61.3u
vcm s_ct ct_ref dc 0 ac {cm}

* diff_buffer
xvcas vcas vcc 0 level on=1
xbuf s_p s_n buf_p buf_n vcas vcc 0 diff_buffer
vmb_p vcc lbuf_p 0
vmb_n vcc lbuf_n 0
xlb_p lbuf_p buf_p inductor l={lbuf}
xlb_n lbuf_n buf_n inductor l={lbuf}

* gilbert
xsw_p sw_p vcc 0 level on={invert}
xsw_n sw_n vcc 0 level on={1 - invert}
xref_gil vb vcc 0 bias_ref iref=1m nx=1 wre=1u lre=20.8u lbc=115.1u
xgil buf_p buf_n out_p out_n sw_p sw_n vb vcc 0 gilbert
vmg_p vcc lgil_p 0
vmg_n vcc lgil_n 0
xlg_p lgil_p out_p inductor l={lgil}
xlg_n lgil_n out_n inductor l={lgil}

* driver input
xdc_p out_p load_p cap_cmim w=26u l=26u
xdc_n out_n load_n cap_cmim w=26u l=26u
rload_p load_p 0 50
rload_n load_n 0 50
.ends back_chain

* design under test
xs back_chain drive=1 cm=0 invert=0
xi back_chain drive=1 cm=0 invert=1
xsc back_chain drive=0 cm=1 invert=0
xic back_chain drive=0 cm=1 invert=1

.control
set units=degrees
op

* branch currents
let i_buf_q1_ma = @q.xs.xbuf.xq1.qnpn13g2[ic]*1e3
let i_buf_q2_ma = @q.xs.xbuf.xq2.qnpn13g2[ic]*1e3
let i_gil_q1_ma = @q.xs.xgil.xq1.qnpn13g2[ic]*1e3
let i_gil_q2_ma = @q.xs.xgil.xq2.qnpn13g2[ic]*1e3
let i_gil_tail_ma = @q.xs.xgil.xq5.qnpn13g2[ic]*1e3
let i_gil_sink_a_ma = @q.xs.xgil.xq6.qnpn13g2[ic]*1e3
let i_gil_sink_b_ma = @q.xs.xgil.xq7.qnpn13g2[ic]*1e3
let i_gil_out_p_ma = i(v.xs.vmg_p)*1e3
let i_gil_out_n_ma = i(v.xs.vmg_n)*1e3
let i_supply_ma = -i(v.xs.vsup)*1e3
let v_s_ct = v(xs.s_ct)
let v_vb = v(xs.vb)
print i_buf_q1_ma i_buf_q2_ma i_gil_q1_ma i_gil_q2_ma i_gil_tail_ma i_gil_sink_a_ma i_gil_sink_b_ma
print i_gil_out_p_ma i_gil_out_n_ma i_supply_ma v_s_ct v_vb

* collector-emitter voltages
let vce_buf_q1 = v(xs.xbuf.col_p) - v(xs.xbuf.tail)
let vce_buf_q3 = v(xs.buf_p) - v(xs.xbuf.col_p)
let vce_gil_q1 = v(xs.xgil.col_p) - v(xs.xgil.emit_p)
let vce_gil_tail = v(xs.xgil.tail) - v(xs.xgil.tail_e)
let vce_gil_sink = v(xs.xgil.quad_a) - v(xs.xgil.sink_a)
let vce_gil_quad = v(xs.out_p) - v(xs.xgil.quad_a)
let vce_sel = v(xs.p_in) - v(xs.emit_i)
echo "vce_buf_q1 = $&vce_buf_q1"
echo "vce_buf_q3 = $&vce_buf_q3"
echo "vce_gil_q1 = $&vce_gil_q1"
echo "vce_gil_tail = $&vce_gil_tail"
echo "vce_gil_sink = $&vce_gil_sink"
echo "vce_gil_quad = $&vce_gil_quad"
echo "vce_sel_fixture = $&vce_sel"

* small signal at 110 GHz
ac lin 1 110e9 110e9

let bal_amp = db(v(xs.s_p)/v(xs.s_n))
let bal_ph = ph(-v(xs.s_p)/v(xs.s_n))
let bal_gain = db((v(xs.s_p)-v(xs.s_n))/v(xs.p_in))
echo "balun_gain_db = $&bal_gain"
echo "balun_amp_imbalance_db = $&bal_amp"
echo "balun_phase_imbalance_deg = $&bal_ph"

* mixed mode of a block from a differential and a common-mode run
let bdi_a = v(xs.s_p) - v(xs.s_n)
let bci_a = (v(xs.s_p) + v(xs.s_n))/2
let bdo_a = v(xs.buf_p) - v(xs.buf_n)
let bco_a = (v(xs.buf_p) + v(xs.buf_n))/2
let bdi_c = v(xsc.s_p) - v(xsc.s_n)
let bci_c = (v(xsc.s_p) + v(xsc.s_n))/2
let bdo_c = v(xsc.buf_p) - v(xsc.buf_n)
let bco_c = (v(xsc.buf_p) + v(xsc.buf_n))/2
let det = bdi_a*bci_c - bdi_c*bci_a
let buf_dd = (bdo_a*bci_c - bdo_c*bci_a)/det
let buf_dc = (bdo_c*bdi_a - bdo_a*bdi_c)/det
let buf_cc = (bco_c*bdi_a - bco_a*bdi_c)/det
let diff_buffer_gain_db = db(buf_dd)
echo "diff_buffer_gain_db = $&diff_buffer_gain_db"
let diff_buffer_cm_gain_db = db(buf_cc)
echo "diff_buffer_cm_gain_db = $&diff_buffer_cm_gain_db"
let diff_buffer_cm_to_dm_db = db(buf_dc)
echo "diff_buffer_cm_to_dm_db = $&diff_buffer_cm_to_dm_db"

let gdi_a = v(xs.buf_p) - v(xs.buf_n)
let gci_a = (v(xs.buf_p) + v(xs.buf_n))/2
let gdo_a = v(xs.out_p) - v(xs.out_n)
let gdi_c = v(xsc.buf_p) - v(xsc.buf_n)
let gci_c = (v(xsc.buf_p) + v(xsc.buf_n))/2
let gdo_c = v(xsc.out_p) - v(xsc.out_n)
let det = gdi_a*gci_c - gdi_c*gci_a
let gil_dd_s = (gdo_a*gci_c - gdo_c*gci_a)/det
let gil_dc_s = (gdo_c*gdi_a - gdo_a*gdi_c)/det

let gdi_a = v(xi.buf_p) - v(xi.buf_n)
let gci_a = (v(xi.buf_p) + v(xi.buf_n))/2
let gdo_a = v(xi.out_p) - v(xi.out_n)
let gdi_c = v(xic.buf_p) - v(xic.buf_n)
let gci_c = (v(xic.buf_p) + v(xic.buf_n))/2
let gdo_c = v(xic.out_p) - v(xic.out_n)
let det = gdi_a*gci_c - gdi_c*gci_a
let gil_dd_i = (gdo_a*gci_c - gdo_c*gci_a)/det
let gil_dc_i = (gdo_c*gdi_a - gdo_a*gdi_c)/det

let gil_step_err = ph(-gil_dd_i/gil_dd_s)
let gil_pol_diff = db(gil_dd_i/gil_dd_s)
let gil_leak = max(db(gil_dc_s/gil_dd_s), db(gil_dc_i/gil_dd_i))
let gilbert_gain_straight_db = db(gil_dd_s)
echo "gilbert_gain_straight_db = $&gilbert_gain_straight_db"
let gilbert_gain_crossed_db = db(gil_dd_i)
echo "gilbert_gain_crossed_db = $&gilbert_gain_crossed_db"
echo "gilbert_step_error_deg = $&gil_step_err"
echo "gilbert_polarity_diff_db = $&gil_pol_diff"
echo "gilbert_cm_leak_db = $&gil_leak"

let chain_s = (v(xs.out_p) - v(xs.out_n))/v(xs.p_in)
let chain_i = (v(xi.out_p) - v(xi.out_n))/v(xi.p_in)
let chain_gain_straight_db = db(chain_s)
echo "chain_gain_straight_db = $&chain_gain_straight_db"
let chain_gain_crossed_db = db(chain_i)
echo "chain_gain_crossed_db = $&chain_gain_crossed_db"
let zt = (v(xs.out_p) - v(xs.out_n))/1
let chain_transimpedance_db_ohm = db(zt)
echo "chain_transimpedance_db_ohm = $&chain_transimpedance_db_ohm"
.endc
.end
