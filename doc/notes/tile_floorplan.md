# Tile floorplan and supply grid

The tile is 2720 um square, two half-wave pitches of 1.36 mm, with the carrier splitter at its centre and one channel in each quadrant. Each channel's element faces the splitter and its driver faces the tile's top or bottom edge, where the channel's two antenna pads are. Its supply pads are on the tile's side edge level with the channel's middle, and a stacked pair of straps runs straight in from them to the channel's side. layout/tile_floorplan.py places everything in um from the tile's centre and writes build/layout/tile_grid.json (`make layout`), and tests/test_tile_floorplan.py holds the values of tile_grid in cells/tile.spice to it.

## Placement

The channel footprint is an allowance of 560 x 720 um and the splitter's is 250 x 250 um, with its four outputs leaving its left and right sides at (±125, ±60). Every pad is the kit's 80 um pad, centred 70 um in from the tile's edge, at a 100 um pitch.

| Channel | Centre | Footprint, x and y | rf_in | Antenna pads | vcc pin | vcc pads | gnd pads | vddd pin |
|---|---|---|---|---|---|---|---|---|
| 0 | (-680, 680) | -960 to -400, 320 to 1040 | (-865, 320) | (-730, 1290), (-630, 1290) | (-960, 680) | y = 630, 730 at x = -1290 | y = 530, 830 at x = -1290 | (-960, 980) |
| 1 | (680, 680) | 400 to 960, 320 to 1040 | (865, 320) | (630, 1290), (730, 1290) | (960, 680) | y = 630, 730 at x = 1290 | y = 530, 830 at x = 1290 | (960, 980) |
| 2 | (-680, -680) | -960 to -400, -1040 to -320 | (-865, -320) | (-730, -1290), (-630, -1290) | (-960, -680) | y = -730, -630 at x = -1290 | y = -830, -530 at x = -1290 | (-960, -980) |
| 3 | (680, -680) | 400 to 960, -1040 to -320 | (865, -320) | (630, -1290), (730, -1290) | (960, -680) | y = -730, -630 at x = 1290 | y = -830, -530 at x = 1290 | (960, -980) |

Each feed line leaves its splitter output along x for 740 um and turns along y for 260 um to the element's rf_in on the channel's inner edge, 1000 um in all. The rf_in is placed where that length ends, so a larger splitter moves rf_in outwards, and the script stops if it would leave the inner edge. The four paths are mirror images.

The vddd pad is at the middle of the top edge, (0, 1290). A 10 um Metal3 line runs from it along y = 1150, between the upper channels and the top pads, and down the side bands at x = ±1150 to each channel's vddd pin. It passes under the antenna lines of the upper channels and under the supply straps. The bottom edge between the lower channels' antenna pads stays free for the control and reference pads.

## Supply grid

The vcc strap is TopMetal2 as wide as the channel's two vcc pads (180 um), straight over a TopMetal1 ground strap as wide as all four of its pads (380 um), 330 um from the pads' centres to the channel's side. TopMetal1 lies 2.8 um under TopMetal2 in the kit's layer table, so the strap's loop inductance is that of a wide microstrip in air, 18 pH/mm, far below the 0.5 pH/um of a narrow top-metal lead. Resistances are the kit's typical sheet resistances.

| Element of tile_grid | Value | From |
|---|---|---|
| r_bond, l_bond | 50 mohm, 125 pH | 8 vcc and 8 gnd bond wires of 0.2 ohm and 0.5 nH, each net's in parallel, both in the vcc path |
| l_vcc0 to l_vcc3 | 6.06 pH | 330 um strap, 180 um over a plane 2.8 um below |
| r_vcc0 to r_vcc3 | 35.8 mohm | the vcc strap's 20.2 mohm (TopMetal2, 0.011 ohm/sq, 1.83 squares) and the ground strap's 15.6 mohm (TopMetal1, 0.018 ohm/sq, 0.87 squares) |
| r_bond_vddd, l_bond_vddd | 0.2 ohm, 0.5 nH | one wire |
| r_vddd0, r_vddd1 | 14.5 ohm | 1650 um of Metal3 at 0.088 ohm/sq |
| r_vddd2, r_vddd3 | 31.8 ohm | 3610 um of Metal3 |

Each vddd branch is the whole path from the pad, shared trunk included, which is exact enough for microamps. The model joins all vcc pads in one hub node. That is exact while the four channels draw equal currents, because the pad groups then carry equal shares. Coupling between neighbouring bond wires is left out.

## Pad count and drop budget

The grid is sized for 125 mA a channel, 0.5 A for the tile, which covers 126 mA at ff_hot and is 25% above ss_hot. The pad count is the smallest number a channel for which the drop from the pin to each channel's vcc pin stays within 55 mV at that current, which leaves 20 mV of the 75 mV budget for the wiring inside the channel to its bias cells. One vcc and one gnd pad a channel drops 59.8 mV (50 mV in the bonds alone), so each channel has two of each.

| Part of the drop | ss_hot, 100 mA a channel | Sizing, 125 mA a channel |
|---|---|---|
| Bonds, 50 mohm at the tile's current | 20.0 mV | 25.0 mV |
| vcc strap | 2.0 mV | 2.5 mV |
| Ground strap | 1.6 mV | 2.0 mV |
| Total | 23.6 mV | 29.5 mV |
| vcc at each channel from 2.375 V | 2.351 V | 2.346 V |

A DC run of tile_grid with the kit's devices and four load resistors read 2.3514 V at every channel for 0.400 A and 2.3456 V for 0.499 A, with each channel's return kept off the name gnd. The straps are 3.6 mV of the drop at ss_hot, so a fifth more metal resistance at 85 C adds under 1 mV.

ngspice ties every node named gnd to node 0, also inside a subcircuit, and every cell names its ground gnd. A separate ground branch would therefore carry no current in the tile's netlist (a run with the returns named gnd read 2.3530 V, 1.6 mV high). The ground strap's resistance is carried in each channel's vcc branch instead, as the gnd bonds are carried in the vcc bond, which gives the same loop drop.

## Decoupling and damping

The bonds' 125 pH rings with the channels' own 146 pF (21.6 pF in the element and 15 pF in the driver, each behind its rsil) near 1.2 GHz. Four banks at the hub, one beside each pad group towards the middle of its side, add 294 pF, each bank ten 70 um cmim units (the kit's cmim cell stops at 8 pF) behind an rsil of 20 by 8 um, 3.25 ohm at typical and 0.81 ohm for the four together. A bank takes 160 x 400 um between x = ±980 and ±1140 and from y = ±70 to ±470.

An AC run of tile_grid with the four channels' decoupling and either the 0.5 A load resistors or current-source loads gives the impedance at one channel per ampere drawn by the four together. The tt rows are from the kit's devices. The other corners are from the same circuit with ideal R and C at each corner's sheet resistance, capacitance and temperature.

| Case | Without the banks | With the banks |
|---|---|---|
| tt, resistive loads | 2.42 ohm at 1.16 GHz, Q 2.5 | 0.89 ohm at 0.79 GHz, Q 1.0 |
| tt, current loads | 4.10 ohm at 1.17 GHz, Q 4.2 | 1.05 ohm at 0.81 GHz, Q 1.15 |
| ss_hot, current loads | 3.16 ohm at 1.12 GHz, Q 3.4 | 1.01 ohm at 0.88 GHz, Q 1.07 |
| ff_cold, current loads | 5.10 ohm at 1.23 GHz, Q 4.9 | 1.18 ohm at 0.79 GHz, Q 1.45 |

With current loads, a step of all four channels from 10 to 100 mA in 100 ps dips the channel supply to 2.184 V and it settles after one rebound to 2.402 V, 0.3 of the dip. Without the banks it dips to 2.075 V and rings up to 2.544 V. With ideal R and C, the same step spread over 1 ns dips the supply by about 55 mV, to 2.297 V, so enabling all four channels on one edge briefly takes the die supply down to the 2.30 V of the budget at ss_hot.
