# Tile write bench

The tile's write bench (benches/tile/tile_write.sp) runs the tile control through d_cosim and reads each channel's phase at the antenna against the tone at the tile input. measure/tile.py holds the schedule of words, the reads and the figures, and benches/harness/tile_stimulus.py writes the control words and the gated tone from it (build/tile_write/stimulus.inc).

| Edge (ns) | Word | Update | Channels after the update (0, 1, 2, 3) |
|---|---|---|---|
| 45 | broadcast, enable, state 0 | | |
| 65 | channel 0, state 1 | yes | 0, 0, 0, 0 |
| 85 to 125 | channels 1, 2, 3: states 2, 3, 1 | | |
| 145 | channel 1, state 0 | yes | 1, 2, 3, 1 |
| 165, 185 | channels 2, 3: state 0 | | |
| 205 | channel 0 of tile 1, state 3 | | |
| 225 | | yes | 1, 0, 0, 0 |

The tile is strapped as tile 2. The control takes its first word on the third clock edge after reset, so the first word is at 45 ns. Each channel is in at least two states, the update at 145 ns moves all four, and the one at 225 ns moves three while channel 0 holds, after a write that names channel 0 of another tile. Channel 0's change at 225 ns is therefore both the coupling figure at the rated carrier and the phase change that the bad write causes.

## Reads

Every read is two carrier periods of the rated carrier (-15 dBm at each element), in a burst of the tone of 0.28 ns (0.05 ns rise, 0.15 ns to the read, 0.05 ns after it, 0.03 ns fall). An update is read 4 ns before its edge, 1 ns after it (settling) and once more well after it (settled), and the settled read of the update at 145 ns is the read before the one at 225 ns.

The first cut kept the tone on from 0.4 ns before each update edge to 1.7 ns after it. At tt it met the targets, but it read a settling error of 9.4 degrees and a coupling of 4.8 degrees at the rated carrier, and its reads showed why: channel 0, which held its state, read 172.8 degrees 1 ns after an edge and 167.3 degrees 18 ns later, and after the update that moved nothing it read 6.2 degrees more 1 ns after the edge than 0.2 ns before it. The channels are saturated at the rated carrier, and a channel's phase in a burst depends on the burst 1 ns before it. Every read now starts at least 4 ns after the last burst ended, and all are at one carrier level, so each phase is read from the same history. In the run of that change at tt, channel 0's phase changed by 0.19 degrees across an update that moved nothing, and the settling error was 4.3 degrees (channel 2).

## Run time

The plan budgets the write at five times the element's write bench at the same corner, by time points and by CPU time. A time point of the tile costs about ten times one of the element (8.6 against 0.89 ms at tt), so the time points must stay near half the element's. Runs at tt on this machine, one beside the other:

| Version | Time points | CPU (s) | Figures |
|---|---|---|---|
| Tone 2.1 ns around each update, reltol 3e-4 | 42,168 | 361.8 | settling 9.4 deg, coupling 4.8 deg (reads of unequal history) |
| Six bursts of eight reads, two of them shared, reltol 3e-4 | 37,752 | 340.8 | settling 4.3 deg, coupling 0.03 deg |
| The same, reltol 1e-3 | 23,443 | 215.8 | settling 4.6 deg, coupling 0.06 deg |
| Five bursts, the bad write folded into the coupling update, reltol 1e-3 (the bench) | 19,875 | 171.7 | settling 4.2 deg, coupling 0.34 deg |
| The same, reltol 2e-3 | 14,954 | 139.6 | steps 2 deg off, settling 5.4 deg |
| The same, 0.1 ns to each read | 17,453 | 159.8 | coupling 0.58 deg |
| The element's write bench | 34,071 | 30.2 | |

Nearly every time point of the tile lies in a burst or in the 0.25 ns after it, at about 0.1 ps a step. The bench keeps reltol 1e-3 and 0.15 ns to each read, because the two cheaper versions moved the figures by more than the differences they read, so its CPU time is about 5.7 times the element's write and its time points about 0.6 times. The budget stands unmet in signoff/pending (tile_bench_time), and doc/bench_budget.py prints both ratios of every corner in each CI run. In the clean-clone CI run of commit 01aedac they were 4.75 (ss_hot) to 6.50 (ss_cold) by CPU time and 0.51 to 0.60 by time points, and in that of commit 636cd05, on a more loaded machine, 5.65 to 8.05 by CPU time with the same time points.
