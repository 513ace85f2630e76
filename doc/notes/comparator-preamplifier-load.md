# Comparator: preamplifier mirror load

The first preamplifier used a pfet_01v8 mirror (w=2 l=2). That device needs a source-gate voltage of about 1.4 V for 10 uA at typical, so the diode node sat near 0.4 V, the output could not reach the top plate's 0.9 V, and the auto-zero left the top plate at 0.836 V with the tail at 0.23 V (functional dev bench, typical corner, schematic). The input pair (nfet_01v8_lvt w=6 l=1) also needed 0.57 V of gate voltage, leaving the vnamp tail device below its 0.3 V drain limit.

The load is now a pfet_01v8_lvt mirror (w=8 l=2), whose diode node sits between 0.79 V (slow_cold) and 1.30 V (fast_cold), and the tail is one vnamp unit with a wider pair (w=20 l=0.5) in weak inversion. The tail node is 0.32 V at slow_cold and the auto-zero point is within 6.5 mV of vref at every corner.
