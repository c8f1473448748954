# vco_v2i: tuning slope doubles at the bottom of the window

A DC sweep of bias_beta and vco_v2i, with iosc held at 0.35 V, showed the ring current rising by 1.3 mA/V between 0.5 and 0.65 V at tt, against 0.65 to 0.75 mA/V from 0.65 to 1.4 V. At vctrl = 0.5 V the lvt input device needs about 0.45 V of gate drive at its low current, so its source sits near 0.05 V and the tail leaves saturation. The missing tail current adds to the tuning step instead of staying constant. The same happens at ss and ff, and at ss with -40 C the window below about 0.55 V reaches the floor.

We tried a wider input pair (160 and 320 um at 0.5 um, 40 um at 0.15 um) and tails in weak inversion from a separate 0.2 uA per square diode. The wide pairs moved the source up by 30 to 50 mV but put up to 1.4 pF on vctrl, comparable with the filter's C3, and the weak-inversion tails did not help because the input device itself runs out of gate drive. None of these was kept. The table in the vco bench carries the real slope at 0.5, 0.85 and 1.2 V, and the loop must be designed from it. A PMOS or complementary input stage was not tried.

The second V-to-I runs the input pair at 80 µA a side with 80 µm devices at 0.15 µm, which lowers the gate drive at the bottom of the window without adding much capacitance on vctrl. The tail on the input side still sits near 0.08 V at 0.5 V at tt in a DC sweep, so the lowest 0.1 V of the window is somewhat steeper than the rest. The vco bench's KVCO/f over the lower half of the window stays below 0.3 per volt at every corner with it, so we left it.
