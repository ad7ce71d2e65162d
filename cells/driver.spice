.subckt driver in_p in_n out_p out_n iref_drv enable_n vcc gnd
* two identical single-ended halves with no shared tail; they share only vcc, gnd and the
* bias master's line to their current sinks
xgrid vcc vcc_p vcc_n gnd driver_grid
xbias iref_drv enable_n bx gnd driver_bias
c_wire_bx bx gnd 20f ; wire, 200 um
xhalf_p in_p out_p bx vcc_p gnd driver_half
xhalf_n in_n out_n bx vcc_n gnd driver_half
.ends driver

.subckt driver_grid vcc vcc_p vcc_n gnd
* 15 pF of mim on the pad node, damped so the bond inductance cannot ring with it
xc_vcc vcc vcc_damp cap_cmim w=100u l=100u ; 15 pF
xr_vcc_damp vcc_damp gnd gnd rsil w=20u l=2u ; 1 ohm
* a supply branch for each half, 100 um of grid, with its own decoupling
l_grid_p vcc vcc_p 50p
xc_p vcc_p p_damp cap_cmim w=36u l=36u ; 2 pF
xr_p_damp p_damp gnd gnd rsil w=10u l=4u ; 3 ohm
l_grid_n vcc vcc_n 50p
xc_n vcc_n n_damp cap_cmim w=36u l=36u
xr_n_damp n_damp gnd gnd rsil w=10u l=4u
.ends driver_grid

.subckt driver_bias iref enable_n bx gnd
* master
* one emitter of the stages' current sinks, diode connected; each sink is Nx times it.
* iref enters at one vbe, so the pin leaves the reference source about 1.5 V of vcc
xq_master iref iref gnd gnd npn13G2 Nx=1 ; iref less the sinks' base currents, 0.82 mA at tt
xr_bx iref bx gnd rsil w=2u l=10u ; 35 ohm, with the capacitor keeps rf off the master
xc_bx bx gnd cap_cmim w=20u l=20u ; 0.6 pF

* disable
* enable_n high switches in twenty copies of the master, which take about nine tenths of
* iref and leave every stage at about a tenth of its current, so each stack keeps a standby
* current and its middle and emitter nodes stay near their enabled levels
xq_share1 iref iref share_sw gnd npn13G2 Nx=10
xq_share2 iref iref share_sw gnd npn13G2 Nx=10
xq_share_sw share_sw share_b gnd gnd npn13G2 Nx=8 ; 0.9 mA when on, vce 30 mV
xr_share_b enable_n share_b gnd rppd w=1u l=250u ; 65 kohm, a few microamps, so the switch only just saturates
.ends driver_bias

.subckt driver_half in out bx vcc gnd
+ l_in=95.95p r_in=85.5 l1=50.83p c1=0.253p l2=39.06p c2=0.213p l3=33.02p c3=0.0632p l4=29.10p c4=0.48p
+ l_out=41.71p l_ser=30.05p c_out=25.4f r_sh1=341 r_sh2=327 r_sh3=545 r_sh4=128 r_sh_out=216
+ lead_in=8.5 lead1=8.5 lead2=8.5 lead3=8.5 lead4=8.5 lead_out=8.5 lead_ser=8.5
* five stages, each a stack of three npn13G2 (see driver_stage), tuned to 110 ghz by a shunt
* inductor at each collector and a mim in series to the next base. every inductor has its lead
* (lead_* in um, at 0.5 pH and 0.1 fF a micrometre, the capacitance on the device's node), whose
* length is the floorplan's (layout/driver_floorplan.py); the loads were retuned with their
* 8.5 um leads, whose smaller capacitance had moved the band up (20.4 dB at ss_hot before)
* each stage's sink has more emitters than its signal devices (ns against nx): the devices run
* at 1.3 to 1.5 times the master's current an emitter, where the kit's device has more gain at
* 110 ghz, and the slow, hot corner keeps 20 dB

* stage supply branches, each with its own decoupling, so no two stages share a supply
* impedance; a shared one closed a loop around the stages near 60 ghz
xf1 vcc vs1 gnd driver_feed
xf2 vcc vs2 gnd driver_feed
xf3 vcc vs3 gnd driver_feed
xf4 vcc vs4 gnd driver_feed
xf5 vcc vs5 gnd driver_feed

* divider, not switched by enable
* vub, 10 mV under vcc, holds every upper device at one vbe and 10 mV (0.78 to 0.92 V);
* vbl sets every lower base and with it the emitter node; the ratio splits what is left of the
* supply between the lower device and the sink, both 0.71 V and more at 2.375 V and 0 C with the
* lower bases' current drawn from vbl
xr_d1 vcc vub gnd rsil w=10u l=14.3u ; 10 ohm, the upper devices' fixed drop
xr_d2 vub vbl gnd rppd w=2u l=5.23u ; 680 ohm, the lower device's vce
xr_d3 vbl gnd gnd rppd w=2u l=13.85u ; 1.8 kohm, about 1 mA in the string
xc_vub vub gnd cap_cmim w=30u l=30u ; 1.35 pF
xc_vbl vbl gnd cap_cmim w=30u l=30u

* input, 50 ohm with a resistive part so the match holds over the corners
xr_in in vbl gnd rsil w=2u l={r_in/7*2e-6} ; 85 ohm from the base to the bypassed bias line
xl_in vbl lin inductor l={l_in} ; resonates the first base
l_lead_in in lin {0.5p*lead_in}
c_lead_in in gnd {0.1f*lead_in}
xs1 in col1 vub vbl bx gnd driver_stage nx=2 ns=3 ; 2.6 mA, gain stage

* interstage 1
xl1 vs1 ld1 inductor l={l1}
l_lead1 col1 ld1 {0.5p*lead1}
c_lead1 col1 gnd {0.1f*lead1}
xr_sh1 vs1 col1 gnd rppd w=2u l={r_sh1/260*2e-6} ; 341 ohm, damps the cascode's output
xc1 col1 b2 cap_cmim w={sqrt(c1/1.5e-3)} l={sqrt(c1/1.5e-3)}
xr_b2 vbl b2 gnd rppd w=1u l=4u ; 1 kohm base feed
xs2 b2 col2 vub vbl bx gnd driver_stage nx=3 ns=4 ; 3.4 mA, gain stage

* interstage 2
xl2 vs2 ld2 inductor l={l2}
l_lead2 col2 ld2 {0.5p*lead2}
c_lead2 col2 gnd {0.1f*lead2}
xr_sh2 vs2 col2 gnd rppd w=2u l={r_sh2/260*2e-6} ; 327 ohm
xc2 col2 b3 cap_cmim w={sqrt(c2/1.5e-3)} l={sqrt(c2/1.5e-3)}
xr_b3 vbl b3 gnd rppd w=1u l=4u
xs3 b3 col3 vub vbl bx gnd driver_stage nx=4 ns=6 ; 5.1 mA, drives the pre-driver

* interstage 3
xl3 vs3 ld3 inductor l={l3}
l_lead3 col3 ld3 {0.5p*lead3}
c_lead3 col3 gnd {0.1f*lead3}
xr_sh3 vs3 col3 gnd rppd w=2u l={r_sh3/260*2e-6} ; 545 ohm
xc3 col3 b4 cap_cmim w={sqrt(c3/1.5e-3)} l={sqrt(c3/1.5e-3)}
xr_b4 vbl b4 gnd rppd w=1u l=2u ; 500 ohm
xs4 b4 col4 vub vbl bx gnd driver_stage nx=8 ns=12 ; 10 mA, pre-driver; at 7 mA it ran out of current before the final stage did at ss_hot

* interstage 4
xl4 vs4 ld4 inductor l={l4}
l_lead4 col4 ld4 {0.5p*lead4}
c_lead4 col4 gnd {0.1f*lead4}
xr_sh4 vs4 col4 gnd rppd w=2u l={r_sh4/260*2e-6} ; 128 ohm, holds the pre-driver stable at ff_cold
xc4 col4 b5 cap_cmim w={sqrt(c4/1.5e-3)} l={sqrt(c4/1.5e-3)}
xr_b5 vbl b5 gnd rppd w=1u l=1u ; 260 ohm
* the final stage: two stacks in parallel, 15 mA; six emitters a device (against eight) ask
* less drive from the pre-driver for the same current
xs5a b5 c5 vub vbl bx gnd driver_stage nx=6 ns=9
xs5b b5 c5 vub vbl bx gnd driver_stage nx=6 ns=9

* output: the shunt inductor feeds and tunes the collectors; the series inductor and the shunt
* mim take the 50 ohm behind the channel's dc block down to about 30 ohm at the collectors, so
* the stage gives its power with less swing (vce at 2.625 V with the reference 15% high)
xl_out vs5 lout inductor l={l_out}
l_lead_out c5 lout {0.5p*lead_out}
c_lead_out c5 gnd {0.1f*lead_out}
xr_sh_out vs5 c5 gnd rppd w=2u l={r_sh_out/260*2e-6} ; 216 ohm, damps the output
xl_ser lser out inductor l={l_ser} ; series arm of the low-pass match
l_lead_ser c5 lser {0.5p*lead_ser}
c_lead_ser c5 gnd {0.1f*lead_ser}
xc_out out gnd cap_cmim w={sqrt(c_out/1.5e-3)} l={sqrt(c_out/1.5e-3)} ; 25 fF, shunt arm of the match
.ends driver_half

.subckt driver_stage base col vub vbl bx gnd nx=4 ns=4
* upper device, base on vub: vce of one vbe and 10 mV, parked when disabled
xqb col ub mid gnd npn13G2 Nx={nx} ; 1.1 to 1.3 mA an emitter at tt
xr_ub vub ub gnd rsil w=4u l=4u ; 7 ohm
xc_ub ub gnd cap_cmim w=32u l=32u ; 1.5 pF, the base's ac ground
* lower device, the rf input; its base sits on vbl, so its emitter follows vbl less one vbe
xqa mid base emit gnd npn13G2 Nx={nx}
* current sink, a copy of the bias master with ns emitters; the bypassed emitter node is the
* stack's drop and holds when the current falls, since vbl and not the current sets it
xqx emit bx gnd gnd npn13G2 Nx={ns}
xc_e emit gnd cap_cmim w=60u l=60u ; 5.4 pF; 1.35 pF left a negative base resistance near 37 ghz
.ends driver_stage

.subckt driver_feed vcc vs gnd
* a stage's supply branch: wire, a small damping resistor and the stage's own decoupling
l_wire vcc feed 20p ; wire, 40 um
xr_feed feed vs gnd rsil w=10u l=3u ; 2 ohm, 31 mV at the final stage's 15 mA
xc_vs vs gnd cap_cmim w=30u l=30u ; 1.35 pF
.ends driver_feed
