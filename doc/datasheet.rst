skasegadc datasheet
===================

skasegadc is an 8-bit, 1 MS/s successive-approximation ADC for SKY130 with 1.8 V devices. It
converts one single-ended input of 0.5 V to 1.3 V, 3.125 mV a code, and is meant for a wearable
vital-signs hub whose microcontroller and radio share its supply. Its DAC is a bidirectional
segmented current-steering DAC: a PMOS half sources current into the summing node of a
transimpedance op-amp for the lower half of the codes and an NMOS half sinks it for the upper half,
each with eight 16-unit coarse sources, a 16-unit divider for the four fine bits and a half-unit.

Block diagram
-------------

::

                 track                      az  strobe
                   |                         |    |
  vin ---[S1]--+---+                     +---+----+---+
               |   bottom      top       |            |
  vdac -[S2]---+----||-------------------+ comparator +--- dout --> adc_logic
    ^                1 pF                |  preamp,   |              SAR register,
    |                          vref/sum -+  latch     |              switch decoder,
    |                                    +------------+              58 select lines
    |   iv_converter                                                 |
    +--[ op-amp, 3.125 kOhm ]<-- sum <--+-- dac_p_half (sources) <---+
              ^ vref                    +-- dac_n_half (sinks)   <---+
                                             ^ vbp vbpc vbn vbnc
                         bias (vref across 7.03 kOhm, replica P-to-N)

The input is sampled on the bottom plate of a 1 pF MIM capacitor while an auto-zeroed
preamplifier holds its top plate. The DAC's current becomes a voltage around the 0.9 V reference
in the I-V converter, and the preamplifier compares against that op-amp's own summing node, so the
op-amp's offset and finite gain drop out. A ratiometric bias ties the unit current to vref over an
on-chip resistor of the same kind as the feedback resistor, so the LSB follows vref and not the
resistor's process or temperature.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V for the I-V converter, comparator, sample-and-hold, switch drivers and
       logic
   * - vdd_mirror, vss_mirror
     - supply
     - bias and DAC sources; each joins vdd or vss at the pad through a strap that no other
       block's current shares
   * - vin
     - input
     - 0.5 V to 1.3 V, through a source of 1 kOhm or less
   * - vref
     - input
     - 0.9 V reference; it drives gates only
   * - ibias
     - input
     - 10 uA into the amplifier bias
   * - clk
     - input
     - 32 MHz conversion clock, 32 cycles a conversion
   * - rst_n
     - input
     - asynchronous reset, active low; hold it low for at least 80 clk cycles (2.5 us), and after
       power-up until the bias has started (the bias start-up row), before the first conversion
   * - d[7:0]
     - output
     - result, held from one valid pulse to the next
   * - valid
     - output
     - one clock cycle high when d holds a new result

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Junction temperature
     - -20
     - 27
     - 85
     - C
   * - Reference vref
     -
     - 0.9
     -
     - V
   * - Bias current ibias
     -
     - 10
     -
     - uA
   * - Clock frequency
     -
     - 32
     -
     - MHz
   * - Input vin, code 0 to code 255 centres
     - 0.5
     -
     - 1.297
     - V
   * - Supply ripple on vdd, square wave to 1 MHz
     -
     -
     - 30
     - mVpp

Every figure below is judged at five corners: typical (tt, 1.8 V, 27 C), slow_hot (ss, 1.62 V,
85 C, high resistors and capacitors), slow_cold (ss, 1.62 V, -20 C, low resistors), fast_cold (ff,
1.98 V, -20 C, low resistors and capacitors) and fast_hot (ff, 1.62 V, 85 C, low resistors and
capacitors). doc/crossings.md adds the skewed sf and fs processes at both ends of the ranges.

Conversion timing
-----------------

A conversion takes 32 cycles of clk, 1 us at 32 MHz. The select lines change on the rising edge;
az and the strobe change on the falling edge, half a cycle clear of the DAC's steps.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cycles
     - Action
   * - 0 to 7
     - track: S1 joins vin to the bottom plate, the DAC holds word 127
   * - 1 to 7
     - auto-zero of the preamplifier; its opening at the falling edge of cycle 7 samples vin
   * - 8 to 31
     - eight trials of three cycles each, MSB first; the DAC shows the trial code minus one and the
       comparator is strobed 2.5 cycles after each step
   * - 0 of the next conversion
     - d loads the result and valid is high for one cycle

The first valid after reset comes at the end of the first whole conversion. Its code is within the
specification only after rst_n was held low for at least 80 cycles; after a shorter reset the first
conversion can read codes more than 1 LSB off. A result is ready one conversion after its sample,
and samples follow each other every 1 us.

Electrical characteristics
--------------------------

The table is generated by ``make datasheet`` (measure/datasheet.py) from one sign-off run's
values: every row of the specification and of the project's configurations, its least, typical and
greatest figure over the five corners (or over its mismatch samples), its limit and what the figure
comes from. "schematic, DAC halves extracted" means that both DAC halves are extracted from their
drawn layout (capacitance only) and the other blocks are schematics with junction areas and
estimated wire loads. Comparator noise is an estimate from .noise, since ngspice's devices are
silent in a transient. A figure that a run did not give reads "not measured".

.. include:: datasheet_characteristics.rst

Typical characteristics
-----------------------

.. figure:: plots/dac_linearity.png

   DAC DNL and INL over its 256 words at typical, with the least and greatest of 20 mismatch
   samples at each word (dac_linearity, extracted halves).

.. figure:: plots/model_spectrum.png

   Output spectrum of the real-number model at typical, 1024 points of a -0.5 dBFS, 31-cycle
   sine, with its parameters from the element runs at that corner (model bench).

.. figure:: plots/dac_step.png

   Full-scale DAC step from word 0 to 255 into the sampling capacitor at typical, against word
   255's DC level and its 0.5 LSB band (dac_step, extracted halves).

.. figure:: plots/adc_code_error.png

   Code error of the transistor converter at its eight code-centre inputs at each corner
   (adc_dc, extracted halves, logic in d_cosim).

.. figure:: plots/dac_p_half_layout.png

   The drawn PMOS half, 243.2 um by 249.8 um.

.. figure:: plots/dac_n_half_layout.png

   The drawn NMOS half, 278.5 um by 80.0 um.

Real-number model
-----------------

model/skasegadc.sv has the IP's pins, with vin and vref as real numbers in volts, and joins the
logic of rtl/ with the analog model in model/adc_analog_model.sv. One instance simulates the
converter in a chip's SystemVerilog simulation:

.. code-block:: systemverilog

   skasegadc #(.ParameterFile("model/parameters/typical.txt"), .Seed(1)) adc (
       .vin, .vref, .clk, .rst_n, .d, .valid);

The model follows the circuit's equations. For each half h, with out the coarse sources on sum,
s the source on the divider and F the fine bits on sum,

.. code-block:: text

   I_h      = sum over out of I_source[h][k]
            + I_source[h][s] * W_F / (W_F + 16 - U_F)
            + I_half[h] when the half-unit is on
   W_F      = sum over F of w[h][j]      (leg weights on sum, measured)
   U_F      = sum over F of 2^j          (drawn divider units)
   vdac     = vref + V_offset + R[n] * I_n - R[p] * I_p

A divider leg on the dump weighs its drawn units, and on sum its measured weight, which the other
drain voltage sets apart by a few percent. vdac settles from its value at each step toward the new
level with the I-V loop's time constant, and the comparator decides 1 when the sampled vin plus a
seeded Gaussian noise exceeds vdac plus its offset.

The parameter file holds, in SI units, each half's eight coarse-source currents, four leg weights,
half-unit and transresistance, the I-V converter's offset, the comparator's offset and noise, and
the settling time constant. model/parameters/ holds one file a corner, written by the model bench
from element runs of the transistor blocks at that corner (the DAC halves extracted) and copied
from a sign-off run by ``make model-parameters``. Without a file the model is ideal.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameter
     - Element run
   * - source, half, transresistance
     - operating points with one coarse source, the half-unit, or all eight sources of one half on
       sum, each half's current read through a 0 V source at its sum pin
   * - leg weights
     - one leg on sum with source 0 on the divider
   * - iv_offset
     - the output with both halves idle, less vref
   * - comparator_offset
     - the second stage's output at the top plate that auto-zero leaves, over its DC gain
   * - comparator_noise
     - .noise of the comparator at that point over the same gain, an estimate, as the
       comparator_noise row
   * - settle_tau
     - 1 / (2 pi f) at the -3 dB frequency of the transresistance from a test current on sum,
       with the sampling capacitor and comparator on the loop

The model bench converts a coherent sine (model_sndr), and the bench model_levels compares the
model's 256 levels with a separate 256-word transistor sweep through the switch decoder
(model_agreement); each makes its own parameter file from its own element runs. ``make
model-records`` runs the model's code-density test and its SNDR over input frequency and amplitude
at every corner into doc/model_records.md.

Open items
----------

What the design does not meet yet stands in signoff/pending with its figure and reason, and is
printed by every CI run. At this release the I-V loop's gain margin misses its project row at
every corner, and a full-scale step settles in 45.33 ns against 45 ns at slow process, 1.98 V and
85 C with high resistors (both unmet after three recorded attempts); doc/crossings.md lists the
misses at the skewed crossings of the ranges.
