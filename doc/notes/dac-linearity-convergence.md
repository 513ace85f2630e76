# dac_linearity: gmin stepping at every word

dac_linearity's 256-point sweep fell back to gmin stepping at every point (its run.log showed "Starting dynamic gmin stepping" about 340 times, about 5 CPU-minutes a run), and so did a sweep of an unconnected source over four points in which nothing changed. Raising itl2 to 2000 did not help.

The deck now finds its starting point once, at word 127, by ngspice's transient method from rest, and sets nodesets on the nets that do not move with the word (bias, converter and source nodes) to that point's voltages through parameters and a reset. With gmin and source stepping turned off, most words then converged directly: 31 s of CPU at typical in dev runs, with levels within 7 uV of a gmin-stepped sweep.

That was not robust. Any ngspice error voids a run, and with the stepping off an aborted sweep left one in run.log: word 0 of mismatch sample 3 at typical, and both halves at fast_cold, where the run gave no figures at all.

## Why the points fail

A sweep does continue from the last point: in a sweep of an unconnected source every point converged from the one before in about nine iterations, and so did a sweep of a current into sum in 1 uA steps. What breaks continuation is a fine steering bit that flips. From a converged word 127 at fast_cold, the step to word 126 (p_fine0 only) and the step from 128 to 129 (n_fine0 only) both failed, and a sweep of the word in steps of 0.0025 stopped at 126.5, where p_fine0 crosses the buffers' threshold. With the bias nets and sum held by sources, the halves alone took every fine flip in about 25 iterations; with the I-V converter closing the loop, the same flip did not converge in 1000 iterations. The iterates through a leg whose two switches are both half off pull sum far out, and the converter's iteration does not come back. Looser vntol and abstol, and gmin at 1e-10, changed nothing. A cold start at word 127 at fast_cold also fails: the P half-unit's sum gate cycles between -0.74 V and 0.38 V.

## Fix in use

gmin and source stepping are on again as the fallback, with the nodesets kept, so a word that does not continue is solved by stepping instead of voiding the run. At fast_cold on the schematic this converged every word and took 13 min 15 s of CPU (510 lines of gmin stepping in run.log); at typical most words still continue directly. A run without any stepping needs a way through the fine flips with the loop closed, and stays open in signoff/pending.
