# Bias: start-up limited by the amplifier's slew

bias_startup at typical, on the schematic, first gave 9.5 us against the specification's 10 us. The reference amplifier's output branch runs at a fifth of the input pair's current to keep the loop's crossover below the pole of the feedback node, so it pulls vbp with only 2 uA, and vbp carries about 30 pF of source gates and decoupling from both the bias cell and the P half.

A start-up kick was added: a weak pull-up holds a gate node high until the feedback node passes an lvt threshold, and that node drives a pull-down of about 10 uA on vbp. In normal operation the sense device holds the kick off. The same bench then gave 2.9 us at typical. bias_loop at typical read 77 degrees of phase margin before the kick and 73 degrees after it and a later change to the amplifier's output devices. The two changes were not run apart.
