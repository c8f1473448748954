# Charge pump: charge sharing in the series switches

Our first pump placed a plain switch in series with each current source. While a switch was off, the drain of its source was pulled to the rail, and at turn-on that node discharged into the output. In the pump bench at tt with the output held at 0.85 V, the up current peaked near 500 uA and took more than 1 ns to settle. The step on the drain also coupled through the gate-drain capacitance into the PMOS mirror gate, so the up current stayed about 8 % high for tens of nanoseconds.

We now steer each source between the output and a park node that a follower holds at the output voltage. The source drains barely move, the turn-on spike has gone, and the current reaches 90 % of its step about 0.25 ns after the switch drive at tt.
