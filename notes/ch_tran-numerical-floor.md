# Distortion floor of the sampled record

## Seen
ch_tran at tt gave -65.7 dBc, then -59.3 dBc after a change in the conveyors that should not have moved the 1 kHz distortion. The harmonics 2 to 10 all lay between -64 and -70 dBc, and the residual of a sine fit varied from 0.06 to 1.4 mV rms between stretches of 100 samples. Samples taken at the end of the track phase instead gave -75.8 dBc.

## Cause
The sample is read in the middle of the hold phase, where cs floats. With ngspice's default relative tolerance of 1e-3 (1.7 mV on cs), the held charge drifts by numerical error from step to step, and that error is as large as the harmonics.

## Fix
The deck sets reltol = 1e-4. ch_tran then gives -70.0 dBc at tt, and its run time grows from 2.7 to 7.2 minutes a corner.
