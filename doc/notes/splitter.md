# Carrier splitter

The splitter (cells/splitter.spice) divides the tile's carrier four ways with a two-level tree of lumped Wilkinson dividers. The first-level divider sits at the centre of the tile. A short wire (splitter_link) takes each of its outputs to a second-level divider, whose two outputs feed two channels through their feed lines. Every path from in to an output passes one first-level arm, one link and one second-level arm, with the same devices and leads, so the four paths are mirror images of each other.

| Port | Meaning |
|---|---|
| in | tile input, 50 ohm |
| out0, out1 | outputs of the second-level divider xsecond0 |
| out2, out3 | outputs of the second-level divider xsecond1 |
| gnd | ground |

## Dividers

Each divider (splitter_divider) has two arms, each a CLC pi of the project's inductor cell (Q of 15) between two cap_cmim, and a 100 ohm rppd between its outputs. The two arms share the mim at the input node. The rppd is 2 um wide and 0.5 um long, which gives 99.7 ohm at tt: 65 ohm from the 260 ohm/sq sheet and 35 ohm from the kit's two heads.

## Footprint and leads

Each coil is a one-turn TopMetal2 square of 5 um trace, sized by the current-sheet expression of the element's placement (layout/placement.py). The first level's 84 pH coil is then 42.9 um across and the second level's 77.3 pH coil 40.6 um (a 100 pH coil would be 48 um). A divider's three nodes, their mim and the rppd sit in a core 10 um wide along the divider's axis. The two coils stand on either side of the core, 5 um clear of it, with both terminals in the middle of the side that faces it. Each lead therefore runs 5 um across the clearance and 5 um to its node, 10 um in all (5 pH and 1 fF), and every coil has one at each terminal.

The second-level dividers stand beyond the first level's coils. Each link runs from a first-level output round the coil, one footprint and two clearances long, 53 um (26.5 pH and 5.3 fF), and is modelled as a pi. Leads and links are at 0.5 pH and 0.1 fF per um, with a lead's capacitance on its node.

## Tuning

A quarter-wave 70.7 ohm section at 110 GHz is 102.3 pH between two 20.46 fF. With only the leads and the links taken off those values (92.3 pH coils, mim reduced by the lead and link capacitance), the splitter's isolation null sat at 122 GHz, and at tt the bench read 19.2 dB of isolation at 105 GHz and an input S11 of -14.8 dB. The two coil values and the four mim sizes were then found together at tt, by minimising the summed squares of every reflection and coupling at 105, 110 and 115 GHz, the centre weighted most, with an ngspice .sp of the bench for each trial. The kit's mim adds 40 aF/um of perimeter to its 1.5 fF/um2, and the values below include it.

| Value | Plan | First level | Second level |
|---|---|---|---|
| Coil | 102.3 pH | 84.0 pH, 94.0 pH with leads | 77.3 pH, 87.3 pH with leads |
| Input mim | 40.9 fF | 40.8 fF (5.16 um square) | 47.4 fF (5.57 um square) |
| Output mim | 20.5 fF | 31.4 fF (4.52 um square) | 22.7 fF (3.84 um square) |

The first level's outputs and the second level's inputs carry more mim than a section end needs. With the link's 26.5 pH they form a short low-pass section between the levels. At tt the isolation between the two outputs of one second-level divider has its null at 109.3 GHz (37.2 dB) and the match of every output at 109.8 GHz. The input match has its null at 102.2 GHz and reads -30.0 dB at 110 GHz, and the isolation between outputs of different second-level dividers has its null at 116 GHz.

## Figures

The bench benches/tile/splitter.sp runs .sp of the splitter with a 1 mm feed line (cells/feed_line.spice) on each output, from 105 to 115 GHz in 0.1 GHz steps. Port 1 is the tile input and ports 2 to 5 are the far ends of the feed lines, all 50 ohm. benches/tile/splitter_post.py reads the 5-port back from its Touchstone file and prints the figures below, each with a line naming the output, pair or frequency that sets it.

| Figure | Definition |
|---|---|
| loss_db | worst output's S21 at 110 GHz in dB below the 6.02 dB of division, feed line included |
| isolation_min_db | worst pair of outputs from 105 to 115 GHz, the weaker of the two directions |
| balance_db, balance_deg | largest spread of the four outputs' S21 at 110 GHz, in gain and in wrapped phase |
| input_s11_max_db | largest S11 from 105 to 115 GHz |

The limits are 20 dB or more of isolation and 0.3 dB and 2 degrees or less of balance. The plan allows 1.5 dB beyond division for the splitter and about 1 dB for each feed line.

Figures from `signoff sim signoff/orastep_tile.toml splitter --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0 -j 2`:

| Corner | loss_db | isolation_min_db | balance_db | balance_deg | input_s11_max_db |
|---|---|---|---|---|---|
| tt | 1.612 | 27.58 (outputs 0 and 1, 115 GHz) | 0 | 0 | -24.18 (115 GHz) |
| ss_cold | 1.728 | 23.72 (outputs 0 and 1, 115 GHz) | 0 | 0 | -19.21 (115 GHz) |
| ss_hot | 1.729 | 23.59 (outputs 0 and 1, 115 GHz) | 0 | 0 | -19.20 (115 GHz) |
| ff_hot | 1.516 | 24.45 (outputs 0 and 1, 105 GHz) | 0 | 0 | -30.47 (115 GHz) |
| ff_cold | 1.516 | 24.72 (outputs 0 and 1, 105 GHz) | 0 | 0 | -30.49 (115 GHz) |

The splitter is passive, so only the kit's mim corner (1.5 fF/um2 times 0.9 or 1.1) and rppd corner (234 or 286 ohm/sq) move it. The slow corners' larger mim moves the band down and the fast corners' smaller mim moves it up, which is why the isolation is worst at 115 GHz on the slow corners and at 105 GHz on the fast ones. Temperature reaches only the mim's and rppd's small temperature coefficients.

The feed line's 0.53 dB is inside loss_db. With the ports at the splitter's own outputs and no feed lines, the splitter loses 1.09 dB beyond division at tt, 1.20 dB at ss_cold and ss_hot and 0.99 dB at ff_hot and ff_cold. Its isolation there is 1.0 to 1.1 dB lower than behind the feed lines (22.5 dB at ss_hot), because the bench's coupling passes both lines.

The four paths are mirror images, so both balance figures read 0 without mismatch. A run of 20 mismatch samples at tt, with the kit's mismatch of cap_cmim and rppd, read balance_db 0.0029 dB and balance_deg 0.37 degrees at worst, and isolation_min_db from 26.8 to 28.5 dB. The inductor cell carries no mismatch, so the share of the coils and the drawn layout in the imbalance is not covered.

## Not checked

The splitter is not drawn, so no DRC, extraction or field solution covers the footprints, the leads or the links. The coupling between the six coils, the rppd's own connections, the bends of the links and the line from the tile's pad to the input are not modelled. The bench loads every output with 50 ohm, while each element's input reflects up to about -11 dB, so the isolation inside the tile can differ from these figures until the tile's S-parameters are run.
