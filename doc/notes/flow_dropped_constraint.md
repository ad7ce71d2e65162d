# Flow and a constraint that names nothing

While the flow script was written, an SDC line naming a clock that does not exist was tried on purpose. OpenSTA only warned (STA-0138), dropped the line, and the flow ran to the end with positive slack, so the script would have reported timing of a design that was not constrained as written.

Cause: the flow treats an SDC line whose object is not found as a warning, not an error.

Fix: flow/run.py fails on any `[WARNING STA-` line in the flow's step logs. A clean run of the control block has none.
