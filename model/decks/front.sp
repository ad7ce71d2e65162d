orastep model block: quadrature network, buffers and selector

.include $ROOT/model/decks/fixture.inc

* source
vrf src 0 dc 0 ac 1
rsrc src rf_in 50

* input line and quadrature, then the buffers and selector, with injection at each buffer base
xsplit rf_in quad_i quad_q vb_front 0 element_split
vinject_i quad_i base_i dc 0 ac 0
vinject_q quad_q base_q dc 0 ac 0
xsteer base_i base_q sel_drive vb_front vcc_front sel_p sel_n 0 element_steer
vsense sel_drive sel_out dc 0

* load: the balun and the differential buffer
xload_balun sel_out bal_p bal_n vb_balun vcc_front 0 balun_network
xload_diff bal_p bal_n diff_p diff_n vcas vcc_core 0 diff_stage

.control
let vddd_level = @vddd_src[dc]
foreach sel 0 1
  let sel_level = vddd_level * $sel
  alter vsel dc = sel_level

  * from the source, then from each buffer base alone
  ac lin 11 105e9 115e9
  wrdata front_sel{$sel}_source.txt v(base_i) v(base_q) i(vsense) v(sel_out)
  alter vrf acmag = 0
  alter vinject_i acmag = 1
  ac lin 11 105e9 115e9
  wrdata front_sel{$sel}_base_i.txt v(base_i) v(base_q) i(vsense) v(sel_out)
  alter vinject_i acmag = 0
  alter vinject_q acmag = 1
  ac lin 11 105e9 115e9
  wrdata front_sel{$sel}_base_q.txt v(base_i) v(base_q) i(vsense) v(sel_out)
  alter vinject_q acmag = 0
  alter vrf acmag = 1

  * noise at the selector output, one frequency a run
  foreach ghz 105 106 107 108 109 110 111 112 113 114 115
    let hertz = $ghz * 1e9
    noise v(sel_out) vrf lin 1 $&hertz $&hertz 1
    print all > front_sel{$sel}_noise_{$ghz}.txt
  end
end
.endc
.end
