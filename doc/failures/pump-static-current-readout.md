# Pump bench: static current readout

We first read the pump currents as static levels, 15 ns after each switch event. The mirror gates had not recovered from the switching kick by then, and the reading was 8 % high for up. Reading 60 ns later fixed the kick but not the steered pump, whose park node sags during any long single-sided pulse, so a static level no longer describes the pump in lock.

The bench now runs each case at 100 MHz with a fixed phase offset and takes the slope of the mean output current between offsets of 1 and 3 ns. This includes the switching charge and matches what the loop sees. The turn-on time is read at the last 90 % crossing in the pulse, because the first crossing is the dummy switch's spike.
