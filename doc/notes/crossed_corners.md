# Crossed corners

The five locked corners pair the slow process with the low supply and the fast process with the high supply, and they move res, cap and hbt together. The specification allows any supply from 2.375 to 2.625 V at any temperature from 0 to 85 C, and the kit's passives and HBTs vary independently. The crossed corners break those pairings. Each block's shortest bench (sparams, quad_selector, front, back and back_stability) is run once at every crossing before the corners count as closed. The crossings are not signed off and CI never runs them.

The figures below come from commit adf6292, with no uncommitted change in cells/. The diff_buffer and gilbert are simulated from their extracted layouts, as in the sign-off configuration, and every other block from its schematic.

## Crossings

| Crossing | Process | res, cap | hbt | Supply | Temperature |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | wcs | 2.625 V | 0 C |
| ss_hot_high | ss | wcs | wcs | 2.625 V | 85 C |
| ff_hot_low | ff | bcs | bcs | 2.375 V | 85 C |
| ff_cold_low | ff | bcs | bcs | 2.375 V | 0 C |
| rc_wcs_hbt_bcs_cold_low | ff | wcs | bcs | 2.375 V | 0 C |
| rc_wcs_hbt_bcs_cold_high | ff | wcs | bcs | 2.625 V | 0 C |
| rc_wcs_hbt_bcs_hot_low | ff | wcs | bcs | 2.375 V | 85 C |
| rc_wcs_hbt_bcs_hot_high | ff | wcs | bcs | 2.625 V | 85 C |
| rc_bcs_hbt_wcs_cold_low | ss | bcs | wcs | 2.375 V | 0 C |
| rc_bcs_hbt_wcs_cold_high | ss | bcs | wcs | 2.625 V | 0 C |
| rc_bcs_hbt_wcs_hot_low | ss | bcs | wcs | 2.375 V | 85 C |
| rc_bcs_hbt_wcs_hot_high | ss | bcs | wcs | 2.625 V | 85 C |

In the crossings of passives against transistors, the MOS process goes with the HBT corner, and each is run at both supplies because the worse supply is not the same for every block. vddd and tcq_ns follow the MOS process as in the locked corners (1.08 V and 0.45 ns with ss, 1.32 V and 0.18 ns with ff).

## Running

    make crossed

The target builds the layouts if needed, runs the five benches at the twelve crossings from benches/crossed/crossed.toml, and then runs the same benches at the five locked corners from signoff/orastep.toml for comparison. It writes build/crossed/table.md, which gives every row at every crossing, every printed block figure with its least and greatest value, and a list of the misses and of the runs that stopped. It exits non-zero when a row is missed at a crossing, when a crossing's run prints no figures, an ngspice error or a NaN, or when signoff sim fails on the crossings. A miss at a locked corner is shown in the table but is left to the sign-off. Both runs write under build/crossed/ only.

CI runs the configurations in signoff/ only, and the crossed configuration sits outside it. It includes no locked file. It copies the specification's binding rows on these benches and the project's own rows on selector isolation, tilt and peaking, so that signoff sim judges them, and it names the same drawn cells as the sign-off configuration. The benches are those of signoff/orastep.toml, unchanged. The target takes about 70 s with three jobs (CROSSED_JOBS sets the number). The write, write_step and vce benches take minutes each and are not run at the crossings.

## Results

Every row is met at every crossing, and every run finished with an operating point and finite figures.

| Row | Limit | Worst crossing | Value | Worst locked corner | Value |
|---|---|---|---|---|---|
| RMS phase error at 110 GHz | at most 10 deg | rc_bcs_hbt_wcs_cold_low | 2.34 deg | tt | 1.50 deg |
| RMS gain error at 110 GHz | at most 1.5 dB | rc_bcs_hbt_wcs_hot_high | 1.01 dB | ff_cold | 1.00 dB |
| Gain at 110 GHz, lowest state | at least -2 dB | rc_bcs_hbt_wcs_hot_low | -0.29 dB | ss_hot | 1.72 dB |
| Input S11, 105 to 115 GHz | at most -8 dB | ss_hot_high | -10.52 dB | ss_hot | -10.52 dB |
| Rollett K, 1 to 200 GHz | at least 1 | ff_cold_low | 3648 | ff_cold | 3691 |
| Rollett \|delta\|, 1 to 200 GHz | at most 1 | ff_hot_low | 0.818 | ff_hot | 0.818 |
| Selector isolation, 105 to 115 GHz | at least 29 dB | rc_bcs_hbt_wcs_hot_high | 30.55 dB | ss_hot | 33.30 dB |
| Gain tilt, 105 to 115 GHz | at most 3 dB | rc_wcs_hbt_bcs_cold_high | 2.77 dB | ss_hot | 2.31 dB |
| Gain peaking, 1 to 200 GHz | at most 3 dB | rc_bcs_hbt_wcs_hot_low | 0.87 dB | ss_hot | 0.90 dB |

## Worst cases

Fast passives against slow HBTs (rc_bcs_hbt_wcs) set the worst case of four rows. The lowest state gain is 2.0 dB below that of ss_hot, 1.71 dB from its limit. The selector isolation is 2.75 dB below that of ss_hot, 1.55 dB from the project's 29 dB. The RMS phase error at 0 C is 2.34 deg against 1.50 deg at tt, with 3.7 deg in state 3 and 2.8 deg in state 1. The supply moves these crossings little, as the lowest state gain at the low and the high supply differs by less than 0.5 dB.

Slow passives against fast HBTs (rc_wcs_hbt_bcs) set the worst tilt, 2.77 dB at 0 C and 2.625 V, which is 0.47 dB above ss_hot and 0.23 dB from the project's 3 dB. State 1 sets it, between its gain at 105 GHz and at 114.5 GHz. The same crossings give the least gain error and the most selector isolation.

The four crossings of process against supply set the worst S11, K and |delta| of the crossings, within 0.01 dB, 1.2% and 0.001 of the worst locked corner.

## Block figures

These figures have no row and are recorded for reference.

| Figure | Bench figure | Crossings | Locked corners |
|---|---|---|---|
| Front end Rollett K, state 1, least | front.q1_k_min | 2.87 at rc_wcs_hbt_bcs_cold_high | 5.18 at ff_cold |
| diff_buffer common-mode input resistance, least | back_stability.re_min_buffer_in_cm_ohm | 1.11 ohm at rc_wcs_hbt_bcs_hot_high | 9.86 ohm at ff_cold |
| gilbert common-mode input resistance, least | back_stability.re_min_gilbert_in_cm_ohm | 5.87 ohm at ff_cold_low | 5.87 ohm at ff_cold |
| gilbert differential output resistance, least | back_stability.re_min_gilbert_out_dm_ohm | 9.40 ohm at rc_wcs_hbt_bcs_cold_high | 10.23 ohm at ff_cold |
| Back chain gain, straight state, least | back.chain_gain_straight_db | 0.54 dB at rc_bcs_hbt_wcs_hot_low | 0.72 dB at ss_hot |
| DC VCE of the gilbert quad, greatest | back.vce_gil_quad | 1.510 V at rc_bcs_hbt_wcs_cold_high | 1.464 V at ff_cold |
| DC VCE of the gilbert quad at 2.625 V and 85 C, greatest | back.vce_gil_quad | 1.448 V at rc_bcs_hbt_wcs_hot_high | none runs there |

Slow passives against fast HBTs take the least real part of the diff_buffer's common-mode input impedance, from 1 to 200 GHz, down to 1.1 ohm at rc_wcs_hbt_bcs_hot_high and 2.0 ohm at rc_wcs_hbt_bcs_cold_high. It stays positive. With the schematic diff_buffer (the same run with --schematic) the same crossings give 22.5 and 19.5 ohm, and most of the margin is lost in the drawn cell.

The DC collector-emitter voltage of the gilbert quad in the back bench exceeds 1.5 V at 0 C and 2.625 V with slow HBTs (1.505 V at ss_cold_high, 1.510 V at rc_bcs_hbt_wcs_cold_high). The specification holds that voltage at the high supply and 85 C only, where the largest DC value is 1.448 V. The vce bench, which adds the signal swing, runs every locked process corner at 2.625 V and 85 C, but not the rc_bcs_hbt_wcs combination, and that crossing's VCE with signal is not measured. Note that its DC value is only 0.05 V under the limit. The element's vce bench was therefore run once at that crossing and at ss_hot_high, from a copy of benches/crossed/crossed.toml with the vce bench and a 1.5 V row added (`signoff sim CONFIG vce --corner rc_bcs_hbt_wcs_hot_high,ss_hot_high`, on the circuits of commit fba56cb). The largest collector-emitter voltage of any of the 37 HBTs, with the rated tone and every write, was 1.396 V and 1.404 V. In the element the quad is fed through its 25 ohm drop, which the back bench's fixture lacks.

## Log messages

At every 85 C crossing ngspice prints "The temperature limiting function received NaN" once and completes dynamic gmin stepping, as described in the note on the operating point from a cold start. Some hot runs of back_stability, front and quad_selector also print "singular matrix" warnings during gmin stepping. The runs at ss_hot and ff_hot print the same messages, and the sparams run at tt prints the first one. Every run reaches its operating point and prints finite figures.
