# Tone of the write bench

## Cause

The plan made the 110 GHz tone a PWL source with a vertex every 0.3 ps inside its windows, so that the vertices would force fine steps there and only there. In ngspice every PWL vertex is a breakpoint, and the step after a breakpoint is first order and cut to a tenth of the distance to the next one. The write bench at tt took 570,000 accepted points and 9.5 minutes, and its transient file had two equal time points, which the measurement code refuses.

The accuracy was worse than the step count suggests. Run to 89 ns at tt, the output phase against the tone read 2.3 degrees away from a run with a fixed 0.3 ps maximum step, at each of 84, 86 and 88 ns.

| Tone (run to 89 ns at tt) | Accepted points | CPU | Phase at 84, 86, 88 ns (deg) |
|---|---|---|---|
| PWL, vertex every 0.3 ps | 189,730 | 218 s | 157.82, -111.05, -111.23 |
| gated sine, free step | 77,956 | 113 s | 155.47, -113.16, -113.35 |
| gated sine, 0.3 ps maximum step | 336,660 | 397 s | 155.45, -113.16, -113.33 |
| gated sine, free step, trtol 7 | 39,619 | 74 s | 148.69, -119.52, -119.70 |

## Fix

The tone is a behavioural source, the sine times a PWL gate whose only vertices are the ends of the 0.3 ns ramps. The sine is evaluated at every time point, the maximum step stays at 100 ps, and the circuit's own truncation error sets the fine steps inside the windows, where the tone moves every node. Outside the windows the steps are long. The default trtol that ngspice sets with XSPICE devices present (1) is kept, because trtol 7 moved the phase by 7 degrees.

The write_step bench repeats this comparison on every run: the state-0 and state-1 windows of the write bench are run with the free step and with a 0.3 ps maximum step, and step_check_deg is the largest phase difference between the two.

## Absolute phase and step size

A later run of the short write_step bench at tt showed that the absolute output phase does not settle with the step until well below 0.3 ps. Against the free-step run, a 0.3 ps maximum step moved the phase by 1.2 degrees and a 0.1 ps maximum step by 7.7 degrees, with 0.9 dB more amplitude. Second-order gear makes every reactance about 1.5% too large at 0.3 ps (0.2% at 0.1 ps), and the chain of tuned stages turns that into degrees of insertion phase. The state step and the settling change, which are all that the write bench reads, moved by 0.54 and 0.03 degrees at 0.3 ps and by 0.30 and 0.02 degrees at 0.1 ps, so write_step now compares those. The absolute offset is still printed as absolute_offset_deg, and no figure of the element depends on it.

## Step control at ss_cold

Run at every corner, the state step of the free-step run at reltol 1e-4 differed by 1.52 degrees from the 0.3 ps run at ss_cold and by 1.43 degrees from a 0.1 ps run, which is over the 1 degree that the write bench's step control must hold. At reltol 3e-5 the free run takes about half as many points again and comes within 0.6 degrees of the 0.1 ps run at ss_cold. The write and write_step benches run at reltol 3e-5, and write_step's reference is a 0.1 ps maximum step, tighter than the 0.3 ps of the plan, because the 0.3 ps run was itself further from the 0.1 ps run than the free run was.

## Step control of the step check

With the core extracted and the chain retuned, the write_step bench read a step_check_deg of 1.028 degrees at ff_cold, above its 1 degree row. Its log and the write bench's log differ in one line: the write bench prints "Reducing trtol to 1 for xspice 'A' devices", because it holds the cosimulated logic and its bridges, while write_step drives the kit buffers from plain sources and kept ngspice's default trtol of 7. The free step that write_step checked was therefore coarser than the write bench's own. write_step now sets trtol=1, which is the write bench's step control, and reads 0.043 degrees at ff_cold (`signoff sim signoff/orastep.toml write_step --corner ff_cold`), with 86,000 accepted points against 45,000 before. Tightening reltol to 2e-5 at trtol 7 had read 0.78 degrees.

## Tolerance with the short windows

With the tone on only around the reads, the write and write_step benches went back from reltol 3e-5 to 1e-4, now with trtol=1 in both. On the circuit of commit f3d046c step_check_deg read 0.19, 0.09, 0.41, 0.48 and 0.31 degrees at tt, ss_cold, ss_hot, ff_hot and ff_cold, under the 1 degree row, against 0.10 to 0.20 degrees at 3e-5. The write bench's state steps moved by 0.2 degrees at most, and its run took 45 s at ss_hot and 89 s at ff_cold against 82 and 140 s (`signoff sim signoff/orastep.toml write write_step --samples 0` on copies of that commit).

## Windows around the reads

With the tone on from 2 ns before each load to 3.5 ns after it, 99% of the write bench's 327,000 accepted points at tt lay inside the windows, about 10,000 a nanosecond, and the bench took 799 s of CPU (circuit of commit e4248ac). The tone is now on only around the twelve instants at which a figure reads the phase (84, 86, 88, 106, 108, 126, 128, 146, 148, 164, 166 and 168 ns), each for 0.28 ns: a 0.1 ns rise, 0.1 ns to the nominal read time, 0.05 ns that cover the clock's 25 ps crossing delay and the two carrier periods read, and a 0.03 ns fall. The windows come from measure/write.py, which the tone generator and the post script share.

The lead was checked at tt with the element held in state 0 through benches/harness/static_control.inc, against a tone that stays on, with the write bench's options and free step (ngspice on the circuit of commit 8fc4d6d). The table gives the phase and gain read at each lead, less those of the continuous tone.

| Rise (ns) | Lead (ns) | Phase (deg) | Gain (dB) |
|---|---|---|---|
| 0.1 | 0.05 | 0.082 | -0.012 |
| 0.1 | 0.1 | -0.007 | -0.0002 |
| 0.1 | 0.15 | -0.005 | -0.0008 |
| 0.1 | 0.3 | -0.003 | -0.0003 |
| 0.3 | 0.05 | 0.023 | -0.004 |
| 0.3 | 0.1 | -0.004 | -0.0002 |

The RF network settles to 0.01 degree within 0.1 ns of the end of a 0.1 ns rise, and the actual lead is 25 ps longer, because the reads follow the clock's crossing. The fall only has to come after the read, and is short, because the points of a falling tone cost as much as those of a full one.

The write_step bench uses the same windows around its own three reads. The select input moves at 0.35 ns, state 0 is read 0.1 ns before that, and the settling and the settled state 1 are read 1 and 3 ns after it, so the fixed-step run covers 3.43 ns (34,300 points) instead of 8.5 ns.
