# Model: the divider's legs do not add

The first model gave each divider leg a fixed share of the source on the divider, taken from an element run with that leg alone on sum, and added the shares of the legs that a word turns on. At typical on the extracted halves (`signoff sim signoff/skasegadc.toml model --corner typical`, 26 Dec 2026) its levels missed the separate 256-word transistor sweep by 0.467 LSB at word 143, against the 0.5 LSB of model_agreement and the 0.25 LSB of its stretch row.

## Cause

The divider's 16 units share one source, and a leg on sum sees another drain voltage than a leg on the dump. In the NMOS half a leg alone on sum took 0.954, 1.914, 3.846 and 7.758 uA of a 16.013 uA source (1, 2, 4 and 8 units), a few percent under its units' share, because the 15 units on the dump draw the rest. With all four legs on sum the dump holds one unit only, so the legs on sum take more than their shares added: 0.49 uA, about half an LSB, more at word 143, where the NMOS half's source 0 is on the divider with every fine bit set.

## Fix

The model splits the source by conductance: a leg on the dump weighs its drawn units, a leg on sum a weight of its own, and the legs on sum take W / (W + 16 - U) of the source, with W their weights and U their drawn units. Each leg's weight follows from its element run alone, share = w / (w + 16 - u). The same element runs then give 0.029 LSB at typical (word 64) on the same transistor sweep, and 0.027 LSB at fast_hot and 0.032 LSB at slow_cold.
