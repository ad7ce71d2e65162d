.subckt bias iref enable_n vcc gnd vb_front vb_balun vb_gilbert vb_switch vcas

* master and beta helper
* the master is one emitter of the differential buffer's pair with eight times its shared
* tail resistor and four times its own emitter resistor, so bline is that pair's bias; the
* other stages take taps of a chain below it
xr_master_c iref master_c gnd rppd w=2u l=3.6u ; 500 ohm, so the master's vce stays under 1.3 V
xq_master master_c bline_base master_e gnd npn13G2 Nx=1 ; 1.125 mA from iref
xr_master master_e gnd gnd rsil w=1.25u l=37.6u ; 216 ohm, the pair's tail and emitter drops scaled by 4
xr_master_base bline bline_base gnd rppd w=1u l=3.5u ; base-current match of the diff pair
xq_helper helper_c iref bline gnd npn13G2 Nx=1
xq_helper_drop vcc vcc helper_c gnd npn13G2 Nx=8 ; one vbe off the helper's collector keeps its vce under 1.3 V
xc_bline bline gnd cap_cmim w=20u l=20u

* tap chain
* a copy of the master draws iref down a resistor string, so each tap sits a fixed drop
* below bline that tracks the emitter resistors
xr_tap_gilbert bline tap_gilbert gnd rsil w=2u l=21.7u ; 80 ohm, gilbert sinks run 0.15 V
xr_tap_front tap_gilbert tap_front gnd rsil w=2u l=29.9u ; 107 ohm, buffers run 22 mV
xq_chain tap_front bline_base chain_e gnd npn13G2 Nx=1
xr_chain chain_e gnd gnd rsil w=1.25u l=37.6u
xc_tap_gilbert tap_gilbert gnd cap_cmim w=10u l=10u
xc_tap_front tap_front gnd cap_cmim w=10u l=10u

* disable
* enable_n high switches in a copy of the master eight times its size, which shares iref with
* it and leaves every stage at a fraction of its current, so no stack's middle node floats up
* towards vcc
xq_share master_c bline_base share_e gnd npn13G2 Nx=8 ; takes most of iref while disabled
xr_share share_e share_sw gnd rsil w=10u l=30u
xq_share_sw share_sw share_b gnd gnd npn13G2 Nx=4
xr_share_b enable_n share_b gnd rppd w=1u l=250u ; 65 kohm, a few microamps, so the switch only just saturates

* stage outputs
xr_front tap_front vb_front gnd rppd w=2u l=1.4u ; 200 ohm
xr_balun bline vb_balun gnd rppd w=2u l=1.4u
xr_gilbert tap_gilbert vb_gilbert gnd rppd w=2u l=1.4u
xr_switch tap_front vb_switch gnd rppd w=1u l=7.4u ; 2 kohm

* cascode level
* a divider that enable does not switch, 0.83 vcc like the switch drivers' idle level
xr_cas_top vcc vcas gnd rppd w=1u l=7.5u ; 2 kohm
xr_cas_bot vcas gnd gnd rppd w=1u l=37.8u ; 9.8 kohm
xc_cas vcas gnd cap_cmim w=10u l=10u

.ends bias
