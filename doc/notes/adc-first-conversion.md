# First conversion after reset read 6 codes high

The first adc_dc run at typical (schematic, 16 reset cycles) read code 8 for the first input,
code 2, while every later conversion of code 2 read 2.

The cause was the bias, not the sampling switch. ngspice evaluates the d_cosim logic only from
the first clock edge on, so the operating point has every select line low and every DAC switch
open. When reset reached the select registers, the coarse sources' cascodes charged through the
switches and kicked vbp from 0.541 V to 0.485 V. The bias loop brought it back in about 2 us
(0.527 V at 1 us, within 1 % at 1.8 us), so the first conversion ran with too much unit current.
A powered-up converter meets the same step when its logic leaves reset.

Reset in adc_dc now lasts 80 cycles (2.5 us), so the bias has settled before the first
conversion, and the bootstrap capacitors still start empty. The first code is printed as
first_code_error_lsb. The minimum reset time after power-up belongs in the datasheet with the
bias start-up time.
