selector isolation, two ce buffers into the balun stand-in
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

* base feeds as in the quadrature network
xr_bias_i vb feed_i 0 rppd w=1u l=2u
xr_bias_q vb feed_q 0 rppd w=1u l=2u
xc_feed_i feed_i 0 cap_cmim w=40u l=40u
xc_feed_q feed_q 0 cap_cmim w=40u l=40u
xl_i feed_i base_i inductor l=50p
xl_q feed_q base_q inductor l=50p

* select levels
xr_p_top vcc sel_p 0 rppd w=2u l={on_top}
xr_p_bottom sel_p 0 0 rppd w=2u l={on_bottom}
xr_n_top vcc sel_n 0 rppd w=2u l={off_top}
xr_n_bottom sel_n 0 0 rppd w=2u l={off_bottom}

* sources, 50 ohm
vdrive_i drive_i 0 dc 0 ac 1
rsource_i drive_i src_i 50
xc_src_i src_i base_i cap_cmim w=20u l=20u
vdrive_q drive_q 0 dc 0 ac 0
rsource_q drive_q src_q 50
xc_src_q src_q base_q cap_cmim w=20u l=20u

* design under test
xbuffer_i base_i col_i vb 0 ce_buffer
xbuffer_q base_q col_q vb 0 ce_buffer
xselector col_i col_q out dump sel_p sel_n 0 quad_selector

* dump and load
xr_dump vcc dump 0 rsil w=6u l=8u
xc_dump dump 0 cap_cmim w=30u l=30u
xl_feed vcc out inductor l=120p
xc_out out load cap_cmim w=25u l=25u
rload load 0 50

.control
set units=degrees
let isolation = 1000
foreach s 0 1
  alterparam state=$s
  reset

  * i buffer driven
  ac lin 21 105e9 115e9
  let gain_i = v(load)/v(base_i)
  set drive_i_plot = $curplot

  * q buffer driven
  alter vdrive_i acmag = 0
  alter vdrive_q acmag = 1
  ac lin 21 105e9 115e9
  let gain_q = v(load)/v(base_q)
  let gain_i = {$drive_i_plot}.gain_i
  alter vdrive_i acmag = 1
  alter vdrive_q acmag = 0

  if $s = 0
    let selected = gain_i
    let leak = gain_q
  else
    let selected = gain_q
    let leak = gain_i
  end
  let sel_db = db(selected[10])
  let sel_deg = ph(selected[10])
  let leak_db = db(leak[10])
  let leak_deg = ph(leak[10])
  echo "sel_q{$s}_selected_db = $&sel_db"
  echo "sel_q{$s}_selected_deg = $&sel_deg"
  echo "sel_q{$s}_leak_db = $&leak_db"
  echo "sel_q{$s}_leak_deg = $&leak_deg"
  let worst = vecmin(db(selected) - db(leak))
  echo "sel_q{$s}_isolation_db = $&worst"
  if worst < isolation
    let isolation = worst
  end
  setplot const
end
echo "isolation_min_db = $&isolation"
.endc
.end
