# ota_buf: p-well junction of the input pair left unmodelled

## 1 Observation

The input pair sits in an isolated p-well with its bulk tied to the tail node. With the junction modelled by the kit's sky130_fd_pr__model__parasitic__diode_pw2dn (area 2,700 um2, perimeter 210 um, cathode at vdda), the operating point of the ota_loop deck did not converge at tt. Gmin stepping, source stepping and the transient operating point all failed.

## 2 Cause

In a DC sweep on its own, the same model (and sky130_fd_pr__diode_pw2nd_05v5) returns exactly zero reverse current and forward currents in multiples of 2^-12 A, once with the wrong sign. The model sets rs = 9e-10 and no minimum resistance, so the current is most likely rounding noise on a huge series conductance. This was not traced further. Its AC capacitance is plausible (0.59 pF at 3.3 V reverse bias for the area above).

## 3 Fix

The diode is left out of cells/ota_buf.sp, and a comment there says so. The junction adds about 0.6 pF on the tail node, which moves only with the common mode, so it has no first-order effect on the loop gain, noise or 1 kHz distortion. It must be added once extracted parasitics or a working diode model are available.
