orastep model block: differential buffer, driven from the balun

.include $ROOT/model/decks/fixture.inc

* source: the balun, with injection at each input
xsource_balun sel_out bal_src_p bal_src_n vb_balun vcc_front 0 balun_network
vinject_p bal_src_p bal_p dc 0 ac 0
vinject_n bal_src_n bal_n dc 0 ac 0

* differential buffer, loaded by the gilbert cell
xdiff_stage bal_p bal_n diff_p diff_n vcas vcc_core 0 diff_stage
xload_gilbert diff_p diff_n out_p out_n sw_p sw_n vb_gilbert vcc_core vcc_out 0 gilbert_stage
.include $ROOT/benches/harness/driver_load.inc
rload_p load_p 0 50
rload_n load_n 0 50

.control
* differential, then common-mode drive
alter vinject_p acmag = 0.5
alter vinject_n acmag = -0.5
ac lin 11 105e9 115e9
wrdata diff_buffer_dm.txt v(bal_p) v(bal_n) v(diff_p) v(diff_n)
alter vinject_n acmag = 0.5
ac lin 11 105e9 115e9
wrdata diff_buffer_cm.txt v(bal_p) v(bal_n) v(diff_p) v(diff_n)
alter vinject_p acmag = 0
alter vinject_n acmag = 0

* noise across the outputs, one frequency a run
foreach ghz 105 106 107 108 109 110 111 112 113 114 115
  let hertz = $ghz * 1e9
  noise v(diff_p, diff_n) vinject_p lin 1 $&hertz $&hertz 1
  print all > diff_buffer_noise_{$ghz}.txt
end
.endc
.end
