# Sampler: NaN in the per-device noise with the gate open

## 1 What was seen

A .noise run of the whole channel at tt, code 4, with the sampler holding (`vsamp` at 0 V, as in ch) and the per-device output on (`noise v(out) vin dec 40 10 10g 1`), listed NaN at every frequency for two devices of the sampler and for nothing else:

| Device | Function | Gate | Drain and source |
|---|---|---|---|
| xsamp.xmi2n | clock buffer, pulls clk low | sampb at vdda | clk and vssa, both at 0 V |
| xsamp.xmwn2 | ties the p-well of xmsn to vssa | sampb at vdda | pw and vssa, both at 0 V |

In each the NaN is the channel thermal noise (`.id`) and the device total. The channel's own total (`onoise_spectrum`) stayed finite, so the bad term is summed into it unseen. With the gate closed the clock buffer's xmi1n, in the same state (gate at vdda, Vds = 0), gave the same NaN.

## 2 Cause

The kit's g5v0d10v5 models use BSIM4 with `tnoimod = 1`. ngspice evaluates that channel noise as a power divided by the device's Id/Vds, which is 0/0 for a device that is fully on and carries no current. For an NMOS at full gate drive the model returns a negative power there. ngspice reports every per-device density as a square root, so a negative power prints as NaN, while the total adds the negative power to the rest. This is the same flaw as the negative thermal noise of a closed g5v0d10v5 switch.

## 3 Fix

No noise figure may take a NaN or a negative power from such a device:

- meas/noise.py refuses a density that holds a NaN or an infinity, a band whose edges are in the wrong order or not both inside the sweep, a band that holds fewer than two points of the sweep, and (for the whole sweep) a density that has not rolled off by the sweep's end. tests/test_noise.py has one test for each.
- meas/raw.py already refuses a raw file with a non-finite value, so a per-device output that holds such a NaN can't be read.
- ch_cs_noise takes the noise at cs with the gate closed, so it replaces the gate by four res_high_po units of its on-resistance and leaves out the clock buffer and well switches, which only hold the gate and its wells. No fully-on NMOS is then left in the sampler, and the per-device output of that run holds no NaN at tt or ff_hot.

The fully-on NMOS at Vds = 0 still stand in the holding sampler of ch and the model's block benches. At out, behind an open gate, their share is far below the resolution of the figures, but a per-device listing of those runs will show the NaN.
