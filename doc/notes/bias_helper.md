# Bias cell under a sagging supply

## Cause

The beta helper of the bias cell had its collector one Nx=8 diode below vcc, while its emitter is bline (1.07 to 1.18 V). Its VCE was 0.36 V at ss_cold and 0.43 V at ss_hot, with the base-collector junction forward biased, so its base current ran far above I/beta. The 19.3 kohm feed from vcc to the helper's base then ran out as the supply fell. At ss_hot with 1.15 times iref the loop collapsed near 2.29 V on the die, about 80 mV under the low supply, which a tile's shared grid and bond can take away.

Two more devices of the cell sat below 0.7 V when the rule was applied at every corner and not only at ss_cold. The tap chain's collector hung the front tap's drop (0.21 V at tt, 0.29 V at ss_hot) below its own base, so its VCE was VBE less that drop, 0.58 V at ss_hot and 0.68 V at tt. The diode-connected shift device read its own VBE at 10 to 40 uA, 0.66 V at ss_hot.

## Fix

| Part | Before | After | Reason |
|---|---|---|---|
| Helper collector feed | Nx=8 diode from vcc | rsil 245 ohm (w=2u l=70u) and 3.75 pF to gnd | 0.3 V at the enabled 1.2 mA instead of a full VBE |
| Helper | Nx=1 | Nx=8 | 50 mV lower VBE, which the base feed gains across its resistor |
| Hold switch | none | rsil 300 ohm from bline through an Nx=2 switch, base from enable_n through 39 kohm | keeps the helper's current near 2 mA while disabled |
| Level shift | diode-connected Nx=1 | the same device as a VBE multiplier of 1.15 (42 and 270 kohm rppd) | its VCE is 1.15 VBE, above 0.7 V at 85 C |
| Base feed | rppd 19.3 kohm | rppd 34 kohm | less of the feed's vcc dependence reaches the master |
| Supply compensation | none | rppd 98 kohm from vcc to the master's base | pulls bline down about 14 mV, more at high vcc |
| Master emitter resistor | 207 ohm | 218 ohm | makes up the compensation's 14 mV |
| Tap chain | a copy of the master under the string, 214 ohm | diode-connected unit with 25 ohm, the CE buffers' own density and drop | full VBE across it and a lower tap impedance |

The resistor feed alone fails in the disabled state. Enable low pulls bline down to 0.79 V at ff_hot and the helper's current to about 0.2 mA, so a resistor sized for the enabled current drops only 50 mV and left 1.78 V across the helper at 2.625 V and 85 C. The hold switch shares enable_n with the share switch and draws about 2 mA from bline while disabled, so the resistor still drops about half a volt.

A second supply effect sets the stage currents at the fast corners, where the bias_sag bench drops the die supply by 325 mV. The CE buffers' collectors follow the select lines (0.83 vcc), so their self-heating falls with vcc, while the master's VCE does not move. With the plain diode chain and an ideal constant feed, the buffers still fell 3.9 % at ff_cold, and the 19.3 kohm feed added 1.7 %. The larger feed resistor and the compensation resistor, which lowers bline as vcc rises, bring the largest shift to 3.3 %.

The figures were found with operating points on the power bench's netlist of each corner (ngspice with `op`, the bias cell swapped in), then confirmed by the benches below. The stage currents at the nominal supply moved by -0.8 to +2.4 % against the previous cell (largest at ss_hot), which the sparams bench covers.

## Enable edges

The first vce run of the repaired cell (commit 8c960a7, ff_hot) read 1.63 to 1.68 V on the helper, outside every case's window, 0.55 ns after the enable write at 65 ns. The hold switch released before the share switch, so for about 0.3 ns bline still sat at its disabled level with no hold current. The helper's current fell to a few hundred microamps and its collector rose towards vcc. A hold switch that shares the share switch's base node released together with it, but then bline's fall on the disable edge cut the helper off for a moment instead (1.51 V at ff_hot). A 3.75 pF cap_cmim from the helper's collector to gnd holds the collector for the half nanosecond that the helper's current dips. With it, the largest VCE of a bias device in the enable transient below is 1.36 V at ff_hot, and the vce bench reads 1.4532 V at ff_hot, set by the element's own stages.

## Saturated hold switch

With 21 kohm to its base the hold switch took about 26 uA at ff_cold for its 3 mA, and the write bench at ff_cold stopped at its first time point with "Timestep too small" on the share switch (clean-clone CI run of commit f1949b9). The same run with the hold's collector resistor made a hundred times larger failed the same way, so the hold switch's deep saturation was the cause, as with the share switch before (the note on bias disable and saturated switches). With 39 kohm it takes about 10 uA and only just saturates, like the share switch. The write bench then ran at every corner, and the hold still draws 1.5 to 2.9 mA while disabled.

## Results

`signoff sim signoff/orastep.toml bias_sag --corner tt,ss_cold,ss_hot,ff_hot,ff_cold --samples 0` on commit 086cda5:

| Corner | stage_shift_max_pct | Stage | iref_headroom_sag_v | bias_vce_min_v | Device |
|---|---|---|---|---|---|
| tt | 2.40 | switch drivers | 1.145 | 0.827 | master |
| ss_cold | 1.79 | switch drivers | 1.075 | 0.866 | shift |
| ss_hot | 2.34 | switch drivers | 0.985 | 0.745 | shift |
| ff_hot | 3.30 | switch drivers | 1.196 | 0.765 | master |
| ff_cold | 3.18 | selector, I path | 1.229 | 0.805 | master |

The limits are 5 % or less, 0.8 V or more and 0.7 V or more. With 1.15 times iref at ss_hot the largest stage shift, from operating points, is 2.6 % at 2.25 V on the die, 3.3 % at 2.20 V, 4.3 % at 2.15 V and 6.2 % at 2.10 V, so the cell holds about 170 mV under the 2.30 V of the row. The previous cell collapsed at 2.29 V.

In the disabled state the helper's largest DC VCE is 1.28 V at 2.625 V and 85 C (ff_hot, operating point). With the element switched on and off at 2.625 V and 85 C (a transient with enable_n stepped at 10, 30 and 50 ns, at 0.85 and 1.15 times iref) the largest VCE of any bias device is 1.36 V at ff_hot and 1.40 V at ff_cold, the helper at the disable edge (bias cell of commit 3915eaf with the 39 kohm hold drive).

## Reference current range

Operating points on the power bench's netlist with the bias cell of commit 3915eaf, iref stepped from 0.5 to 1.8 times nominal (0.05 steps from 0.55 to 0.85 and 1.15 to 1.4, coarser outside). The range is the run of steps around 1 times over which every stage current stays within 5% of its value at nominal iref and the corner's own supply, scaled by iref. The headroom is vcc less the pin at the top of that range.

| Corner | Range at the pin supply | Headroom at its top (V) | Range with the die at 2.30 V | Headroom at its top (V) |
|---|---|---|---|---|
| tt | 0.70 to 1.40 | 1.265 | 0.70 to 1.40 | 1.043 |
| ss_cold | 0.70 to 1.40 | 1.022 | 0.65 to 1.40 | 0.638 |
| ss_hot | 0.75 to 1.35 | 0.877 | 0.75 to 1.30 | 0.619 |
| ff_hot | 0.75 to 1.35 | 1.465 | 0.70 to 1.25 | 1.160 |
| ff_cold | 0.70 to 1.50 | 1.469 | 0.65 to 1.35 | 1.171 |

Over every corner and a die supply from 2.30 V up, the stages hold from 0.75 to 1.25 times nominal, 0.84 to 1.41 mA.

## The planted fault

tests/faults/helper_collector_diode.patch puts the Nx=8 diode back in place of the collector resistor. On a patched copy bias_sag read bias_vce_min_v 0.361 V at ss_cold (the helper) and missed the row at three corners, while the other two rows still passed.
