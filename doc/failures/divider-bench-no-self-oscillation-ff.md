# Divider bench voided at ff when the cell holds its state

After the cell was resized for regeneration at the hot crossings (24 µm regenerative pairs, α 0.61), signoff voided the divider bench's run at ff, although the deck printed every figure in its log (a scratch configuration of the schematic with lumped wiring, `signoff sim CONFIG divider --corner ff --schematic -j 1`).

## Cause

At ff -40 °C gm·R of the regenerative pair reaches about 3, so the latches hold their state once the input burst stops and the ring never self-oscillates. The measures t1 and t9 of the self-oscillation then fail, and signoff voids a run in which a failed measure is used by other lines. The deck already reports a missing self-oscillation as a note and prints 0.

## Fix

Both configurations list t1 and t9 in the divider bench's may_fail, so the ff rows are judged on the input range. No row judges the self-oscillation.
