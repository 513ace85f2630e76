# d_cosim outputs wider than 32 bits

The first logic wrapper had one 70-bit output vector. ngspice's Verilator shim
(verilator_shim.cpp, installed with ngspice 45) failed to compile it: a port wider than 64 bits
becomes a word array, and every bit is read through `1 << i` on an int, which is undefined from
bit 32 on.

adc_logic_cosim now has one 3-bit input vector and three output vectors of 12, 29 and 29 bits.
The shim lists outputs in declaration order, most significant bit first, which is the order of
the nodes in the d_cosim instance of benches/adc_dc.sp. The mapping was checked with an ideal
stand-in of the analog core in a scratch bench (not committed): all 32 conversions read their
ideal codes.
