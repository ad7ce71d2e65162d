orastep model block: balun, driven by a current at the primary

.include $ROOT/model/decks/fixture.inc

* drive
iin 0 drive dc 0 ac 1
vsense drive sel_out dc 0

* balun, loaded by the differential buffer
xbalun_network sel_out bal_p bal_n vb_balun vcc_front 0 balun_network
xload_diff bal_p bal_n diff_p diff_n vcas vcc_core 0 diff_stage

.control
ac lin 11 105e9 115e9
wrdata balun.txt i(vsense) v(bal_p) v(bal_n)

* noise across the secondary, one frequency a run
foreach ghz 105 106 107 108 109 110 111 112 113 114 115
  let hertz = $ghz * 1e9
  noise v(bal_p, bal_n) iin lin 1 $&hertz $&hertz 1
  print all > balun_noise_{$ghz}.txt
end
.endc
.end
