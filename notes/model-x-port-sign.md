# Model: sign of the X port admittance

## Seen
R_X of xin came out as -160 MOhm and C_X as a negative capacitance, and the model refused it as a parameter.

## Cause
The X equation was written for the current that leaves X, while the zero-volt probe reads the current that enters it. A passive load at X then appears with the opposite sign.

## Fix
The equation is I_X = beta I_Y + Y_X V_X for the current into X, as model/vcii.py writes it. R_X of xin reads +160 MOhm and C_X 0.17 pF at tt. R_X may still be negative in the model, because a port with local feedback can have a negative output conductance, but it must not be zero.
