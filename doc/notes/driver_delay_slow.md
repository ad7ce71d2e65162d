# Clock-to-driver delay at the slow corners

## Cause

On the circuit of commit bebb268 the write bench reads a clock-to-driver delay of 0.7008 ns at ss_hot and 0.6991 ns at ss_cold, against the 0.7 ns of the project's row (`signoff sim signoff/orastep.toml write --corner ss_hot --samples 0`, and `--corner ss_cold`). The sw driver at the 125 ns load, where both drivers flip, sets it. The write bench with its tone across every load, as it stood at commit bebb268, reads 0.7008 ns on the same circuit, with every load's delay within 0.06 ps of the shortened bench, and the bias cell of commit e4248ac gives 0.7009 ns. Neither the shorter tone windows nor the reworked bias moved it. The note on switch levels recorded 0.697 ns at ss_hot on an earlier element.

The redrawn Gilbert cell carries about 13 fF on each switch line against 5 fF before (see the note on its layout), which the invert driver must also charge.

## Fix

Each switch driver's input divider feeds the pair's base from the kit buffer through 8 kohm, which with the base's capacitance slowed the edge by tens of picoseconds. A cap_cmim across that resistor passes the logic edge to the base at once. On copies of commit b344bc6 the write bench at ss_hot read 0.6557 ns with 14 fF (w=3u l=3u) and 0.6506 ns with 38 fF (w=5u l=5u), and the smaller one was taken. Its settle_error_deg also fell from 2.38 to 1.26 degrees.
