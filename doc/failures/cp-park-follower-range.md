# Charge pump: park follower range

The first park follower had an NMOS input pair only. With the output at 0.5 V its tail ran out of headroom and park fell to about 0.1 V, so the up source drain jumped by 0.4 V at every switch event. The effective up current at 0.5 V read 34 uA against 46 uA at 0.85 V, a mismatch of 26 %. The same follower also could not supply the dn source during long up pulses, because its 20 uA tail is less than the 50 uA that the dn source draws from park.

We added a PMOS-input half in parallel, each half with a 20 uA tail, and raised the park capacitor to 4 pF. The bench now measures the pump gain between 1 and 3 ns of phase error, close to the lock point, where the average load on park stays below the follower's tail current. With the later pass-gate switches, up and down currents match within 2.9 % at tt, 2.4 % at ss and 4.6 % at ff over 0.5 to 1.2 V. Phase errors well beyond 3 ns still let park sag, which only matters during acquisition.
