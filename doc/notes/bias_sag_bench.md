# The bias_sag bench

The bench runs two 40 ns transients with the element enabled in state 0 and no tone. The first is at the corner's own supply with nominal iref. The second sets iref 15% high and the supply source to 2.30 V plus the first run's drop across the 0.2 ohm bond, scaled by 1.15, which leaves the die within 0.5 mV of 2.30 V. measure/bias.py refuses a run more than 2 mV away.

After each run the bench writes the supply, the pin, the nodes across every stage's emitter, tail or feed resistor, and the collector, emitter and current of every bias device (wrdata). measure/bias.py takes the time-weighted mean of each over the last 2 ns. Each stage is compared with itself, so the resistors' corner values drop out. The column list comes from the cells (benches/harness/bias_columns.py, `make bias_sag`), so a device added to the bias cell is read too, and the post script checks the columns that the bench echoes against the netlist that ran. A device counts as conducting above 1 uA of collector current. The share and hold switches carry picoamps when enabled, and the level shift about 10 uA.

## Vectors lost in a third run

The first version of the bench ran three transients (the third to trim the die voltage) and read each with ngspice's `meas`. At tt it stopped on the third run's reading with "no such vector as 'v(xdut.xgilbert_stage.xgilbert.tail_e)'", although `display` listed that vector in the same plot. With each voltage copied into a vector of its own first, it ran in the working tree, and then failed the same way on another node at ff_hot in the clean-clone CI run of commit 934803a ("RHS v(xdut.xgilbert_stage.xgilbert.sink_b) invalid"), while 32 further runs of that run's own deck and cells read every vector. The fault is intermittent and lies in ngspice, not in the circuit.

The bench now runs two transients with a `reset` between them, as write_step does, reads nothing with `meas` after the first, and leaves the averaging to the post script. The trim run was dropped, because the first estimate already holds the die within 0.5 mV.

## Runs start away from equilibrium

With three runs and no reset, ngspice started the later transients from an initial point whose balun secondaries differed by up to 0.16 V, which a DC solution cannot have. The differential buffer's two sides then differed by up to 4 mV at the emitters in the first nanosecond and by 5 uV by the 38 to 40 ns window (tt, third run), so the readings were settled even then.
