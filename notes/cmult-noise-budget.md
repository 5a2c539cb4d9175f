# Multiplier noise: budget, redesign and the SNR on the sampling capacitor

## 1. Budget before the change

The stretch rows ask for at most 60 uV at out from 10 Hz to 100 kHz (aim 45 uV) and an SNR of at least 70 dB for a full-scale sine on the sampling capacitor. Run N1 is `signoff sim --schematic` of ch and ch_cs_noise at tt and ff_hot on commit b70914c. The per-device split reruns each run folder's own noise deck with every device written (pts_per_summary 1); both multipliers are summed. The share is of noise power.

| Part | out, tt | out, ff_hot | cs, tt | cs, ff_hot |
|---|---|---|---|---|
| total (uV) | 62.8 | 75.7 | 141.8 | 163.6 |
| xin degeneration resistors | 23.8 % | 33.4 % | 5.9 % | 8.9 % |
| R2, R3 and trim units | 17.6 % | 16.5 % | 5.7 % | 5.7 % |
| xout pair, replica and mirror MOS | 16.8 % | 13.7 % | 5.9 % | 4.8 % |
| xin Z buffer | 12.2 % | 10.3 % | 5.0 % | 5.5 % |
| xout Y amplifier | 10.2 % | 8.7 % | 9.0 % | 8.3 % |
| xout degeneration resistors | 7.5 % | 5.4 % | 8.5 % | 8.4 % |
| xin mirror MOS | 3.9 % | 5.5 % | 3.3 % | 4.0 % |
| xin Y amplifier | 2.2 % | 2.1 % | 12.3 % | 14.7 % |
| Rs and damping branch | 0.4 % | 0.3 % | 12.3 % | 10.3 % |
| adc_drv | 1.3 % | 1.1 % | 22.5 % | 20.2 % |
| RF sections and the pole before ota_buf | 3.3 % | 2.4 % | 5.8 % | 5.5 % |

xin's X current reaches n multiplied by k (its X drives R3 at N, which the Z buffer copies onto R2 into xout's Y), while xout's X current reaches n unmultiplied. That is why xin's degeneration, the largest single term at out, is also the one most worth cutting. The noise at out is in band and mostly flicker and resistor noise; the noise on cs is mostly above the band, where xin's Y noise reaches n through C1 and Rs and the driver passes it.

Budget written before the netlist was changed, for ff_hot (the worst corner):

- 60 uV needs 37 % less power. Halving the power of xin's degeneration (-16.7 points), of R2 and R3 (-8.3), of xout's MOS (-6.9) and of xin's Z buffer (-5.2) gives 60.1 uV. Doubling R2 quarters the Z buffer's and xout's Y amplifier's terms, because their voltage noise reaches xout's Y as a current through R2.
- 45 uV needs 65 % less power: the same with xin's degeneration at a quarter of its power.
- 70 dB on cs needs at most 86.8 uV there (the quantiser's LSB^2/12 is 70.5 uV rms). adc_drv, the RF sections, the pole, the gate and bias_tree alone give about 85 uV at ff_hot, so the budget cannot be met by the multipliers: adc_drv must fall to about half, and the multipliers' noise above the band to about a tenth.

## 2. What was tried

Every run below is `signoff sim --schematic` at the corners named, on the variant of the netlist described; the run folders were not kept. Noise at out is ch's vn_uv, the SNR is ch_cs_noise's snr_cs_db.

| Attempt | Change | out, ff_hot / tt (uV) | cs, ff_hot (uV, dB) | Result |
|---|---|---|---|---|
| E1 | R2 and R3 units doubled (R2 100 kOhm), CN halved with its lead resistor doubled; xout's gate-line capacitors 200 um2 | 66.4 / 54.0 | 149.9, 66.59 | all loops at 55 degrees or more, ch_oob unchanged; R2/R3 poly doubled |
| G | E1 with xout's pair, replica and mirrors at L = 3 um | 62.1 / 49.2 | 146.4, 66.76 | multiplier loop not yet run |
| A2 | xin's X side at twice the Y current (X pair W 40 um, its resistors 400 um, its bypass 1 pF), R2 eight units of 12.5 kOhm, R3 and CN as before; xout at L = 3 um | 55.7 / 44.8 | - | cmult_loop 48.5 degrees at ff_hot, code 15 |
| A2B | A2 with xin's resistors 1,200 and 600 um | 50.0 / 41.5 | - | cmult_loop 47.2 degrees; ss picks code 1; 855 um2 more poly |
| A2C | A2 with xout at L = 1 um | 60.5 / 50.1 | - | cmult_loop 57.5 degrees |
| A2D | A2 with xout at L = 2 um (the cell now) | 56.7 / 46.0 | 148.8, 66.64 | every row of the schematic runs held, see section 3 |
| C1 | A2D with xin's Y amplifier tail at 20 uA | 56.5 / - | 140.9, 67.02 | vcii_loop 60.4 degrees at ff_hot; 66 uW more for 0.4 dB, not kept |

Two further levers of the budget failed on the large-tone row and are kept in notes of their own: MOS-triode degeneration in xin (notes/vcii-xin-triode-degeneration.md) and longer degeneration in xout (notes/vcii-xout-degeneration-peaks.md). E1's R2 of 100 kOhm first cost xout's Y loop its margin (notes/vcii-xout-y-loop-r2.md), and L = 3 um in xout cost the multiplier loop (notes/cmult-loop-xout-length.md).

## 3. The cell of commit 63e3aeb

A current gain of two in xin is the lever that the budget lacked. With X at a times the Y current (X resistors R/a, X devices a times as wide) and R3 at R3/a, the Y side's noise reaches N unchanged, while the X side's and R3's reach it at 1/a of their power. For a fixed area of degeneration poly the xin power goes as (1 + 1/a)^2, so a = 2 gives 0.56 of a unity mirror's, and the cell has 855 um2 less poly in xin than before.

Run N2 is `signoff sim --schematic` of ch, ch_cs_noise, ch_oob, ch_startup, vcii_loop, cmult_loop, cmult_ratio and vcii_ports at the five corners on the netlist of commit 63e3aeb.

| Corner | out (uV) | cs (uV) | SNR on cs (dB) | least stopband (dB) | cmult_loop (deg) | vcii_loop (deg) |
|---|---|---|---|---|---|---|
| tt | 46.0 | 127.5 | 67.70 | 48.0 | 62.6 | 63.2 |
| ss_cold | 37.1 | 110.3 | 68.63 | 49.7 | 72.0 | 54.5 |
| ss_hot | 46.5 | 129.3 | 67.61 | 50.3 | 63.5 | 63.2 |
| ff_cold | 45.8 | 122.9 | 67.94 | 45.9 | 63.7 | 62.5 |
| ff_hot | 56.7 | 148.8 | 66.64 | 46.8 | 52.8 | 62.1 |

At ff_hot the split at out is now xin 61 %, xout 23 %, R2/R3/Rs/damping 9 %, the rest 7 % (ch's share figures). ch_startup settles in 37.7 to 42.8 us. ch_oob's shifts are at most 1.95 mV in magnitude, at 100 and 250 kHz, as before the change, where most of the figure is the bench's own start. cmult_ratio on the schematic reads 7.27 at ff_hot, as the netlist of commit b70914c does (7.26 in the same bench); its row is judged on the drawn cell. xin's Y port reads 9.5 to 23.9 kOhm at 5 MHz in vcii_ports (it was 4.4 to 16 kOhm), and stays with its budget in signoff/pending.

## 4. The cell as signed off

The review of commit 63e3aeb and the runs after it changed three values (doc/design_review.rst, section 8): xin's PMOS degeneration at three quarters for headroom at 3.0 V (600 and 300 um), CN at 0.61 pF for the multiplier loop at a crossing, and xout's pairs and mirrors at L = 1.5 um for the THD at 3.0 V (notes/vcii-xout-gate-line-lead.md, notes/vcii-xout-thd-length.md). Run S9 (`.ci/run` on a clean clone of commit a5cae13) gives, with the drawn and extracted multiplier:

| Corner | out (uV) | cs (uV) | SNR on cs (dB) | model SNR (dB) |
|---|---|---|---|---|
| tt | 46.5 | 121.8 | 68.00 | 67.63 |
| ss_cold | 38.1 | 105.2 | 68.92 | 69.02 |
| ss_hot | 47.6 | 124.7 | 67.85 | 67.44 |
| ff_cold | 46.2 | 116.5 | 68.29 | 68.07 |
| ff_hot | 57.2 | 141.7 | 66.98 | 66.38 |

The 60 uV stretch row is met at every corner, and at every crossing of run X7 (at most 58.4 uV); the aim of 45 uV is met at ss_cold only. Both multipliers give 88 to 93 % of the power at out (ch's share figures in run S10) and 57 to 64 % on cs.

## 5. Still missed: the SNR on the sampling capacitor

The transistor SNR on cs is 66.98 to 68.92 dB against 70 dB in run S9, after three attempts (E1, A2D and C1 above, on the schematic; C1, 67.02 dB at ff_hot, was not kept). The budget of section 1 shows why: the parts outside the multipliers already fill it. The levers left are adc_drv's input stage (24.5 % of the power at ff_hot now), xin's Y amplifier (17.5 %) and xout's degeneration (10.2 %) above the band. The model's SNR reads the same folded noise (notes/model-snr-wideband-noise.md).
