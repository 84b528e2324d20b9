# Attempts at the row lock at ss, N = 8

The loop holds lock at every other corner and N. At ss, N = 8 the bench prints locked = 0, because the select
windows of the measuring window open after REFB's edge. The same three runs are recorded under the row spe
(its attempts note), since the two rows fail for the one cause:

1. Preset at the line's own lock code: the ring ran free, every window skipped.
2. Start code 1% fast: windows at or after REFB's edge in 32 of 32 REF cycles of the window.
3. A select buffer in mux_front: locked at ss, N = 8, but moved sf, N = 8 and ff, N = 8 out of their rows; reverted.

Next, not tried: open the select window on FB's rise, one stage delay earlier.
