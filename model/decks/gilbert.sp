orastep model block: gilbert cell in both polarities, driven from the differential buffer

.include $ROOT/model/decks/fixture.inc

* source: balun and differential buffer, with injection at each gilbert input
xsource_balun sel_out bal_p bal_n vb_balun vcc_front 0 balun_network
xsource_diff bal_p bal_n diff_src_p diff_src_n vcas vcc_core 0 diff_stage
vinject_p diff_src_p diff_p dc 0 ac 0
vinject_n diff_src_n diff_n dc 0 ac 0

* gilbert cell and the driver input
xgilbert_stage diff_p diff_n out_p out_n sw_p sw_n vb_gilbert vcc_core vcc_out 0 gilbert_stage
.include $ROOT/benches/harness/driver_load.inc
rload_p load_p 0 50
rload_n load_n 0 50

.control
let vddd_level = @vddd_src[dc]
foreach invert 0 1
  let inv_level = vddd_level * $invert
  alter vinv dc = inv_level

  * differential, then common-mode drive
  alter vinject_p acmag = 0.5
  alter vinject_n acmag = -0.5
  ac lin 11 105e9 115e9
  wrdata gilbert_inv{$invert}_dm.txt v(diff_p) v(diff_n) v(load_p) v(load_n)
  alter vinject_n acmag = 0.5
  ac lin 11 105e9 115e9
  wrdata gilbert_inv{$invert}_cm.txt v(diff_p) v(diff_n) v(load_p) v(load_n)
  alter vinject_p acmag = 0
  alter vinject_n acmag = 0

  * noise across the load, one frequency a run
  foreach ghz 105 106 107 108 109 110 111 112 113 114 115
    let hertz = $ghz * 1e9
    noise v(load_p, load_n) vinject_p lin 1 $&hertz $&hertz 1
    print all > gilbert_inv{$invert}_noise_{$ghz}.txt
  end
end
.endc
.end
