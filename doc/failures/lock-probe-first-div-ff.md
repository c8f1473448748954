# Lock bench after the modulus flop change

The modulus flop change of the divider chain (commit 0833d0e, doc/runs/modulus-attempt3.txt) was checked with the lock bench at tt only. Merged with the lock bench's KLU decks, the bench failed at two places.

- At tt the divider-delay deck, on KLU with mid-rail nodesets on the cml2cmos coupling nodes, left div low for the whole 45 ns run (`lock: delay band 12: 0 div edges`). The same deck on the default solver, and on KLU without the nodesets, gave div edges. The delay deck now runs on the default solver, as the model bench's own delay run does.
- At ff the transistor probe found no regular div edge before its reference edge at 26 ns. The chain's first div edge came at 16.38 ns and the next at 26.32 ns, so the pair that makes an edge regular ended after the reference. The same probe deck without KLU and nodesets gave the same edges (16.38 and 26.32 ns), so the solver is not the cause. The first div edge now comes one div period later than before, from the start state of the chain and the DC converter, which the probe's fixed reference time did not allow for. The probe's reference edge moved to 36 ns. At tt and ss the first regular edge is the same edge as before, so only the probe's length changes there.

The start state of the chain and its DC converter is still arbitrary. The lock bench (latch 3 set to div low, a later probe edge) and the chain bench (one more div period in each lane) answer it in the benches, and a defined start of the cell would be the deeper fix.

After both changes, `signoff sim signoff/pll.toml lock --corner C -j 1` on the extracted CML cell met all twelve rows at ff and tt (runs of 23 December 2026 on the working tree ahead of the commit that holds this note). At ff model_agreement gave 18.38 % (at most 20), against 14.27 % in the clean-clone run of e5711a9 before the modulus flop change, and lock_transistor_model 0.802; at tt 2.6 % and 1.0065. The smaller margin at ff is listed under lock_model_delay in signoff/pending.
