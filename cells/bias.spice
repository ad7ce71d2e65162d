.subckt bias iref enable_n vcc gnd vb_front vb_balun vb_gilbert vb_switch vcas

* master and beta helper
* the master is one emitter of the differential buffer's pair with eight times its shared
* tail resistor and four times its own emitter resistor, so bline is that pair's bias. iref
* enters the master's collector directly, and the helper's base sits a shifted vbe above it,
* so the pin stays near bline and leaves the reference source about 1.1 V of vcc
xq_master iref bline_base master_e gnd npn13G2 Nx=1 ; iref plus the shift's feed
xr_master master_e gnd gnd rsil w=1.25u l=38.4u ; 218 ohm, makes up the 14 mV that the supply compensation takes off bline_base
xr_master_base bline bline_base gnd rppd w=1u l=3.5u ; base-current match of the diff pair
xq_helper helper_c helper_base bline gnd npn13G2 Nx=8 ; low density, so its base sits 50 mV lower and the feed keeps more of vcc
xr_helper_c vcc helper_c gnd rsil w=2u l=70u ; 245 ohm, 0.3 V at the enabled 1.2 mA, out of saturation down to 2.30 V

* bline moves faster than the helper can follow when enable changes, so the helper's current
* dips for about half a nanosecond and the resistor's drop with it. the capacitor holds the
* collector through the dip, which otherwise put 1.68 V across the helper at 2.625 V and 85 C
xc_bline bline gnd cap_cmim w=20u l=20u
xc_helper_c helper_c gnd cap_cmim w=50u l=50u ; 3.75 pF, 1 ns with the collector resistor

* level shift and its feed
* a vbe multiplier of 1.15 in place of a diode, so the shift device keeps its vce above 0.7 V
* at 85 C as well; the feed is kept small because it joins iref in the master and follows vcc
xq_shift helper_base shift_b iref gnd npn13G2 Nx=1
xr_shift_top helper_base shift_b gnd rppd w=0.5u l=80u ; 42 kohm
xr_shift_bot shift_b iref gnd rppd w=0.5u l=520u ; 270 kohm
xr_shift vcc helper_base gnd rppd w=1u l=130u ; 34 kohm
xc_shift helper_base iref cap_cmim w=10u l=10u ; 0.15 pF, bypasses the shift so the loop stays damped

* supply compensation
* the stages' self-heating falls with vcc, and this pulls bline down a little as vcc rises, so
* the stage currents hold within a few percent from 2.625 V down to 2.30 V on the die
xr_comp vcc bline_base gnd rppd w=0.5u l=188u ; 98 kohm

* tap chain
* a diode-connected unit of the ce buffers takes iref down a resistor string from bline, so
* each tap sits a fixed drop below bline that tracks the emitter resistors, and the chain
* device keeps a full vbe across it
xr_tap_gilbert bline tap_gilbert gnd rsil w=2u l=21.7u ; 80 ohm, gilbert sinks run 0.15 V
xr_tap_front tap_gilbert tap_front gnd rsil w=2u l=29.9u ; 107 ohm, buffers run 22 mV
xq_chain tap_front tap_front chain_e gnd npn13G2 Nx=1 ; a unit of the ce buffers
xr_chain chain_e gnd gnd rsil w=4u l=14.6u ; 25 ohm, four times the buffers' emitter resistor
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

* disabled, bline falls about 0.3 V and the helper's current to a sixth, which would leave
* 1.8 V across it at 2.625 V. a second switch holds the helper's current near 2 mA so that
* its collector resistor keeps dropping the difference
xr_hold bline hold_c gnd rsil w=1u l=42u ; 300 ohm
xq_hold hold_c hold_b gnd gnd npn13G2 Nx=2
xr_hold_b enable_n hold_b gnd rppd w=1u l=150u ; 39 kohm, about 10 uA at the logic high, so the switch only just saturates as the share switch does

* stage outputs
xr_front tap_front vb_front gnd rppd w=2u l=1.4u ; 200 ohm
xr_balun bline vb_balun gnd rppd w=2u l=1.4u
xr_gilbert tap_gilbert vb_gilbert gnd rppd w=2u l=1.4u
xr_switch tap_front vb_switch gnd rppd w=1u l=7.4u ; 2 kohm

* cascode level
* a divider that enable does not switch. 0.85 vcc gives the differential buffer's cascode and
* input device about equal peaks at 2.625 V and 85 C over 0.85 to 1.15 times iref, the cascode
* with the rated tone and the input device disabled
xr_cas_top vcc vcas gnd rppd w=1u l=6.5u ; 1.74 kohm
xr_cas_bot vcas gnd gnd rppd w=1u l=37.8u ; 9.8 kohm
xc_cas vcas gnd cap_cmim w=10u l=10u

.ends bias
