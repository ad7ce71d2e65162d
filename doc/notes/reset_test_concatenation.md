# Reset test and a concatenated unknown check

The first cut of the reset test checked `$isunknown({phase, enable})` at every sample. In Icarus 13.0 it counted all 94 samples as failures, although phase and enable printed as known zeros and ones in every one of them. The same expression on the outputs one at a time reads them as known.

Cause: Icarus 13.0 reports the concatenation of the two output nets as unknown. This is a simulator fault, not a fault of the logic, because the same bench run in Verilator and the separate checks in Icarus agree.

Fix: tb/reset_test.sv tests phase and enable separately, with a comment that says why. The test still fails on unknown outputs: run on a copy of the logic whose reset leaves enable as it was, it counted 12 failures, 8 of them enable reading x after the reset at time zero.
