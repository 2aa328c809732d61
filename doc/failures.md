# Design failures

Each entry gives what failed, in which run, its cause and the fix.

## Data latches took the next word (pattern bench, tt)

The first whole-macro pattern at tt read 24 wrong bits. Rows 0 and 10 read
0xFFFF. Each write had stored the data of the following cycle, because the
bench's flip-flops launch the next word on the same rising edge. CLKD was the
OR of the buffered clock and its replica, with a weak pull-down in the NOR, so
it rose about 0.3 ns after CLK, while the flip-flop output moved about 0.2 ns
after it. The data latches were still open when the next word arrived.

The NOR of control now takes the CLK pin itself, with a pull-down four times
stronger, so the data latches close within two stages of the edge, as the
address latches do.
