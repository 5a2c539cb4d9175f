# Sampler: kit p-well diode stops the transient

## 1 What was seen

The first sampler placed the kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` from the switch's isolated p-well (`pw`) to the deep n-well at vdda. drv_settle at tt then stopped 5 ns after the gate closed with "Timestep too small" (trouble with node `vind#branch`), and the waveforms of `pw` and `samp` showed jitter of tens of microvolts just before the failure. With `method=gear` it failed in the same place.

## 2 Cause

The diode model gives `rs = 900e-12`, which ngspice divides by the instance area in square micrometres. For an area of 300 µm² the series resistance is 3e-12 ohm, so the diode's internal node is tied to `pw` by a conductance near 3e11 S. That entry swamps the rest of the matrix row at a node that is otherwise driven only by small well switches. A copy of the same model with `rs = 0`, run from a scratch folder, completed and gave the same settling as a sampler with no diode (34 ns at tt).

The same diode on the tail node of the first adc_drv made the operating point converge to a state that breaks KCL (out at 7 mV, pair off, 60 µA missing at the tail), although ngspice reported no error. Without the diode the operating point is correct at every corner.

## 3 Fix

The p-well to deep n-well junction is left out of both cells. It is reverse-biased in every state (the well swings only between vssa and the driver side, and the deep n-well sits at vdda), so it adds about 0.15 pF to the well node and nothing else. The junctions that can forward-bias, the switch's source and drain against its wells, are in the MOS models through `ad`, `as`, `pd` and `ps`. The diode should return once the kit's model, or a reviewed copy with its series resistance in the right unit, runs in ngspice.
