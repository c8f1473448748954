# Pump bench: copy started in the slipped state

At ss with high resistors and capacitors, every copy with div 3 ns behind ref read an up current of about -175 uA, while the same copies at tt and ff were correct. The operating point had left both PFD flops set, so the reset was still active at the first ref edge. That edge was lost, dn fired first, and the copy settled in the equally stable state where div leads by 7 ns. We now assert preset for the first 5 ns of the run, so every copy starts with both flops clear.
