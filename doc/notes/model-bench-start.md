# Model bench: run time of its element sweeps

The model bench simulates the DAC's elements in one DC sweep of a configuration index, each point setting all 58 select lines, so that each point continues from the last. Its first runs at typical on the extracted halves (26 Dec 2026, one thread) were slow:

| Deck as first written | Time |
|---|---|
| 29 element points with the sampling switch and comparator on the output, no nodesets | 2 min 0 s, 27 points after gmin stepping |
| the same without the sampling switch and comparator | 93 s, 27 of 29 points after gmin stepping |
| with them, from nodesets on 189 nets of the idle operating point | 2 min 18 s, one point after gmin stepping |
| the comparator's trip point by ten bisection operating points | over 3 minutes, each after gmin stepping, stopped |

## Causes and fixes

- Without nodesets a point did not converge even where the configuration did not change (a sweep of 9 to 13 in steps of 0.5 stepped gmin at every point). dac_linearity meets the same loops and starts its sweeps from nodesets on the nets that do not move with the word. The model bench now runs an operating point at idle first (transient start, as dac_linearity), and every later deck starts from nodesets on the same 44 nets that dac_linearity lists. Nodesets on vdac, the output stage's gates or the resistor strings' inner nodes, which move with the word or need no help, made every point slower: 21 words took 13.7 s with the 44 nets against 15.8 s with 60 and 23 s with 189.
- The sampling switch's bootstrap nodes and the comparator's high-gain nodes slow every DC point and load the output only through capacitance and leakage. The element and word sweeps leave them out; the comparator deck has them, with both halves idle.
- The comparator's trip point comes from one operating point at the top plate that auto-zero leaves and the DC gain from the top plate, in place of a bisection. The first gain was read from an AC analysis at 1 kHz and gave 14.4 V/V against 125 V/V at 1 Hz, since the deck's top plate reaches its source through 1 GOhm and about 1 pF; the noise referred to the input came out 630 uV rms against 72 uV. The deck reads the gain at 1 Hz.

With these the element sweep took 19 s and the bench 3 min 18 s at typical, before the nodesets were cut to 44 nets. The word sweep, 256 operating points, is the longest part.

Icarus 13 compared string names wrongly in a `case` statement of the model's parameter reader (`VVP ERROR: %cmp/u operand width mismatch`), so that every name read as the first item; the reader uses a chain of `if` comparisons.
