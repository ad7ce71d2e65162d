# Back-end bias references

This note records the design as it stood at commit 52134e5. Sizes and figures given here may have changed since; the netlists in cells/ are current.

## Density of the reference device

The first references for the diff_buffer tail (s_ct) and the gilbert sinks (vb) ran their single-emitter npn13G2 at 0.45 and 0.5 mA, less than half the current density of the stages they mirror. The stage currents then fell with the corner, to 4.12 mA a side in the diff_buffer and 7.8 mA in the gilbert tail at ss_hot against 4.36 and 8.44 mA at tt, because the VBE difference between the two densities grows with temperature and with the emitter and base resistance of the slow process. Each reference now runs at the density of its stage (Nx=1 at 1.125 mA for the diff_buffer, Nx=1 at 1 mA for the gilbert), which holds every stage current within 3% from ss_hot to ff_cold.

## Base current in the series resistor

The 2 k rppd between a reference and its stage carries the base current of the whole stage, which is 9 mA and 15 mA of collector current here. At ss_hot, where beta is near 200, that drop is about 0.1 V at s_ct and 0.15 V at vb, against emitter drops of only 0.2 V and 0.15 V. A resistor from the reference collector to its base, of the current ratio times the series resistor (16 k and 30 k), puts the same drop into the reference so that the two cancel to first order.

| Reference | Device | Emitter resistor | Current | Ratio | Base resistor | Node at tt |
|---|---|---|---|---|---|---|
| diff_buffer tail, fed to s_ct | npn13G2 Nx=1 | rsil w=1u l=24.5u (about 180 ohm) | 1.125 mA | 8 to the 9 mA tail | rppd w=1u l=61.3u (16 k) | s_ct 1.08 V |
| gilbert sinks, fed to vb | npn13G2 Nx=1 | rsil w=1u l=20.8u (about 155 ohm) | 1 mA | 15 to the 9 mA tail and two 3 mA sinks | rppd w=1u l=115.1u (30 k) | vb 1.02 V |
