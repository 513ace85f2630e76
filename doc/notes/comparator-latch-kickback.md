# Comparator: latch kickback on the preamplifier output

The first comparator drove the StrongARM latch's input pair straight from the preamplifier output and from vref. When strobe rose, the latch's input devices kicked the preamplifier output, a high-impedance node of about 28 fF, down by about 80 mV, while vref, held by its 100 Ohm source, barely moved. The decision threshold sat 1.48 mV above the DAC level (threshold search by bisection on the input, dev stand-ins for vnamp and the DAC output, typical corner, schematic).

A second stage now sits between the preamplifier and the latch: an nfet_01v8_lvt pair comparing the preamplifier output with vref, with matched lvt PMOS diode loads and one vnamp unit of tail. The kick lands on two equal low-impedance nodes and stays common-mode. The same search then gave 0.09 mV.
