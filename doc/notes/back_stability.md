# Back-end port resistance

The back_stability bench drives each port of the balun, diff_buffer and gilbert with a test current from 1 to 200 GHz, with the stage loaded by its neighbours and a 1 uH feed where a DC path is needed. Differential and common-mode drive are run separately, and the gilbert in both polarities. The first cut showed three negative real parts.

## diff_buffer output

The differential output resistance of the cascode went to -9 ohm near 70 GHz at tt (a parallel conductance of about -0.1 mS), and further at ff_cold. A 2 k rppd from each output to vcc inside the cell now keeps it positive at every corner, at a cost of about 0.4 dB of gain.

## gilbert common-mode input

In common mode the input pair is an emitter follower whose load is the tail sink's collector capacitance, and a follower with a capacitive load shows negative input resistance. The common-mode input resistance was -17 ohm from 60 to 160 GHz. A 20 ohm rsil and 0.5 pF cap_cmim from the tail node to ground make that load resistive above 10 GHz. The tail is a virtual ground for the differential signal, so the gain does not change.

## gilbert output

Below 6 GHz the output resistance of the quad was slightly negative (a conductance of well under 1 uS). The cause was not isolated, although the frequency range matches the HBT self-heating. A 2 k rppd from each output to vcc, as in the diff_buffer, outweighs it by far.
