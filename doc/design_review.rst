Design review
=============

The plan of the element was reviewed before any circuit was drawn, by reading and hand
calculation only. Every failing case below was worked through the plan, and the plan was changed
to carry each fix before design started. No limit of the specification was eased. Two further
cases came from a second reading of the plan (S1, S2), five from a review of the first
element as built on the schematic (E1 to E5), four from a review of the drawn core and of
CI's run time (C1 to C4), and three from a review of the repaired core (C5 to C7). They are
entered at the end of the table. The plan of the channel and tile was reviewed in the same way
before any of it was designed (T1 to T5). One case came from a reading of the datasheet (D1).

The last column names the test or run that covers each case. A run that exists now is named by
its bench in ``signoff/orastep.toml``, or for the channel and tile in ``signoff/orastep_tile.toml``; one
that comes with later work says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A selector that isolates the unselected path by only 20 dB moves states 0 and 1 in
       opposite directions and costs about 11 degrees on the 90 degree step, 8 degrees RMS on
       its own.
     - serious
     - Isolation of 29 dB or more is the selector's aim at every corner from 105 to 115 GHz.
       The dump collectors return to their own decoupled node, and each select line has a
       series trap that grounds it at 110 GHz.
     - The ``quad_selector`` bench prints selected and leaking gain in both states, and the
       project's row ``selector_isolation`` holds its worst isolation to 29 dB at every corner.
       ``sparams`` (``phase_rms_deg``, ``gain_rms_db``) at every corner.
   * - R2
     - With enable low, or under reset, the stage currents stop and the middle node of each
       stack floats up, so a lower device can see most of the supply at 2.625 V and 85 C.
     - serious
     - Enable low (enable_n high) shares the reference current with an eight-times copy of
       the bias master, which leaves every stage at about a quarter of its current. The switch
       drivers' dividers and the cascode divider are not switched by enable, so every top base
       stays at its level.
     - The ``vce`` bench runs the reset state, enable low and an enable low, high sequence at
       2.625 V and 85 C for every process corner, and names the device that sets
       ``vce_max_v``.
   * - R3
     - A source with a 0 V port pulls the DC-coupled RC arm, and with it the I buffer's base,
       towards ground.
     - serious
     - A 0.6 pF cap_cmim blocks DC at rf_in inside ``rccr_quadrature``, and both arms are
       biased from ``vb_in`` through equal rppd resistors.
     - ``sparams`` with its 50 ohm ports attached, at every corner (``gain_min_db``,
       ``s11_max_db``); the ``front`` bench prints both buffers' currents with the port on.
   * - R4
     - The Gilbert cell and the differential buffer had no supply pin, so their resistive
       loads and dividers had no DC source.
     - moderate
     - Both cells have a vcc pin. Their inductive loads sit in ``element.spice``, outside
       the cells that will be drawn.
     - The ``back`` bench prints every branch current at the corner. LVS of the drawn cells
       comes with the layout.
   * - R5
     - At -10 dBm the output current exceeds a 2 mA quad pair, so the quad cuts off every
       cycle and the figures are read on a clipped waveform.
     - moderate
     - Nominal carrier -25 dBm in the write bench, rated maximum -15 dBm in the vce bench.
       The first element still overdrove its quad at -15 dBm, because its gain was 11 dB above
       target; the differential buffer's gain was cut by 5 dB and the quad pairs run at
       2 x 4 mA.
     - ``write`` and ``vce`` run at those levels. The input compression sweep is not built
       yet and stands in ``signoff/pending``.
   * - R6
     - XSPICE bridges default to 1 ns delays and 0.1/0.9 thresholds, so the load would land
       about 1.8 ns after the clock.
     - serious
     - Every adc bridge has 1 ps delays and thresholds at 0.45 and 0.55 of vddd, and every dac
       bridge a 50 ps edge.
     - ``write`` prints ``driver_delay_ns``, the worst clock to switch driver delay, beside
       ``settle_error_deg``; the project's row ``driver_delay`` holds it to 0.7 ns. It reads
       0.73 ns at the ss corners and stands in ``signoff/pending``.
   * - R7
     - A strong tone switched on just before the load shifts bias and self-heating, which
       reads as settling error, and the state-0 reference came from the enable write.
     - moderate
     - -25 dBm from 2 ns before each load, 40 ns after the enable write, states judged against
       the second state-0 load, and a final write to a foreign address.
     - ``write`` prints ``foreign_change_deg`` at every corner, and the project's row
       ``foreign_write`` holds it under 1 degree.
   * - R8
     - ngspice holds one maximum step for the whole transient, so 0.3 ps over the full span
       is about 400,000 steps.
     - moderate
     - The maximum step is large, and the tone is fine only inside its windows. A PWL tone with
       a vertex every 0.3 ps turned out slow and 2 degrees off, because ngspice takes a
       first-order step after every vertex, so the tone is a sine gated by a PWL envelope and
       the circuit's truncation error sets the steps inside the windows.
     - ``write`` prints ``accepted_points`` and ``cpu_s``. The ``write_step`` bench runs one
       state change with the free step and with a fixed 0.1 ps step, and the project's row
       ``step_control`` holds the difference in state step and settling under 1 degree.
   * - R9
     - At ss_hot the gm stages lose about 2.3 dB each against tt, twice the plan's first
       allowance, which puts the lowest state near the -2 dB limit.
     - serious
     - Budgets restated per stage, typical transducer gain target +8 dB, current allowed to
       grow to 42 mA.
     - Block gain table at tt and ss_hot in the block gain note, from the ``front``,
       ``back`` and ``quad_selector`` benches; ``sparams`` ``gain_min_db`` at every corner.
   * - R10
     - Phase allowances added per state with aligned signs give 7.8 degrees RMS, against the
       6.5 degrees of a root-sum-square.
     - moderate
     - Budgets per state with aligned signs, RMS over N = 4 as the ``sparams`` figure takes
       it.
     - ``sparams`` prints the phase error of every state. The model bench's per-state errors
       come with the model.
   * - S1
     - Rollett K from the input to the differential output cannot see a common-mode
       instability: the conducting quad devices share one switch line, and their common-mode
       currents see the driver.
     - serious
     - K and the magnitude of delta are taken on both the differential and the common-mode
       two-port of the same 3-port, and ``k_min`` and ``delta_max`` report the worse mode.
     - ``sparams`` prints ``k_min_dd``, ``k_min_cc``, ``delta_max_dd`` and ``delta_max_cc``
       with the mode and state that set the figures; a test feeds a network whose
       common-mode K is the worse one.
   * - S2
     - A phase write at 2.625 V and 85 C moves a switch base through mid-swing, which lowers
       the common emitter and raises VCE at every write, so a bench of static states reads
       low.
     - moderate
     - The vce transient writes 0, 1, 3, 2, 0, so each bit rises and falls under the
       -15 dBm tone, and the worst includes those moments.
     - ``vce`` at every process corner at 2.625 V and 85 C.
   * - E1
     - The chain was tuned about 20 GHz low. The gain peaked at 87 GHz at tt, 105 to 115 GHz
       lay on the upper skirt, and the gain at 110 GHz ran from 1.9 dB at ss_hot to 23.0 dB at
       ff_cold. Extracted capacitance on the core would have moved every resonance lower still.
     - serious
     - The input match, the quadrature shunt inductors, the balun primary and both inductive
       loads are centred on 110 GHz, the balun primary is damped by 290 ohm, and the
       differential buffer is degenerated by 8.5 ohm. The loads outside the drawn cells were
       retuned on the extracted netlists. The gain still spreads by about 22 dB over the
       corners, because each gm stage follows the HBT's current gain at 110 GHz.
     - The project's rows ``tilt`` and ``peaking`` (``sparams``, at most 3 dB each) at every
       corner, with the core extracted; ``make crossed`` runs them at the crossed corners.
   * - E2
     - At ff_cold the -25 dBm write tone was already compressed, and the input compression
       sweep of R5 had not been built.
     - serious
     - The ``compression`` bench steps the tone from -40 to -6 dBm and gives the input 1 dB
       point. Three attempts at the gain spread left it at -23.7 dBm at best at ff_cold, against
       -15 dBm, because the output compresses near -4 dBm and ff_cold keeps about 22 dB more
       gain than ss_hot. The row stays unmet.
     - The project's row ``compression`` at every corner, listed in ``signoff/pending`` with its
       three attempts.
   * - E3
     - In the 20-sample mismatch run at tt one sample read 10.37 degrees RMS phase error. The
       CE buffers set it, because the kit draws one area factor for each npn13G2 instance
       whatever its size, and the buffer's capacitance detunes its tuned base node.
     - serious
     - Each CE buffer is four Nx=1 devices, so it averages four draws. The sigma fell from 2.73
       to 1.44 degrees on the schematic and is 1.90 degrees with the core extracted.
     - The locked rows ``phase_rms_mismatch`` and ``gain_rms_mismatch`` (every one of 20
       samples within the specification's limits) and the stretch row ``mismatch_phase``.
   * - E4
     - Sdd22 is about -1.5 dB at 110 GHz. No row of the specification covers the output match.
     - moderate
     - None now. The driver amplifier's input is designed against it.
     - The datasheet's plot of Sdd22, which comes with the datasheet.
   * - E5
     - A write whose load never happens, or lands one clock late, read as settled, because the
       phase 1 ns after the load was compared with the phase 3 ns after it.
     - moderate
     - ``settle_error_deg`` compares the phase 1 ns after the load with the new state's phase
       3 ns after it, which is used only where it lies within 15 degrees of the expected step, and
       otherwise with the expected phase itself.
     - ``write`` at every corner, and tests of the write measurement with records whose state-1
       and state-3 loads never happen.
   * - C1
     - The line from the differential buffer to the Gilbert cell was modelled at 30 um while
       the drawn pins were at least 75 um apart, which takes the lowest-state gain at ss_hot
       to -1.8 dB and the tilt over its 3 dB row.
     - serious
     - The Gilbert cell stands on the differential buffer, its inputs at the pitch of the
       buffer's outputs, so the interstage route is 1.22 um a side. element.spice gives it
       0.12 fF a side, and the loads outside the cells were retuned for the redrawn core.
     - ``tests/test_layout.py`` holds the interstage load of element.spice to the ports that
       the drawing scripts report; ``sparams`` at every corner with both cells extracted (lowest-state
       gain 1.67 dB at ss_hot, tilt 2.56 dB at worst, in the CI run of commit 5142f86).
   * - C2
     - The Gilbert cell's tail straps, Metal3 at 0.5 um, were about 6.9 ohm a side in series
       with its 4 ohm emitter resistors, which capacitance-only extraction cannot see.
     - serious
     - Every RF strap of both cells is drawn wide, stacked or short enough, through via fields
       of tens to hundreds of cuts, that its resistance is under a tenth of the resistance in
       series with it. The drawing scripts report each strap's resistance from its geometry.
       Extraction stays capacitance only.
     - ``tests/test_layout.py`` holds every reported strap under a tenth of its series
       resistance; ``sparams`` at every corner with the redrawn cells.
   * - C3
     - The iref pin sat one VBE above the bias line, 2.1 V at ss_cold, which left a reference
       source tied to vcc 0.27 V. The gain at ss_hot moved 1 dB for 10% of reference current.
     - serious
     - The reference enters the bias master's collector directly, and the beta helper takes
       its base from a node one diode above the pin, fed from vcc by a 19.3 kohm rppd. The pin
       sits near the bias line, 1.0 V or more below vcc at ss_cold, and every stage current
       stays within 1.7% of its former value at every corner.
     - The project's rows ``iref_headroom`` (the pin 0.8 V or more below vcc, every corner),
       ``gain_min_iref`` and ``phase_rms_iref`` (the specification's limits at 0.85 and 1.15
       times the reference current, every corner). In the CI run of commit 5142f86 the pin
       left 0.98 V at worst (ss_hot) and the gain at ss_hot with 15% less current was 0.15 dB.
   * - C4
     - On a slower machine of the same kind the write and vce benches ran past their
       20-minute time-outs, and CI used 236 CPU-minutes against 90 in the reference run.
     - serious
     - The write, write_step and vce benches carry the tone only where a figure reads the
       phase or the peak, the compression bench holds each level 0.2 ns with a 0.125 ps step,
       and the four run with KLU. Their time-outs are ten times the times measured here or more.
     - The run-time table of the datasheet, from the clean-clone CI run of commit 5142f86:
       CI took 8 min 4 s on 8 cores, write and write_step 62 to 116 s a corner, vce 120 to
       130 s and compression 80 to 120 s, 42.6 CPU-minutes for the element's benches. vce and
       compression at ss_hot are still at or over 2 minutes, and the CPU total over 30 minutes,
       on a machine on which the unchanged compression bench ran about twice as long as in
       the reference run; both stay open.
   * - C5
     - The beta helper of the bias cell sat in saturation, its collector one diode below vcc
       (VCE 0.36 V at ss_cold), so its base current outran its feed as the supply fell. At
       ss_hot with 1.15 times iref the bias collapsed about 80 mV under the low supply, which a
       tile's shared grid can take.
     - serious
     - The helper's collector hangs on a 245 ohm resistor with 3.75 pF to ground, and a switch
       that follows enable holds about 2 mA through the helper while disabled, so its VCE stays
       between 0.75 and 1.3 V. The level shift is a VBE multiplier and the tap chain a
       diode-connected unit, so every conducting bias device keeps a full VBE. A 98 kohm
       resistor from vcc to the master's base offsets the stages' self-heating, which falls
       with the supply.
     - Bench ``bias_sag`` and the project's rows ``stage_shift_max`` (5% or less with the die at
       2.30 V and 1.15 times iref), ``iref_headroom_sag`` (0.8 V or more there) and
       ``bias_vce_min`` (0.7 V or more), every corner; the planted fault
       ``helper_collector_diode``. In the CI run of commit fe1dc0d: 3.30% at worst (ff_hot),
       0.985 V (ss_hot), 0.745 V (ss_hot, the level shift).
   * - C6
     - The differential buffer's 33 pH loads had no room at the stacked interstage without a
       lead, and 5 pH of lead took the tilt at ss_hot over its row.
     - serious
     - ``layout/placement.py`` places a TopMetal2 footprint for each of the four load
       inductors beside the stacked cells and reports each lead (30.95 um for the buffer's,
       46.7 um for the Gilbert cell's). element.spice models each lead at 0.5 pH and 0.1 fF
       per um, and the inductors are shortened by their leads. The buffer's load was retuned to
       31 pH with its lead.
     - ``tests/test_layout.py`` holds the leads of element.spice to the placement's report;
       ``sparams`` at every corner (tilt 2.80 dB at worst, ff_cold, in the CI run of commit
       fe1dc0d); the vce bench at ff_hot with the load 10% either side,
       in the note on inductor leads.
   * - C7
     - The vce row ran at nominal iref only. At ff_hot the differential buffer's cascode read
       1.4628 V at nominal and 1.494 V at 1.15 times iref.
     - serious
     - vcas rises from 0.83 to 0.85 of vcc. A lower vcas, as first proposed, gives the cascode
       more of the supply (1.570 V at 1.15 times iref with 0.81 vcc). At 0.85 the cascode with
       the rated tone and the input device when disabled set about equal peaks.
     - The project's row ``vce_iref`` (the vce bench at 0.85 and 1.15 times iref, every
       corner). In the CI run of commit fe1dc0d: 1.472 V at worst (ff_hot, 1.15 times).
   * - T1
     - The driver's input at the edge of a -10 dB match. The element's output is nearly a
       current source (about 580 ohm a side), so its swing and its quad's VCE follow the
       driver's input resistance: into 96 ohm a side the quad reaches about 1.55 V at 2.625 V
       and 85 C, into 26 ohm a side ss_hot loses 2.5 dB of gain.
     - serious
     - The driver's input is matched with a resistive part (85 ohm from the first base to the
       bypassed bias line, with a shunt inductor), so it holds over the corners; the element's
       gain and VCE are judged again with the driver as its load.
     - Rows ``driver_input_match`` and ``driver_input_match_n`` (``driver_sparams``, -15 dB or
       less each side, 105 to 115 GHz), ``channel_element_gain`` (``channel_sparams``) and
       ``channel_vce`` (``channel_vce``), every corner. In the CI run of commit 717154a:
       input S11 -18.2 dB at worst (ff_cold), the element's lowest-state gain
       with the driver as its load 3.27 dB at worst (ss_hot), and the channel's largest VCE
       1.4977 V (ff_hot, 1.15 times the references, the element's differential buffer).
   * - T2
     - Output power at ss_hot: the element gives about -13.7 dBm there at the rated carrier, so
       +6 dBm needs about 20 dB from the driver, more than three stages give; the element and
       a driver of 140 mW already passed the old power rows.
     - serious
     - Five stages a half, each a cascode on its own current sink, the sinks denser than the
       signal devices; the final stage two stacks into a low-pass match that takes the feed to
       about 30 ohm at the collectors. Channel power 300 mW at tt.
     - Rows ``driver_gain`` (20 dB or more), ``channel_pout`` (+6 dBm or more at the rated
       carrier, ``channel_power``) and ``channel_power`` (300 mW or less at tt,
       ``channel_supply``). In the CI run of commit 717154a: driver gain 21.6 dB at
       ss_hot; output power +3.5 dBm at ss_hot, unmet after three recorded attempts
       (doc/notes/driver_attempts) and pending, +7.1 to +9.1 dBm at the other corners; 297.1 mW
       at tt.
   * - T3
     - The driver's final stage at 2.625 V and 85 C: saturated, it swings from its knee to about
       twice its DC VCE, so the 1.5 V rule needs 0.92 V DC or less there while +6 dBm needs
       0.8 V or more at 2.375 V; a resistor feed would follow vcc and lose its drop when
       disabled.
     - serious
     - Every stage is a stack: the upper base follows vcc less a fixed drop from a divider that
       enable does not switch, the lower device's base sits on the divider's lower tap, and the
       sink's bypassed collector below it is the drop that holds when the current stops; no
       collector has a resistor feed. Disabled, the bias leaves each stage about a tenth of its
       current.
     - The channel's vce bench at 2.625 V and 85 C with the driver saturated, disabled, in
       reset and across enable changes, at 0.85, 1 and 1.15 times both references, every
       corner: rows ``channel_vce`` (1.5 V), ``driver_vce_dc`` and ``channel_vce_dc`` (1.3 V DC).
       In the CI run of commit 717154a: 1.4977 V at worst
       (ff_hot, 1.15 times the references, set by the element's differential buffer); the
       driver's largest DC VCE 1.149 V; ``channel_vce_dc`` 1.464 V, set by the element when
       disabled, unmet and pending (the note on the element's DC headroom).
   * - T4
     - A gain word ahead of a saturated driver moves the output by 1 to 2 dB at tt and by
       about 12 dB at ss_hot, and changes the driver's AM-PM with every code.
     - serious
     - The gain word is withdrawn; amplitude control will be planned from the channel's
       measured large-signal behaviour once the tile stands.
     - Not built yet: amplitude control stands in ``signoff/pending``. The channel's output
       power and phase at the rated carrier over the corners (``channel_power``) are the
       measured behaviour it will start from.
   * - T5
     - Three aggressors: an update moves three channels at once, and with 20 dB of isolation
       and a reflection change of 0.3 a state the victim sees 3.3 degrees and 0.49 dB.
     - serious
     - The element's input reflection changes by 0.1 or less between any two states, because
       the selector switches after the buffers.
     - The tile's rows, every corner, in the CI run of commit 01aedac: ``tile_reflection_change``
       (each element's input reflection between two of its states inside the tile, 105 to 115
       GHz, 0.1 at most) 0.030 at worst (ff_cold); ``tile_coupling_phase`` and ``tile_coupling_gain`` (channel 0
       at 110 GHz as the other three change state together, 16 patterns, small signal, 2 deg
       and 0.3 dB) 0.086 deg and 0.007 dB at worst (ff_cold); ``tile_coupling_rated_phase`` and
       ``tile_coupling_rated_gain`` (the same at the rated carrier, from the write bench's update
       that moves three channels while channel 0 holds) 1.30 deg (ff_cold) and 0.042 dB (ss_hot) at worst; ``splitter_isolation``
       23.6 dB at worst (ss_hot). All are met.
   * - D1
     - The datasheet's 1 ns phase row read as against the final phase, which drifts after 3 ns,
       and said nothing of writes that enable the element.
     - moderate
     - Both are stated.
     - Datasheet: Control register, Electrical characteristics.
