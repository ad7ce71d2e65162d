# Load inductor leads

The kit has no inductor model, so the loads of the differential buffer (xl_diff_p, xl_diff_n) and of the Gilbert cell (xl_gilbert_p, xl_gilbert_n) are lumped inductors in cells/element.spice, outside the drawn cells. Each is placed as a square TopMetal2 spiral beside the stacked cells and joined to its cell's output by a lead, and element.spice models every lead in series with its inductor. The inductors were shortened by the lead's inductance, so that inductor and lead together keep the tuned 235 pH of the Gilbert cell's loads. The differential buffer's load was then retuned from 33 to 31 pH in all, inductor and lead together (see Retune below).

## Placement

The buffer's outputs leave only at its top edge, under the Gilbert cell's inputs, and the Gilbert cell overhangs the buffer by 23.5 um a side. The pocket under the overhang is 23.5 um wide and about 20 um tall above the balun leads, which enter the buffer's inputs at its side edges (y = 46.285 um). A 33 pH single turn is 24.4 um across, so it does not fit there, and every footprint is placed outside both cells instead, 5 um beyond the Gilbert cell's side edges (x = ±52.45 um) and level with its port. Each lead is a straight TopMetal2 line from the port's centre to the middle of the footprint's inner side. It runs over the cells, which use no TopMetal2. The Gilbert cell's loads stand beside it rather than above it, so that its top edge stays free for its supply and output lines. Above the cell, with the terminal in the middle of the footprint's lower side, the lead would be about 56 um long instead of 46.7 um.

Positions are in the buffer's own coordinates, with the Gilbert cell at an offset of (0, 66.86) um.

| Load | Port | Turns | Outer side (um) | Footprint, left, bottom to right, top (um) | Lead (um) |
|---|---|---|---|---|---|
| diff_p | diff_buffer out_p at (-21.5, 66.14) | 1 | 16.62 | -69.07, 57.83 to -52.45, 74.45 | 30.95 |
| diff_n | diff_buffer out_n at (21.5, 66.14) | 1 | 16.62 | 52.45, 57.83 to 69.07, 74.45 | 30.95 |
| gilbert_p | gilbert out_p at (-5.75, 116.48) | 2 | 47.24 | -99.69, 92.86 to -52.45, 140.10 | 46.70 |
| gilbert_n | gilbert out_n at (5.75, 116.48) | 2 | 47.24 | 52.45, 92.86 to 99.69, 140.10 | 46.70 |

layout/placement.py stacks the cells as before, reads l_diff and l_gilbert from the element's defaults in cells/element.spice, sizes each footprint and places it and its lead (`python3 layout/placement.py build/layout`, also run by `make layout`). It prints the interstage and lead lengths and writes them with the footprints and lead paths to build/layout/leads.json. Every footprint keeps 5 um (placement.CLEARANCE_UM) from both cells, from the other footprints and leads, and from a strip 5 um either side of each balun input that runs out from the buffer's side edge. A footprint that would land on such a strip is moved up or down off it, and its lead then turns once. The two footprints of a pair are mirror images about the axis of their two ports. A missing or garbled report, a missing port or inductance, an inductance that cannot be drawn, or footprints and leads that come closer than the clearance stop the script with a PlacementError.

## Footprint sizing

Each footprint is sized with the current-sheet expression for a square spiral (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", IEEE Journal of Solid-State Circuits, 1999, section II-B and Table II):

L = μ0 n² d_avg (c1 / 2) [ln(c2 / ρ) + c3 ρ + c4 ρ²]

Here n is the number of turns, d_avg the mean of the outer and inner sides, and ρ their difference over their sum. The inner side is the outer side less 2nw + 2(n - 1)s, and the square coefficients are c1 = 1.27, c2 = 2.07, c3 = 0.18 and c4 = 0.13. The trace is 5 um wide (w) with 2 um between turns (s, TM2.b). A 5 um line is the widest that keeps the 2 um space, because TM2.bR asks for 5 um beside wider lines with long parallel runs. The buffer's loads have one turn and the Gilbert cell's two. The script solves for the outer side by bisection.

| Inductance | Turns | Outer side (um) |
|---|---|---|
| 33 pH | 1 | 24.36 |
| 17.5 pH | 1 | 17.58 |
| 15.5 pH | 1 | 16.62 |
| 235 pH | 2 | 49.83 |
| 211.6 pH | 2 | 47.24 |

## Leads in the netlist

Each lead is modelled at the element's wire rates of 0.5 pH and 0.1 fF per um, as an inductor between the cell's output and the load inductor and a capacitor from the cell's output to gnd. The capacitance is put on the output, the worse end for bandwidth.

| Load | Inductor before | Lead | Lead inductance | Lead capacitance | Inductor after | Total |
|---|---|---|---|---|---|---|
| l_diff | 33 pH | 30.95 um | 15.5 pH | 3.1 fF | 15.5 pH | 31.0 pH |
| l_gilbert | 235 pH | 46.7 um | 23.4 pH | 4.7 fF | 211.6 pH | 235.0 pH |

The inner sides of the footprints are set by the cells' outlines, so the leads keep their length as the footprints shrink and the retune settled in one pass. The element's defaults and those of diff_stage and gilbert_stage carry the new values. tests/test_layout.py holds l_lead_* and c_lead_* in element.spice within 10% of the drawn leads and each inductor and its lead within 1 pH of the tuned total (31 pH and 235 pH), and checks the sizing and the placement on made-up reports.

## S-parameters

The figures below come from `signoff sim signoff/orastep.toml sparams --corner CORNER --samples 0 --out build/sim_leads/NAME` at tt, ss_hot and ff_cold, with both cells extracted, before this change (commit db4332e) and after it.

| Figure | Limit | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|---|
| gain_min_db | at least -2 | 16.07 | 16.80 | 1.67 | 2.27 | 24.86 | 25.77 |
| tilt_db | at most 3 | 1.43 | 1.81 | 2.46 | 2.86 | 2.56 | 2.22 |
| peaking_db | at most 3 | 0.13 | 0.25 | 0.91 | 1.15 | 0.42 | 0.25 |
| s11_max_db | at most -8 | -10.96 | -10.96 | -10.52 | -10.52 | -10.86 | -10.87 |
| phase_rms_deg | at most 10 | 1.13 | 1.13 | 0.45 | 0.45 | 1.12 | 1.13 |

The lead is modelled without loss, while the inductor model carries a Q of 15, so the loads lose less and the gain rises by 0.6 to 0.9 dB. The tilt at ss_hot rose by 0.41 dB to 2.86 dB, within its 3 dB row, so the total of l_diff stays at 33 pH. A run at ss_hot with every lead given the inductor model's Q of 15 read a gain of 1.68 dB and a tilt of 2.78 dB, so most of the rise in tilt comes from the leads' capacitance. With the reference current 15% high the tilt at ss_hot is 3.11 dB against 2.71 dB before, which no row covers.

## Retune

With the leads in place at 33 pH in all, the tilt at ss_cold and ss_hot read 2.88 dB against the 3 dB row, and 3.10 and 3.14 dB with the reference current 15% high (commit 8c960a7, `signoff sim signoff/orastep.toml sparams --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0`). With the inductor at 15.5 pH, 31 pH with its lead (the circuit of commit e46b71d), the same run read the largest tilt 2.77 dB (ff_cold), 2.45 dB at ss_hot and 2.73 dB at ss_hot with the reference current 15% high, with the lowest-state gain at ss_hot at 2.24 dB. The 31 pH total was kept. On commit 086cda5 (vcas at 0.85 vcc) the sparams bench reads the largest tilt 2.80 dB (ff_cold), peaking 0.81 dB and gain_min 2.39 dB at ss_hot.

## Load inductance 10% either side

Copies of commit 086cda5 with the buffer's inductor at 12.4 and 18.6 pH (27.9 and 34.1 pH with the lead), `signoff sim signoff/orastep.toml vce --corner ff_hot --samples 0`, which runs nominal, 0.85 and 1.15 times iref. Every operating point converged with KLU.

| Total load | vce at nominal iref | at 0.85 times | at 1.15 times |
|---|---|---|---|
| 27.9 pH | 1.4532 V | 1.4662 V | 1.4467 V |
| 31 pH (as built, same commit) | 1.4532 V | 1.4662 V | 1.4706 V |
| 34.1 pH | 1.4532 V | 1.4663 V | 1.4876 V |

The nominal and low-reference peaks are set in the reset and disabled cases, which the load does not move. With the reference 15% high the differential buffer's cascode sets the peak, and it rises with the load.

## Not checked

The footprints and leads are not drawn into a GDS, so no DRC, extraction or field solution covers them. The leads' loss and their coupling to the cells they cross are not modelled, and neither are the supply connections at the inductors' far terminals. The routes of the bias, switch and supply lines to the cells and of the output lines to the pads were not checked against the footprints. The other sign-off benches and the ss_cold and ff_hot corners were not run.
