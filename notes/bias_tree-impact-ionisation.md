# bias_tree: output current rising at low pin voltage

## 1 Observation

In the first cut of bias_tree the PMOS cascodes shared the vdda n-well. In the compliance sweep of ib_buf (bias_check) the output was flat within 0.04 % at tt, but at ss_cold it rose from 4.98 uA at 1.8 V to 5.12 uA at 0.5 V. The deviation of 2.4 % exceeded the 2 % target. Widening the main and cascode devices (W 60 and 40 um) made it worse (2.6 %), and more Vsd on the main device barely helped (2.2 %).

## 2 Cause

The main device was well saturated (0.46 V of Vsd against 0.19 V of Vdsat), so the output resistance was not at fault. The model's impact-ionisation current of the cascode (isub) at ss_cold was 136 nA with the pin at 0.5 V (1.77 V of Vsd) and 11 pA with the pin at 1.8 V. This current leaves through the drain and is drawn from the body. With the n-well at vdda it adds directly to the output.

## 3 Fix

Every PMOS cascode, the reference branch's included, sits in its own n-well tied to its source. The impact-ionisation current then returns to the source node, which the main device feeds at a fixed current, so the drain current is unchanged. The cascode also loses its body effect, so the drop across xrbp was reduced from 94 kOhm to 57 kOhm to keep about 0.45 V across the main devices. The worst deviation over 0.5 to 1.8 V is now 0.03 % at tt, 0.09 % at ss_cold, 0.12 % at ss_hot, 0.20 % at ff_cold and 0.18 % at ff_hot.
