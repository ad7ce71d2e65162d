# Ideal test decks for the measurement code

The first four-state test deck (tests/cases/sparams_states/shifter.cir) drove its output ports from ideal transconductances alone. Each output node then had nothing to ground but the port, which reads as an open circuit, so S22 came out near 1.1 and Rollett K was exactly -1 in both modes. The figures were correct for that network but useless as a known answer. A 60 ohm resistor from each output to ground was added, after which S22 is about -0.09 and the common-mode K (about 45) sits well below the differential K as intended.

The differential reverse path was first 0.2 mS. It closes a loop through the state-dependent forward gain, which moved the phase errors of states 1 and 3 by 0.17 degrees and the gain RMS by 0.02 dB from their designed values. At 20 uS the deviation is below 0.02 degrees, so the post script test can hold the phase errors to 0.1 degrees of the designed -10 degrees.
