# Input compression, attempt 3

Change: the search of attempt 2 with the gain at ss_hot held at -0.5 dB or more, which leaves 1.5 dB to the -2 dB limit of the specification.

Run: `signoff sim signoff/orastep.toml compression --corner ff_cold` on the schematic, in a copy of the project with the sizes that the search found.

| Figure | Value |
|---|---|
| Gain at ss_hot, worst state | -0.50 dB |
| Gain at ff_cold, state 0 | 20.88 dB |
| p1db_dbm at ff_cold | -23.69 dBm |
| p1db_dbm at tt | -15.94 dBm |

Result: missed by 8.7 dB, the best of the three. These sizes were not kept, because the extracted core takes about 1 dB off the gain at ss_hot and would leave less than 1 dB to the gain limit.
