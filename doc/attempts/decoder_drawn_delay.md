# Drawn row decoder against its schematic

Each drawn leaf may be slower than its schematic by at most 20 % on its own
row (the plan for the drawn periphery, its budgets). The row decoder's row is
the worst address edge to the new row rising or the old row falling, with
every ROW output loaded as the wordline driver's input. The drawn decoder
meets its row's limit of 10 ns with a wide margin, but it is 26 to 30 %
slower than its schematic: 0.3377 against 0.2658 ns at tt, 0.5541 against
0.4274 ns at ss and 0.2321 against 0.1849 ns at ff, in runs of
`signoff run signoff/row_decoder.toml` (extracted) and
`signoff sim signoff/row_decoder.toml row_decoder --schematic`. The cause is
the eight predecoded lines, each about 100 um of Metal3 that runs past all
16 row gates and carries 14 to 24 fF of wiring that the schematic does not
have, and the address complements, which each cross two predecoder rows.

## Attempt 1: the first drawing

The predecoded lines hung on single inverters, and long Metal2 taps crossed
the bus to reach the row gates. The drawn decoder was 2.8 times slower than
its schematic.

## Attempt 2: stronger line drivers and shorter taps

Every complement inverter and every predecoder output inverter became four
parallel inverters in the schematic, with the reason beside them. The lines
were interleaved so that lines that switch together are not neighbours, and
the row gates moved into the slots that the address lines leave free above
row 0. The drawn decoder came to 27 % slower at tt and 30 % at ss, the
figures above.

## Attempt 3: wider line pitch and eight-fold drivers

A Metal3 line pitch of 1.2 um in place of 0.8 um, for less coupling between
neighbouring lines, gained 6 ps at ss. Eight parallel inverters on each line
made the schematic itself slower (0.321 ns at tt, from its own input load),
without bringing the ratio under 20 %. Neither change was kept.

## What is left

The ratio is set by wire that the schematic cannot carry, so the remaining
lever is the floorplan of part 5, where the predecoders can sit beside the
row gates they drive and the lines become shorter. The figure stays in
signoff/pending until then.
