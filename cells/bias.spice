.subckt bias iref enable vddd vcc gnd vb_front vb_balun vb_gilbert vb_switch vcas

* master and beta helper
* the master is one emitter of the differential buffer's pair with eight times its shared
* tail resistor, so bline is that pair's bias; the other stages take taps of a chain below it
xq_master iref bline_base master_e gnd npn13G2 Nx=1 ; 1.125 mA from iref
xr_master master_e gnd gnd rsil w=1.25u l=31.5u ; 180 ohm, 0.2 V
xr_master_base bline bline_base gnd rppd w=1u l=3.5u ; base-current match of the diff pair
xq_helper vcc iref bline gnd npn13G2 Nx=1
xc_bline bline gnd cap_cmim w=20u l=20u

* tap chain
* a copy of the master draws iref down a resistor string, so each tap sits a fixed drop
* below bline that tracks the emitter resistors
xr_tap_gilbert bline tap_gilbert gnd rsil w=2u l=11.9u ; 44 ohm, gilbert sinks run 0.15 V
xr_tap_front tap_gilbert tap_front gnd rsil w=2u l=29.9u ; 107 ohm, buffers run 22 mV
xq_chain tap_front bline_base chain_e gnd npn13G2 Nx=1
xr_chain chain_e gnd gnd rsil w=1.25u l=31.5u
xc_tap_gilbert tap_gilbert gnd cap_cmim w=10u l=10u
xc_tap_front tap_front gnd cap_cmim w=10u l=10u

* disable
* enable low switches in a copy of the master eight times its size, which shares iref with it
* and leaves every stage near 11% of its current, so no stack's middle node floats up towards vcc
xq_share iref bline_base share_e gnd npn13G2 Nx=8 ; takes 8/9 of iref while disabled
xr_share share_e share_sw gnd rsil w=10u l=30u
xq_share_sw share_sw share_b gnd gnd npn13G2 Nx=4

* enable decoder
* a pair with a resistive tail, so no device saturates and nothing depends on the bias it gates;
* inputs shifted up from vcc as in the switch drivers
xr_en_top vcc en_a gnd rppd w=1u l=12.4u ; 3.2 kohm, weight 0.62 of vcc
xr_en_in enable en_a gnd rppd w=1u l=30.8u ; 8 kohm, weight 0.25 of enable
xr_en_bot en_a gnd gnd rppd w=1u l=59.2u ; 15.4 kohm
xr_en_ref_top vcc en_r gnd rppd w=1u l=12.4u
xr_en_ref_vddd vddd en_r gnd rppd w=1u l=61.5u ; 16 kohm, weight 0.125 of vddd, mid-swing
xr_en_ref_bot en_r gnd gnd rppd w=1u l=30.2u ; 7.84 kohm
xq_en dec en_a en_tail gnd npn13G2 Nx=1
xq_en_ref vcc en_r en_tail gnd npn13G2 Nx=1
xr_en_tail en_tail gnd gnd rppd w=1u l=15.3u ; 4 kohm, about 0.25 mA
xr_dec vcc dec gnd rppd w=1u l=12.6u ; 3.3 kohm, 0.85 V below vcc when enabled
xr_dec_top dec share_b gnd rppd w=1u l=250u ; 64 kohm
xr_dec_bot share_b gnd gnd rppd w=1u l=140u ; 36 kohm, 0.36 of dec, light saturation only

* stage outputs
xr_front tap_front vb_front gnd rppd w=2u l=1.4u ; 200 ohm
xr_balun bline vb_balun gnd rppd w=2u l=1.4u
xr_gilbert tap_gilbert vb_gilbert gnd rppd w=2u l=1.4u
xr_switch tap_front vb_switch gnd rppd w=1u l=7.4u ; 2 kohm

* cascode level
* a divider that enable does not switch, 0.81 vcc like the switch drivers' idle level
xr_cas_top vcc vcas gnd rppd w=1u l=7.5u ; 2 kohm
xr_cas_bot vcas gnd gnd rppd w=1u l=33u ; 8.5 kohm
xc_cas vcas gnd cap_cmim w=10u l=10u

.ends bias
