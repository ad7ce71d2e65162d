# Input compression, attempt 2

Change: every tuning and degeneration value of attempt 1 searched for the lowest gain at ff_cold, with the gain at ss_hot held at 1.5 dB or more and tilt and peaking at 2.7 dB or less.

Run: `signoff sim signoff/orastep.toml compression --corner ff_cold` on the schematic, in a copy of the project with the sizes that the search found.

| Figure | Value |
|---|---|
| Gain at ss_hot, worst state | 1.50 dB |
| Gain at ff_cold, state 0 | 23.84 dB |
| p1db_dbm at ff_cold | -26.75 dBm |

Result: missed by 11.8 dB. Degeneration and retuning moved the gain spread between ss_hot and ff_cold by less than 2 dB.
