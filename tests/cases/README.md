# Test inputs

The `.txt` files are generated: ngspice writes each one from the deck of the same stem in this folder
(`ngspice -b rc_tran.sp` writes `rc_tran_raw.txt` and `rc_tran_linear.txt`, `ngspice -b rc_noise.sp` writes
`rc_noise.txt`). Regenerate them with those commands after changing a deck.
