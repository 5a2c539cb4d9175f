# Model: output conveyor's gain from two runs that were one

## Seen
The first model bench at tt read beta of xout as 733 + 1.03e6j at 10 Hz and its X port as -276 Ohm, while beta of xin read 1.0000 from the same deck.

## Cause
Each conveyor's beta and X admittance are solved, frequency by frequency, from two .ac runs of the probed multiplier (I_X = beta I_Y + Y_X V_X). For xout the second run injected a current at n. The signal run drives n through RF from a source, which is the same excitation at n seen through its Norton equivalent, so both runs set the same ratio of I_Y to V_n and the two equations were one.

## Fix
The second run for xout is the one that drives Z of xin, which reaches xout's Y through R2 without passing n. beta of xout now reads 1.000 in band at every corner, and its R_X 16 MOhm at tt. The run with a current at n was dropped.
