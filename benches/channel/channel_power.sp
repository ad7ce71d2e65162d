orastep channel output power at 110 GHz, stepped tone, four states

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/driver_reference.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/antenna_load.inc

* design under test
.include $ROOT/cells/channel.spice
.include $ROOT/cells/element.spice
.include $ROOT/cells/driver.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/channel/nodeset.inc
xdut rf_in ant_p ant_n sel_q invert enable_n iref iref_drv vcc vddd 0 channel

* peak emf of a 50 ohm source with the given available power
.func emf(dbm) {sqrt(0.4 * pwr(10, dbm / 10))}

* tone levels (measure/channel.py), -40 dBm to 0.3 ns, then -34 to -6 dBm in steps of 0.2 ns with 50 ps ramps
vlevel tone_level 0 pwl(0 0 0.1n {emf(-40)} 0.3n {emf(-40)}
+ 0.35n {emf(-34)} 0.5n {emf(-34)} 0.55n {emf(-28)} 0.7n {emf(-28)} 0.75n {emf(-24)} 0.9n {emf(-24)}
+ 0.95n {emf(-20)} 1.1n {emf(-20)} 1.15n {emf(-17)} 1.3n {emf(-17)} 1.35n {emf(-15)} 1.5n {emf(-15)}
+ 1.55n {emf(-12)} 1.7n {emf(-12)} 1.75n {emf(-9)} 1.9n {emf(-9)} 1.95n {emf(-6)} 2.1n {emf(-6)})
btone tone_emf 0 v = v(tone_level) * sin(6.911503837898e+11 * time)
* a 1 V ac emf in series for the small-signal gain; 0 V in the transient
vsmall tone_emf small_emf dc 0 ac 1
rsrc small_emf rf_in 50

* antenna feed, 50 ohm a side behind the dc blocks
rload_p ant_load_p 0 50
rload_n ant_load_n 0 50

* klu, reltol 3e-4 and a 0.3 ps step read pout within 0.02 dB and each state's phase within 0.3 deg of
* the default solver at 1e-4 and 0.25 ps at tt, in a quarter of the time
.options method=gear reltol=3e-4 klu
.control
* reset before each state, because an operating point started from the last transient's end
* leaves the element's differential buffer all to one side
foreach state 0 1 2 3
  reset
  save v(tone_emf) v(ant_load_p) v(ant_load_n)
  let vddd_level = @vddd_src[dc]
  let sel_level = vddd_level * ($state % 2)
  let inv_level = vddd_level * floor($state / 2)
  alter vsel dc = sel_level
  alter vinv dc = inv_level
  * small-signal transducer gain into 100 ohm: 2 |vd|^2 for a 1 V emf
  ac lin 1 110e9 110e9
  let small_gain = db(v(ant_load_p) - v(ant_load_n)) + 10 * log10(2)
  echo "small_signal_gain_s{$state}_db = $&small_gain"
  tran 0.3p 2.1n 0 0.3p
  set file = channel_power_state{$state}.txt
  wrdata $file v(tone_emf) v(ant_load_p,ant_load_n)
  rusage trantime tranpoints
end
.endc
.end
