front end, rf_in to the selector output, both states
* rppd dividers give 0.78 and 0.66 of vcc from 300 ohm, and state 1 raises sel_p
.param state=0
.param on_top={state==1 ? 2.69u : 3.23u} on_bottom={state==1 ? 10.22u : 6.52u}
.param off_top={state==1 ? 3.23u : 2.69u} off_bottom={state==1 ? 6.52u : 10.22u}

* supply and bond
vsupply supply 0 dc {vdd}
lbond supply bond 0.5n
rbond bond vcc 0.2
xc_dec vcc dec cap_cmim w=115u l=115u
xr_dec dec 0 0 rsil w=10u l=3u

* bias reference, one for both buffers
iref vcc ref_a dc 1.125m
xq_ref ref_a ref_b ref_e 0 npn13G2 Nx=1 ; same density as the buffers, ratio 4 each
xr_ref_e ref_e 0 0 rsil w=1.5u l=3u ; four times the buffer emitter resistor
xr_ref_c ref_a ref_b 0 rppd w=1u l=70.5u ; base current drop of the bias line, scaled by 4
xr_line ref_a vb 0 rppd w=1u l=7.42u
xc_line vb 0 cap_cmim w=20u l=20u

* select levels
xr_p_top vcc sel_p 0 rppd w=2u l={on_top}
xr_p_bottom sel_p 0 0 rppd w=2u l={on_bottom}
xr_n_top vcc sel_n 0 rppd w=2u l={off_top}
xr_n_bottom sel_n 0 0 rppd w=2u l={off_bottom}

* rf source
vrf rf_in 0 dc 0 ac 1 portnum 1 z0 50

* design under test
xrccr rf_in out_i out_q vb 0 rccr_quadrature
vinject out_q base_q dc 0 ac 0
xbuffer_i out_i col_i vb 0 ce_buffer
xbuffer_q base_q col_q vb 0 ce_buffer
vsense_i col_i in_i dc 0
vsense_q col_q in_q dc 0
xselector in_i in_q out dump sel_p sel_n 0 quad_selector

* dump and load
xr_dump vcc dump 0 rsil w=6u l=8u
xc_dump dump 0 cap_cmim w=30u l=30u
xl_feed vcc out inductor l=120p
xc_out out load cap_cmim w=25u l=25u
vload load 0 dc 0 ac 0 portnum 2 z0 50

.control
set units=degrees
foreach s 0 1
  alterparam state=$s
  reset

  * bias
  op
  let ic_i = -1000*i(vsense_i)
  let ic_q = -1000*i(vsense_q)
  echo "q{$s}_ic_i_ma = $&ic_i"
  echo "q{$s}_ic_q_ma = $&ic_q"
  let vce_buffer_i = v(in_i) - v(xbuffer_i.e)
  let vce_buffer_q = v(in_q) - v(xbuffer_q.e)
  let vce_out_i = v(out) - v(in_i)
  let vce_dump_i = v(dump) - v(in_i)
  let vce_out_q = v(out) - v(in_q)
  let vce_dump_q = v(dump) - v(in_q)
  echo "q{$s}_vce_buffer_i_v = $&vce_buffer_i"
  echo "q{$s}_vce_buffer_q_v = $&vce_buffer_q"
  echo "q{$s}_vce_out_i_v = $&vce_out_i"
  echo "q{$s}_vce_dump_i_v = $&vce_dump_i"
  echo "q{$s}_vce_out_q_v = $&vce_out_q"
  echo "q{$s}_vce_dump_q_v = $&vce_dump_q"

  * match over the band
  sp lin 21 105e9 115e9
  let s11 = vecmax(db(S_1_1))
  echo "q{$s}_s11_max_db = $&s11"

  * stability of the two-port
  sp lin 200 1e9 200e9
  let delta = S_1_1*S_2_2 - S_1_2*S_2_1
  let k = (1 - mag(S_1_1)*mag(S_1_1) - mag(S_2_2)*mag(S_2_2) + mag(delta)*mag(delta))/(2*mag(S_1_2*S_2_1))
  let kmin = vecmin(k)
  let dmax = vecmax(mag(delta))
  echo "q{$s}_k_min = $&kmin"
  echo "q{$s}_delta_max = $&dmax"

  * paths at 110 ghz
  * a second run drives the q buffer base alone, so the load voltage splits into its i and q parts
  ac lin 1 110e9 110e9
  let vi1 = v(out_i)
  let vq1 = v(base_q)
  let vl1 = v(load)
  set first = $curplot
  alter vrf acmag = 0
  alter vinject acmag = 1
  ac lin 1 110e9 110e9
  let vi2 = v(out_i)
  let vq2 = v(base_q)
  let vl2 = v(load)
  let vi1 = {$first}.vi1
  let vq1 = {$first}.vq1
  let vl1 = {$first}.vl1
  alter vrf acmag = 1
  alter vinject acmag = 0
  let det = vi1*vq2 - vi2*vq1
  let path_i = 2*vi1*(vl1*vq2 - vl2*vq1)/det
  let path_q = 2*vq1*(vi1*vl2 - vi2*vl1)/det
  let total = 2*vl1
  if $s = 0
    let selected = path_i
    let leak = path_q
  else
    let selected = path_q
    let leak = path_i
  end
  let sel_db = db(selected)
  let sel_deg = ph(selected)
  let leak_db = db(leak)
  let leak_deg = ph(leak)
  let total_db = db(total)
  let total_deg = ph(total)
  echo "q{$s}_selected_db = $&sel_db"
  echo "q{$s}_selected_deg = $&sel_deg"
  echo "q{$s}_leak_db = $&leak_db"
  echo "q{$s}_leak_deg = $&leak_deg"
  echo "q{$s}_gain_db = $&total_db"
  echo "q{$s}_phase_deg = $&total_deg"
  if $s = 0
    set paths0 = $curplot
  end
end

* quadrature, state 1 against state 0
let iq_phase = ph(selected/{$paths0}.selected)
let iq_ratio = db(selected/{$paths0}.selected)
let step = ph(total/{$paths0}.total)
echo "iq_phase_deg = $&iq_phase"
echo "iq_ratio_db = $&iq_ratio"
echo "step_phase_deg = $&step"
.endc
.end
