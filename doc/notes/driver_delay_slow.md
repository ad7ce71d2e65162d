# Clock-to-driver delay at the slow corners

## Cause

On the circuit of commit bebb268 the write bench reads a clock-to-driver delay of 0.7008 ns at ss_hot and 0.6991 ns at ss_cold, against the 0.7 ns of the project's row (`signoff sim signoff/orastep.toml write --corner ss_hot --samples 0`, and `--corner ss_cold`). The sw driver at the 125 ns load, where both drivers flip, sets it. The write bench with its tone across every load, as it stood at commit bebb268, reads 0.7008 ns on the same circuit, with every load's delay within 0.06 ps of the shortened bench, and the bias cell of commit e4248ac gives 0.7009 ns. Neither the shorter tone windows nor the reworked bias moved it. The note on switch levels recorded 0.697 ns at ss_hot on an earlier element.

## Fix

Open. The margin lies in the switch drivers, whose outputs the note on switch levels last made faster.
