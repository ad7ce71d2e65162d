orastep input 1 dB compression at 110 GHz, stepped tone

* harness
.include $ROOT/benches/harness/supplies.inc
.include $ROOT/benches/harness/static_control.inc
.include $ROOT/benches/harness/driver_load.inc

* design under test
.include $ROOT/cells/element.spice
.include $ROOT/benches/element/leaf_cells.inc
.include $ROOT/benches/element/nodeset.inc
xdut rf_in out_p out_n sel_q invert enable_n iref vcc vddd 0 element

* peak emf of a 50 ohm source with the given available power
.func emf(dbm) {sqrt(0.4 * pwr(10, dbm / 10))}

* tone levels, -40 dBm to 0.3 ns, then -30 to -6 dBm in 3 dB steps of 0.2 ns with 50 ps ramps
vlevel tone_level 0 pwl(0 0 0.1n {emf(-40)} 0.3n {emf(-40)}
+ 0.35n {emf(-30)} 0.5n {emf(-30)} 0.55n {emf(-27)} 0.7n {emf(-27)} 0.75n {emf(-24)} 0.9n {emf(-24)}
+ 0.95n {emf(-21)} 1.1n {emf(-21)} 1.15n {emf(-18)} 1.3n {emf(-18)} 1.35n {emf(-15)} 1.5n {emf(-15)}
+ 1.55n {emf(-12)} 1.7n {emf(-12)} 1.75n {emf(-9)} 1.9n {emf(-9)} 1.95n {emf(-6)} 2.1n {emf(-6)})
btone tone_emf 0 v = v(tone_level) * sin(6.911503837898e+11 * time)
rsrc tone_emf rf_in 50

* driver input, 50 ohm a side behind the dc blocks
rload_p load_p 0 50
rload_n load_n 0 50

* the step is held at 0.125 ps, because the free step weighs its error against the large bias
* charges, which errs most at the reference level and read 0.9 dB less compression at -15 dBm
* the default solver, as klu found no operating point at ss_hot
.options method=gear reltol=1e-4
.control
* reset before each state, because an operating point started from the last transient's end
* leaves the differential buffer all to one side
foreach state 0 3
  reset
  save v(tone_emf) v(load_p) v(load_n)
  let vddd_level = @vddd_src[dc]
  let sel_level = vddd_level * ($state % 2)
  let inv_level = vddd_level * floor($state / 2)
  alter vsel dc = sel_level
  alter vinv dc = inv_level
  tran 0.125p 2.1n 0 0.125p
  set file = compression_state{$state}.txt
  wrdata $file v(tone_emf) v(load_p,load_n)
  rusage trantime
end
.endc
.end
