# Trim register in d_cosim: outputs stuck at zero

## Seen
The first run of the trim register in ngspice through d_cosim and Icarus, with the register behind a wrapper of one input and one output vector, left all four trim pins at 0 V for the whole transient. The digital inputs reached the model (eprint showed the clock, reset and strobe changing), no error or warning was printed, and the same register passed its own testbench in Icarus.

## Cause
ngspice's Icarus shim advances Icarus in whole units of the design's time unit. The wrapper had no timescale, so its unit was Icarus's default of 1 s, and a transient of microseconds never moved Icarus by one unit. The register therefore never ran, not even its asynchronous reset, and the output bridges stayed at their initial 0.

## Fix
benches/trim_cosim.sv sets `timescale 1ns / 1ps`, which the register inherits. The pins then carry the reset code 5 from 1 ns and the written code one clock edge after the strobe. benches/ch_startup.py now reads the code at the trim pins before the write and at the end of the run, and fails unless they carry code 5 and the process's code, so a register that does not run can no longer pass unseen.
