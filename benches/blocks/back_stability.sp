orastep back end: port resistance from 1 to 200 GHz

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

* supply, levels and references
.subckt rails vcc vcas sw_p sw_n sel_on sel_off s_ct vb invert=0
vsup sup 0 dc {vdd}
lbond sup bond 0.5n
rbond bond vcc 0.2
xcbulk vcc bulk_m cap_cmim w=75u l=75u
xcbulk2 vcc bulk_m cap_cmim w=75u l=75u
xcbulk3 vcc bulk_m cap_cmim w=75u l=75u
xrbulk bulk_m 0 0 rsil w=20u l=6u
xclocal1 vcc 0 cap_cmim w=36u l=36u
xclocal2 vcc 0 cap_cmim w=36u l=36u
xvcas vcas vcc 0 level on=1
xsw_p sw_p vcc 0 level on={invert}
xsw_n sw_n vcc 0 level on={1 - invert}
xsel_on sel_on vcc 0 level on=1
xsel_off sel_off vcc 0 level on=0
xcsel1 sel_on 0 cap_cmim w=10u l=10u
xcsel2 sel_off 0 cap_cmim w=10u l=10u
xref_buf s_ct vcc 0 bias_ref iref=1.125m nx=1 wre=1u lre=29.9u lbc=61.3u
xref_gil vb vcc 0 bias_ref iref=1m nx=1 wre=1u lre=20.8u lbc=115.1u
.ends rails

* selector fixture
.subckt selector p_in vcc sel_on sel_off
isel_i emit_i 0 dc 4.5m
isel_q emit_q 0 dc 4.5m
xqs1 p_in sel_on emit_i 0 npn13G2 Nx=4
xqs2 vcc sel_off emit_i 0 npn13G2 Nx=4
xqs3 p_in sel_off emit_q 0 npn13G2 Nx=4
xqs4 vcc sel_on emit_q 0 npn13G2 Nx=4
.ends selector

* gilbert output load
.subckt driver_load out_p out_n vcc
xlg_p vcc out_p inductor l=235p
xlg_n vcc out_n inductor l=235p
xdc_p out_p load_p cap_cmim w=26u l=26u
xdc_n out_n load_n cap_cmim w=26u l=26u
rload_p load_p 0 50
rload_n load_n 0 50
.ends driver_load

* test current, +1 into a and -1 into b for the differential mode, +1 into each for the common mode
.subckt probe a b dm=1
ita 0 a dc 0 ac 1
itb 0 b dc 0 ac {dm > 0.5 ? -1 : 1}
.ends probe

* balun primary with the whole back end behind it
.subckt balun_in invert=0
xr vcc vcas sw_p sw_n sel_on sel_off s_ct vb rails invert={invert}
ita 0 p_in dc 0 ac 1
lfeed vcc p_ret 1u
xbal p_in p_ret s_p s_n s_ct balun
xcret p_ret 0 cap_cmim w=36u l=36u
xbuf s_p s_n buf_p buf_n vcas vcc 0 diff_buffer
xlb_p vcc buf_p inductor l=31p
xlb_n vcc buf_n inductor l=31p
xgil buf_p buf_n out_p out_n sw_p sw_n vb vcc 0 gilbert
xload out_p out_n vcc driver_load
.ends balun_in

* diff_buffer input, fed through a bias tee
.subckt buffer_in dm=1
xr vcc vcas sw_p sw_n sel_on sel_off s_ct vb rails
lfeed_p s_ct in_p 1u
lfeed_n s_ct in_n 1u
xprobe in_p in_n probe dm={dm}
xbuf in_p in_n buf_p buf_n vcas vcc 0 diff_buffer
xlb_p vcc buf_p inductor l=31p
xlb_n vcc buf_n inductor l=31p
xgil buf_p buf_n out_p out_n sw_p sw_n vb vcc 0 gilbert
xload out_p out_n vcc driver_load
.ends buffer_in

* diff_buffer output, fed through a bias tee
.subckt buffer_out dm=1
xr vcc vcas sw_p sw_n sel_on sel_off s_ct vb rails
xsel p_in vcc sel_on sel_off selector
xbal p_in vcc s_p s_n s_ct balun
xbuf s_p s_n buf_p buf_n vcas vcc 0 diff_buffer
lfeed_p vcc buf_p 1u
lfeed_n vcc buf_n 1u
xprobe buf_p buf_n probe dm={dm}
.ends buffer_out

* gilbert input, dc-blocked inside the cell
.subckt gilbert_in dm=1 invert=0
xr vcc vcas sw_p sw_n sel_on sel_off s_ct vb rails invert={invert}
lfeed_p vcc in_p 1u
lfeed_n vcc in_n 1u
xprobe in_p in_n probe dm={dm}
xgil in_p in_n out_p out_n sw_p sw_n vb vcc 0 gilbert
xload out_p out_n vcc driver_load
.ends gilbert_in

* gilbert output, fed through a bias tee
.subckt gilbert_out dm=1 invert=0
xr vcc vcas sw_p sw_n sel_on sel_off s_ct vb rails invert={invert}
xsel p_in vcc sel_on sel_off selector
xbal p_in vcc s_p s_n s_ct balun
xbuf s_p s_n buf_p buf_n vcas vcc 0 diff_buffer
xlb_p vcc buf_p inductor l=31p
xlb_n vcc buf_n inductor l=31p
xgil buf_p buf_n out_p out_n sw_p sw_n vb vcc 0 gilbert
lfeed_p vcc out_p 1u
lfeed_n vcc out_n 1u
xprobe out_p out_n probe dm={dm}
.ends gilbert_out

* harnesses
xbal_in balun_in
xbuf_in_dm buffer_in dm=1
xbuf_in_cm buffer_in dm=0
xbuf_out_dm buffer_out dm=1
xbuf_out_cm buffer_out dm=0
xgil_in_dm gilbert_in dm=1 invert=0
xgil_in_cm gilbert_in dm=0 invert=0
xgil_in_dm_x gilbert_in dm=1 invert=1
xgil_in_cm_x gilbert_in dm=0 invert=1
xgil_out_dm gilbert_out dm=1 invert=0
xgil_out_cm gilbert_out dm=0 invert=0
xgil_out_dm_x gilbert_out dm=1 invert=1
xgil_out_cm_x gilbert_out dm=0 invert=1

.control
op
ac dec 40 1e9 200e9

let r = real(v(xbal_in.p_in))
let re_min_balun_in_ohm = vecmin(r)
echo "re_min_balun_in_ohm = $&re_min_balun_in_ohm"

let r = real(v(xbuf_in_dm.in_p) - v(xbuf_in_dm.in_n))
let re_min_buffer_in_dm_ohm = vecmin(r)
echo "re_min_buffer_in_dm_ohm = $&re_min_buffer_in_dm_ohm"
let r = real(v(xbuf_in_cm.in_p) + v(xbuf_in_cm.in_n))
let re_min_buffer_in_cm_ohm = vecmin(r)
echo "re_min_buffer_in_cm_ohm = $&re_min_buffer_in_cm_ohm"
let r = real(v(xbuf_out_dm.buf_p) - v(xbuf_out_dm.buf_n))
let re_min_buffer_out_dm_ohm = vecmin(r)
echo "re_min_buffer_out_dm_ohm = $&re_min_buffer_out_dm_ohm"
let r = real(v(xbuf_out_cm.buf_p) + v(xbuf_out_cm.buf_n))
let re_min_buffer_out_cm_ohm = vecmin(r)
echo "re_min_buffer_out_cm_ohm = $&re_min_buffer_out_cm_ohm"

let r = real(v(xgil_in_dm.in_p) - v(xgil_in_dm.in_n))
let r2 = real(v(xgil_in_dm_x.in_p) - v(xgil_in_dm_x.in_n))
let re_min_gilbert_in_dm_ohm = min(vecmin(r), vecmin(r2))
echo "re_min_gilbert_in_dm_ohm = $&re_min_gilbert_in_dm_ohm"
let r = real(v(xgil_in_cm.in_p) + v(xgil_in_cm.in_n))
let r2 = real(v(xgil_in_cm_x.in_p) + v(xgil_in_cm_x.in_n))
let re_min_gilbert_in_cm_ohm = min(vecmin(r), vecmin(r2))
echo "re_min_gilbert_in_cm_ohm = $&re_min_gilbert_in_cm_ohm"
let r = real(v(xgil_out_dm.out_p) - v(xgil_out_dm.out_n))
let r2 = real(v(xgil_out_dm_x.out_p) - v(xgil_out_dm_x.out_n))
let re_min_gilbert_out_dm_ohm = min(vecmin(r), vecmin(r2))
echo "re_min_gilbert_out_dm_ohm = $&re_min_gilbert_out_dm_ohm"
let r = real(v(xgil_out_cm.out_p) + v(xgil_out_cm.out_n))
let r2 = real(v(xgil_out_cm_x.out_p) + v(xgil_out_cm_x.out_n))
let re_min_gilbert_out_cm_ohm = min(vecmin(r), vecmin(r2))
echo "re_min_gilbert_out_cm_ohm = $&re_min_gilbert_out_cm_ohm"
.endc
.end
