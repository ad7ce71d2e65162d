# Feed line

Each channel of the tile is fed from the splitter by a line of about 1 mm, which is more than half a wavelength at 110 GHz. cells/feed_line.spice models it as ngspice's lossy transmission line (LTRA) with per-metre R, L, G and C of a TopMetal2 microstrip over a Metal1 ground plane. The length is the parameter `length` in metres (default 1e-3). The ports a and b are the two ends, and gnd_a and gnd_b are the ground plane under each end.

| Port | Meaning |
|---|---|
| a | splitter end of the strip |
| b | channel end of the strip |
| gnd_a, gnd_b | ground plane at each end |

## Geometry

The stack comes from the kit's typical layer table (libs.tech/parasitics/itf/sg13g2_typ.itf), which layout/feed_line.py reads. The table lists its layers from the top down, each conductor sitting on the dielectric below it. The strip's height over the ground agrees within 0.04 um with the kit's 2.5D view of the back end (9.77 um).

| Quantity | Value |
|---|---|
| Strip | TopMetal2, 17.5 um wide, 3.0 um thick, 0.011 ohm/sq |
| Ground | Metal1 plane, 0.42 um thick, 0.110 ohm/sq |
| Oxide between them | 9.73 um, relative permittivity 4.1 |
| Loss tangent | not given by the kit |

The width is the nearest 0.5 um to the 17.34 um that gives 50 ohm.

## Formulas

Z0 and the effective permittivity are those of Hammerstad and Jensen ("Accurate Models for Microstrip Computer-Aided Design", IEEE MTT-S International Microwave Symposium Digest, 1980), with u = W/h:

Z0,air(u) = (η0 / 2π) ln[f(u)/u + √(1 + 4/u²)], with f(u) = 6 + (2π − 6) exp[−(30.666/u)^0.7528]

εeff(u) = (εr + 1)/2 + (εr − 1)/2 · (1 + 10/u)^(−ab)

Here a = 1 + ln[(u⁴ + (u/52)²)/(u⁴ + 0.432)]/49 + ln[1 + (u/18.1)³]/18.7 and b = 0.564 [(εr − 0.9)/(εr + 3)]^0.053. The strip's thickness t widens it to u1 = u + Δu1 in air and ur = u + Δur in the dielectric, with Δu1 = (t/πh) ln[1 + 4e / ((t/h) coth²√(6.517u))] and Δur = Δu1 [1 + sech√(εr − 1)]/2. Then Z0 = Z0,air(ur)/√εeff(ur) and εeff,t = εeff(ur) [Z0,air(u1)/Z0,air(ur)]².

The per-metre inductance is that of the strip in air, L = Z0,air(u1)/c, and the capacitance follows from C = √εeff,t /(Z0 c).

The skin depth is δ = 1/√(π f μ0 σ), with each metal's conductivity taken from its sheet resistance and thickness (σ = 1/(R□ t)). Metal1 is only 1.3 skin depths thick, so each conductor's surface resistance is the real part of (1 + j)/(σδ) · coth[(1 + j) t/δ], fed from one side. The per-metre resistance follows from Wheeler's incremental inductance rule ("Formulas for the Skin Effect", Proceedings of the IRE, 1942): R = Σ Rs,i (∂L/∂n_i)/μ0, where n_i is the recession of conductor i's surfaces. The strip's recession narrows and thins it and lifts its lower face, and the ground's recession only lowers the plane. The derivatives are taken by a 1 nm finite step.

G is ω C tan δ (εeff − 1) εr / [εeff (εr − 1)] when the table gives a loss tangent, and zero here because it gives none. R is taken at 110 GHz and held for every frequency, which is right for the band around the carrier and overstates the loss at low frequency.

## Values

`python3 layout/feed_line.py` prints them, and tests/test_feed_line.py holds the cell to them within its five significant figures.

| Quantity | Value |
|---|---|
| Skin depth at 110 GHz | 0.276 um (TopMetal2), 0.326 um (Metal1) |
| Surface resistance | 0.1197 ohm (TopMetal2), 0.1344 ohm (Metal1) |
| R | 6023.1 ohm/m |
| L | 284.89 nH/m |
| G | 0 |
| C | 115.11 pF/m |
| Z0 | 49.75 ohm |
| Effective permittivity | 2.947 |
| Loss | 0.526 dB/mm |
| Phase | 226.8 deg/mm |

The loss is about half the 1 dB/mm that the plan expects. The closed form of Pucel, Massé and Hartwig ("Losses in Microstrip", IEEE Transactions on Microwave Theory and Techniques, 1968) for the same geometry gives about 0.47 dB/mm, which supports the geometry's figure. What the formulas leave out raises it: the openings that Metal1's density rules put in a ground plane, surface roughness, and dielectric loss. A loss tangent of 1e-3 would add only 0.015 dB/mm. The oxide and nitride over the strip (TopMetal2 sits in 3 um of oxide under 0.4 um of nitride) are left out as well, so the line is a little lower in impedance and longer in phase than given.

## Model

ngspice offers two lossy line models, LTRA and TXL. Both were run with the 1 mm line between a 50 ohm source and a 50 ohm load, once in .ac at 110 GHz and once as a transient of a 110 GHz tone for 2 ns with a fixed 0.3 ps step (6,675 points). The transient amplitude and phase are taken by Fourier analysis of the last period, against the source's own. The exact value comes from the line's telegrapher equations with the same R, L, G and C.

| Model | .ac, v(b) | Transient, v(b) | Transient CPU |
|---|---|---|---|
| Exact | 0.4707 at 133.20 deg | | |
| LTRA | 0.4707 at 133.20 deg | 0.4712 at 133.24 deg | 1.86 to 1.90 s |
| TXL | 0.2205 at -64.60 deg | 0.2201 at -64.60 deg | 0.02 to 0.03 s |

TXL is about 70 times cheaper but wrong by 6.6 dB and 162 degrees, in .ac and in the transient alike. Without loss its .ac leaves the line open (1e-12), and its transient reads 0.464 at 119.1 degrees against 0.5 at 133.2 degrees. LTRA is therefore used. In .sp its S21 is -0.5250 dB at 133.20 degrees at 110 GHz, equal to the exact result to four digits at 100, 110 and 120 GHz, and a model card inside the subcircuit takes each instance's own length.

LTRA convolves every past time point at each new one, so its cost grows with the square of the run's points. At a fixed 0.3 ps step, 2, 4 and 8 ns took 2.3, 9.0 and 36.7 s. Under the write bench's step control (gear, reltol 3e-5, a gated behavioural tone, 100 ps maximum step), 10 ns with a 4 ns tone took 12,214 points and 7.1 s for one line, within 0.12 dB and 0.3 degrees of .ac.

## Transient view

In the tile's transients LTRA failed. It holds every step under the line's 5.7 ps delay even while the line is idle, so the tile's 40 ns settling run at ss_hot, with a first-cut card of the same delay, took 22,000 points of 1.6 ps and stopped at 35.7 ns with the time step too small, and the write bench stopped the same way. With NOSTEPLIMIT and TRUNCDONTCUT a static 3 ns run of the tile fell from 938 points to 70, but ngspice then stopped on "breakpoint in the past" at the first control edges, with quadratic or linear history interpolation alike. With the step limit kept, the write bench stopped with the time step too small 2 ns after the edge that enables all four channels, which the same bench with a lumped line passed. Even had it run, the step limit alone puts 40,000 points in the write bench, far over its budget.

The transient benches (tile_write and tile_power) therefore include cells/feed_line_transient.spice, which defines the same subcircuit as twenty sections of the same per-metre R, L and C, 50 um each (a pi of C/2, L and R, C/2). Between 50 ohm ends at 110 GHz it reads 0.003 dB and 0.37 degrees from LTRA (0.4705 at 132.83 degrees against 0.4707 at 133.20 degrees); ten sections read 1.5 degrees off and forty 0.09 degrees. A section's cut-off is 1.1 THz. The four lines are alike, so the balance and coupling figures see no difference, and the phase steps that the write bench reads are differences at one channel. The small-signal benches (splitter and tile_sparams) keep LTRA. tests/test_feed_line.py holds the sections' values to the LTRA card.

## Not checked

No field solution checks the formulas, and the ground plane's openings, the cover over the strip, the line's bends and its coupling to the other three lines are not modelled. The ends join the splitter and the channels directly, with no model of the transitions.
