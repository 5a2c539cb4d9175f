# Sampled tone's THD at 3.0 V with xout's mirrors at L = 2 um

## 1. What was seen

Run S8, `.ci/run` on a clean clone of commit b6951c1 with an empty HOME, gave a THD of -55.08 dBc at ss_cold and -55.42 dBc at ss_hot for the sampled 1 kHz, 800 mVpp tone (row thd, at most -55 dBc), against -65.4 dBc at worst in run S6. The row held by 0.08 dB. The run ended with rc 2 because a planted fault no longer applied (the R2 fault patch, rewritten since for eight units).

## 2. Cause

`signoff sim --schematic` of ch_tran at ss_cold on variants of that netlist (run folders not kept): xout's cell of commit b70914c (pairs and mirrors at L = 1 um, gate-line capacitors of 100 um2) gave -72.57 dBc; xin's PMOS degeneration back at 800 and 400 um gave -54.89 dBc, and xout's gate-line capacitors at 100 um2 -54.90 dBc, so neither sets it. xout's turning mirrors (xmpd, xmpo, xmnd, xmno) at L = 1 um with the pairs at 2 um gave -73.25 dBc, and every device at L = 1.5 um -75.81 dBc. The 2 um mirrors distort at the ends of the span at 3.0 V; the review of the change had seen an extra drain current of 250 to 300 nA in xmpo at 2 um in its own decks.

## 3. Fix

xout's pairs, replica and mirrors at L = 1.5 um. On the drawn cell at commit a5cae13 ch_tran gives -75.98 dBc at ss_cold and -71.13 dBc at ss_hot, the noise at out 38.1 to 57.2 uV, cmult_loop 58.3 degrees or more and vcii_loop 51.7 degrees or more (`signoff sim` at the five corners). The noise at ff_hot is 1.1 uV above that of the 2 um devices.
