# Quadrature error from the feed nodes

## Cause

The CR arm's shunt resistor and the Q tuning inductor both return to the Q feed node, while only the tuning inductor returns to the I feed node. With 0.6 pF on each feed node the two returns differed, and with 50 pH tuning inductors the I/Q phase at the buffer bases read 89.7 degrees in state 0 and 87.8 degrees in state 1 at tt.

## Fix

The feed capacitors were raised to 2.4 pF each (40 um square cap_cmim). The base phases now read 90.9 and 89.0 degrees at tt. The remaining spread between states comes from the buffer input admittance, which depends slightly on whether its selector device works into the load or into the dump node. The I/Q phase of the selected paths, from rf_in to the load, is 90.5 to 90.9 degrees over the five corners.
