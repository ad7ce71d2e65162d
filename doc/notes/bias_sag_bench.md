# The bias_sag bench

The bench runs three 40 ns transients with the element enabled in state 0 and no tone. The first is at the corner's own supply with nominal iref. The second sets iref 15% high and the supply source to 2.30 V plus the first run's drop across the 0.2 ohm bond, scaled by 1.15. The third trims the source by the die voltage that the second reached, and its readings are used. In the clean runs the die sits within 0.5 mV of 2.30 V, and measure/bias.py refuses a run more than 2 mV away.

Each stage current is read as the voltage across its own emitter, tail or feed resistor over the last 2 ns, and each stage is compared with itself, so the resistors' corner values drop out. The bias cell's devices are listed from the cells by benches/harness/bias_hbts.py (`make bias_sag`), so a device added to the cell is read too, and measure/bias.py fails a run that lacks one. A device counts as conducting above 1 uA of collector current. The share and hold switches carry picoamps when enabled, and the level shift about 10 uA.

## ngspice lookups that fail after a rerun

At tt the first version of the bench stopped on the third run's reading with "no such vector as 'v(xdut.xgilbert_stage.xgilbert.tail_e)'", although `display` listed that vector in the same plot and the same line had worked on the first run and at every other corner. Adding `display` before the measurement made the error go away, so it was not the circuit. Each stage voltage is now copied into a vector of its own with `let` before `meas` reads it (benches/element/bias_sag_read.ngs), and the bench ran at all five corners.

## Later runs start away from equilibrium

ngspice starts the second and third transients from an initial point whose balun secondaries differ by up to 0.16 V, which a DC solution cannot have. The differential buffer's two sides then differ by up to 4 mV at the emitters in the first nanosecond. By the 38 to 40 ns window the difference is 5 uV (tt, third run), so the readings are settled.
