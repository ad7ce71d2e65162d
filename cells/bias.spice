.subckt bias iref enable_n vcc gnd vb_front vb_balun vb_gilbert vb_switch vcas

* master and beta helper
* the master is one emitter of the differential buffer's pair with eight times its shared
* tail resistor and four times its own emitter resistor, so bline is that pair's bias. the
* other stages take taps of a chain below it. iref enters the master's collector directly,
* and the helper's base sits one diode above it, so the pin stays near bline and leaves the
* reference source about 1 V of vcc
xq_master iref bline_base master_e gnd npn13G2 Nx=1 ; iref plus the shift diode's feed
xr_master master_e gnd gnd rsil w=1.25u l=36.3u ; 207 ohm, 3 % under the pair's scaled drops, for the feed's 25 uA and the master's lower vce
xr_master_base bline bline_base gnd rppd w=1u l=3.5u ; base-current match of the diff pair
xq_helper helper_c helper_base bline gnd npn13G2 Nx=1
xq_helper_drop vcc vcc helper_c gnd npn13G2 Nx=8 ; one vbe off the helper's collector keeps its vce under 1.3 V
xq_shift helper_base helper_base iref gnd npn13G2 Nx=1 ; its vbe cancels the helper's
xr_shift vcc helper_base gnd rppd w=1u l=75u ; 19.3 kohm, 25 uA at tt and 12 uA at ss_cold, which carries the helper's base current to 1.25 times iref
xc_shift helper_base iref cap_cmim w=10u l=10u ; 0.15 pF, bypasses the diode so the loop stays damped
xc_bline bline gnd cap_cmim w=20u l=20u

* tap chain
* a copy of the master draws iref down a resistor string, so each tap sits a fixed drop
* below bline that tracks the emitter resistors
xr_tap_gilbert bline tap_gilbert gnd rsil w=2u l=21.7u ; 80 ohm, gilbert sinks run 0.15 V
xr_tap_front tap_gilbert tap_front gnd rsil w=2u l=29.9u ; 107 ohm, buffers run 22 mV
xq_chain tap_front bline_base chain_e gnd npn13G2 Nx=1
xr_chain chain_e gnd gnd rsil w=1.25u l=37.6u ; 214 ohm, the master's value before the feed, since the chain carries iref alone
xc_tap_gilbert tap_gilbert gnd cap_cmim w=10u l=10u
xc_tap_front tap_front gnd cap_cmim w=10u l=10u

* disable
* enable_n high switches in a copy of the master eight times its size, which shares iref and
* the feed with it and leaves every stage at a fraction of its current, so no stack's middle
* node floats up towards vcc
xq_share iref bline_base share_e gnd npn13G2 Nx=8 ; takes most of iref while disabled
xr_share share_e share_sw gnd rsil w=10u l=22u ; 16 ohm, keeps the standby fraction with the feed added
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
