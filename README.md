# ormcap

ormcap is the anti-aliasing filter and driver in front of the 12-bit SAR converter of a SKY130 microcontroller's 3.3 V analog domain. It is a second-order 20 kHz low-pass of two equal R-C sections, each a 64 kOhm res_high_po resistor into a grounded 80 pF capacitor, followed by a class-AB driver for the converter's 5 pF sampling network. Each 80 pF capacitor is a VCII capacitance multiplier built around an 8 pF MIM, after the grounded parallel-type immittance simulator of "Realisation of simulated immittances using modern active building blocks" (section 4.3). Every device is a g5v0d10v5 transistor or one of the PDK's resistors and capacitors. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The signal path is shown below. The multipliers return to vcm, so each synthesised capacitor sits between its filter node and vcm.

```
            RF 2 x 32k            96k         ota_buf            RF 2 x 32k            adc_drv
 in ──/\/\─┬─/\/\──┬── n1 ──/\/\──┬──[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
         10 pF     │             6 pF                    10 pF     │                            samp │  5 pF
                 cmult (80 pF to vcm)                            cmult (80 pF to vcm)               (sampler)
 trim[3:0] ────────┴───────────────────────────────────────────────┘
 iref ── bias_tree ── every block
```

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the Y port of the input conveyor xin (vcii_p). Its X port carries twice the Y current (the X side of its class-AB mirror is twice as wide on half the degeneration) and drives node N, which holds R3 and CN to vcm. xin's Z buffer copies N onto R2 (eight units of 12.5 kOhm, 100 kOhm), which feeds the Y port of the output conveyor xout (vcii_m), whose X port is n. The admittance at n is sC1(1 + 2R3/R2). R3 is 18 + 2·code units of 12.5 kOhm, so k = 2R3/R2 runs from 4.5 to 12.0 in steps of 0.5 over the trim code. The current gain of two halves the power of the noise that xin's X side and R3 put at N, which reaches n multiplied by k (notes/cmult-noise-budget.md). CN (0.61 pF with a 70 kOhm lead resistor) sets the dominant pole at N, and a 10 kOhm and 1.9 pF branch damps n. One multiplier holds 11.97 pF of MIM (layout/estimate.py).

Above about 1 MHz the multiplier is no longer a capacitor. Its admittance turns inductive from about 0.7 to 3 MHz and falls to a few percent of that of 80 pF, so a 96 kOhm and 6 pF pole (276 kHz) between n1 and ota_buf holds the stopband where a 1 MS/s converter folds tones into the band (notes/ormcap-stopband-dip.md). Its capacitor adds to the load at n1 in band, so it is kept small, and the trim range is centred with it (notes/cmult-ratio-at-code-5.md).

## 2 Ports

The top cell ormcap (cells/ormcap.sp) has the ports in the following table.

| Port | Direction | Range | Function |
|---|---|---|---|
| in | input | 1.2 to 2.2 V | channel input, source impedance below 500 Ohm |
| out | output | 1.2 to 2.2 V | driver output to the converter's sampling switch |
| vcm | input | 1.70 V | analog ground from the converter's reference |
| iref | input | 10 uA | reference current, sunk by the bias tree |
| trim3 to trim0 | input | 0 / vccd | static trim code, a 1 opens its switch |
| vdda, vssa | supply | 3.0 to 3.6 V | analog supply and ground |

## 3 Blocks

The blocks are listed in the following table, one subcircuit a file under cells/.

| Block | File | Function |
|---|---|---|
| vcii_p | cells/vcii_p.sp | VCII+: Y amplifier driving the gate line of a class-AB degenerated Y to X pair, Miller Z buffer |
| vcii_m | cells/vcii_m.sp | VCII-: the same Y port with X turned by PMOS and NMOS mirrors |
| cmult | cells/cmult.sp | C1, Rs, R2, R3 array with four trim switches, CN with its lead resistor, damping branch at n, xin, xout |
| bias_tree | cells/bias_tree.sp | wide-swing cascoded, degenerated mirrors, six 5 uA outputs |
| ota_buf | cells/ota_buf.sp | two-stage Miller OTA, NMOS pair, unity-gain buffer |
| adc_drv | cells/adc_drv.sp | folded-cascode OTA with class-AB output, unity gain |
| sampler | cells/sampler.sp | the converter's sampling network, a testbench load |

The multiplier is drawn by layout/cmult.tcl from the PDK's device generators (`make layout`), and every channel bench simulates its extracted netlist. The picture below is written by layout/picture.py from that GDS.

![cmult layout](doc/cmult_layout.png)

## 4 Trim register

The trim code is held by trim_reg (rtl/trim_reg.sv), a four-bit register in the 1.8 V core domain whose outputs drive trim3 to trim0. Reset loads code 5, the typical code, and the converter's firmware then writes the code found for the die at test. Reset is asynchronous, so the pins hold code 5 from the moment rst_n is asserted, whether the clock runs or not. A code is taken on a rising edge of clk while write is high.

The register has the ports in the following table.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | core clock, 50 MHz in the flow's constraints |
| rst_n | input | 1 | reset, active low, loads code 5 |
| write | input | 1 | write strobe, sampled on the rising edge of clk |
| code | input | 4 | code to be written |
| trim | output | 4 | trim3 to trim0 of the channel, 0 / vccd |

Two command benches judge it, and `make logic` runs both. logic_tb compiles the register with benches/logic_tb.sv in Icarus. The testbench writes every code and reads it back at the pins, checks that a code on the bus without the strobe is not taken, asserts reset in the middle of a write, and counts a failure for every change of the pins out of reset that does not fall in the time step of a rising edge of clk, so a register clocked on the falling edge fails. It prints `failures` and `unknown_outputs`, the count of x or z seen at the pins at any change or clock edge from the first assertion of reset. logic_flow runs the stock OpenROAD flow on sky130hd with the settings in rtl/flow/ to a routed block in a 60 x 60 um die, and times it with a 5 % derate at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners. It prints `violations`, the sum of the flow's counts of routing DRC, antenna, slew, capacitance, fanout, setup and hold violations, and `setup_slack_ns` and `hold_slack_ns`, each the worst of the two corners. A bench whose tool is missing, whose run stops or whose report lacks a figure exits non-zero and prints no figure.

The benches printed the figures in the following table in run S9 (section 6).

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench | failures | 0 | 0 |
| logic_reset | unknown_outputs | 0 | 0 |
| logic_route | violations | 0 | 0 |
| logic_setup | setup_slack_ns | at least 0 ns | 13.655 ns (slow) |
| logic_hold | hold_slack_ns | at least 0 ns | 0.402 ns (fast) |

Two planted faults guard the testbench. tests/faults/trim_reg_reset_code_reversed.patch types the typical code with its bits reversed (4'b1010), and tests/faults/trim_reg_falling_edge.patch clocks the register on the falling edge of clk. In run S9 logic_tb reported 6 and 22 failures on them.

In the start-up bench (ch_startup) the register itself drives the trim pins. It runs in Icarus through ngspice's d_cosim, wrapped by benches/trim_cosim.sv in one input and one output vector, and XSPICE bridges at 0 / vccd feed the pins through the same 1 kOhm resistors as before. The register is in reset from the start, so the channel powers up on code 5, and the process's code is written at 15 us, 5 us after the end of the supply ramp. The firmware's write is preceded by a write of the complement of the process's code, so that every bit changes. The bench fails unless the pins carry code 5 before the writes, the complement between them and the process's code at the end. The input is held at 1.7 V through the 200 Ohm source. In run S9 the channel settled 39.505 us after the ramp at tt, and 38.4 to 42.4 us over the five corners.

## 5 Model

The model in model/ is the channel written as its equations, in Python with numpy. Each multiplier is the non-ideal admittance of the thesis "Realisation of simulated immittances using modern active building blocks" (section 4.3), with the three gains and the port parasitics:

    Y(s) = sC1/(1 + sC1(Rs + R_Y,in)) (1 + beta_out alpha_in beta_in Z3/Z2) + 1/R_X,out + sC_X,out
    Z3 = R3 || (R_CN + 1/sCN) || C_N || (1/R_X,in + sC_X,in)^-1        Z2 = R2 + R_Z,in + R_Y,out

C_N is the capacitance that the layout adds at N. Here beta is a conveyor's current gain from Y to X and alpha its voltage gain from X to Z, both functions of frequency and each taken with the conveyor's own polarity, so both are near +1. Note that benches/vcii_ports.sp prints the current gain under the name alpha. The channel adds the 200 Ohm source, each RF as two halves with the 10 pF midpoint capacitor, the damping branch and the capacitance at n that is not synthesised, the input admittance and gain A(f) of ota_buf and adc_drv, and the sampling network. model/vcii.py holds a conveyor's ports, model/cmult.py the admittance and the multiplier's noise, model/channel.py the sections, and model/record.py the sampled record.

The model bench (benches/model.py, a command bench) takes every parameter from simulations at its own corner, as listed in the following table. Nothing is typed in from another run, and nothing is kept between runs.

| Parameter | Simulation (benches/blocks.py) |
|---|---|
| C1, Rs, R2, R3 at the code, CN and its lead resistor, damping branch | the device lines of cells/cmult.sp, each group alone, .op and .ac at 100 kHz |
| RF halves, midpoint capacitors, wire loads at n1 and n2, sampling capacitor | the device lines of cells/ormcap.sp and cells/sampler.sp, the same way |
| Capacitance across C1 and CN and at n and N from the layout | the extracted cmult in $SIGNOFF_NETLIST |
| beta(f), alpha(f) and the port sweeps Z_Y(f), Y_X(f), Z_Z(f) of xin and xout, and R_X, C_X, R_Y, R_Z read from them | the drawn multiplier (the extracted cmult in $SIGNOFF_NETLIST) cut at the conveyors' five pins by zero-volt probes, biased by bias_tree and loaded by RF and the pole, three .ac runs (signal through RF, current at N, current at Z) |
| Noise of each conveyor (V/rtHz at Y, A/rtHz at X, V/rtHz at Z) | each conveyor from its cell file with Y open and X held at vcm, .noise; xout also with its Y returned to vcm through a noiseless resistor of R2's value |
| A(f), input admittance and output noise of ota_buf and adc_drv, gain of the sampling switch | ota_buf into the second RF, adc_drv into the sampler (tracking for .ac, holding for .noise) |

The drawn multiplier is cut at the pins yin, nn and z of xin and yout and nx of xout: a device on a pin goes to the conveyor's side when it is a transistor, or when resistors alone take it to one of that conveyor's own nets, and a pin found on one side only stops the bench. The conveyors are taken as drawn because the coupling inside them (10 to 25 fF between their inner nets) moves the multiplier by several dB above 1 MHz. Above about 100 kHz the ports turn reactive, so the model uses the measured sweeps at every frequency; R_X and R_Y are read from 100 Hz to 10 kHz and C_X from 100 kHz to 1 MHz for the summary. Each noise source reaches out by its own transfer: the Y noise of xin and Rs in series with Z1, the X noise of xin, R3 and the CN lead resistor at N, the Z noise of xin and R2 in series with Z2, and the X noise of xout with its Y loaded, which holds its Y noise correlated as in the loop, at n; then RF, the pole, the buffers and their own noise.

The bench runs the trim search of ch, builds the model at the code found, simulates the transistor channel with the extracted multiplier at that code (.ac and .noise, as ch does), and prints the figures in the following table. It exits non-zero, and prints no figure, when a simulation fails or a parameter can't be read.

| Figure | Meaning |
|---|---|
| code | trim code of the search at 27 C and 3.3 V |
| f3db_err_pct | magnitude of the difference between the model's and the transistors' -3 dB corners at that code, in percent of the transistors' |
| f3db_khz, f3db_ch_khz | the model's corner and the transistors' corner |
| vn_uv, vn_ch_uv | output noise from 10 Hz to 100 kHz of the model and of the transistors' .noise |
| att500k_db, att1m_db, att2m_db, att5m_db | the model's attenuation |
| att1m_ch_db, att2m_ch_db, att5m_ch_db | the transistors' attenuation at 1, 2 and 5 MHz, from .ac of the channel at the same code |
| att1m_err_db, att2m_err_db, att5m_err_db, att_err_db | magnitude of the difference at each, and the worst of the three (row model_att_agree, at most 3 dB) |
| snr_db, sinad_db | SNR (harmonics left out) and SINAD of a 1 Vpp tone at 1.34 kHz about 1.7 V, 8,192 samples at 1 MS/s, ideal 12-bit quantiser over 1.2 to 2.2 V |
| snr_cs_db, snr_err_db | the transistors' SNR on the sampling capacitor (ch_cs_noise's estimate at the same code), and the magnitude of the difference (row model_snr_agree, at most 1 dB) |
| alias1m_dbfs, alias5m_dbfs | level at the converter of a 0.5 V tone 10.13 kHz above 1 MHz or 5 MHz, where it folds |

The noise of each record is drawn with a fixed seed from the channel's density on the sampling capacitor, folded from every image up to 100 MHz, the end of the block sweeps, with kT/C of the sampling capacitor added as white noise. It is an estimate from .noise, because ngspice has no periodic noise analysis. Above the band the model's attenuation and the noise that it folds are held to the transistors by the rows model_att_agree and model_snr_agree (notes/model-stopband-and-cs-noise.md). `make records` runs the bench at typical and then longer records on the model that it built (262,144 samples, and a code-density run of 1,048,576 samples) into build/model_records.md, recorded in notes/model-records.md.

## 6 Results

Every channel figure below comes from the whole channel with the extracted multiplier (capacitance-only extraction of the drawn cell) and the other blocks from their schematics with estimated wire loads. The model's figures come from the model (section 5). Run S9 is the sign-off run of `.ci/run` on a clean clone of commit a5cae13 with an empty HOME (`signoff run` of signoff/cmult.toml and signoff/ormcap.toml, five corners). It ended with rc 0 after 1,102 s, and every open item is listed in signoff/pending. Run S8, the same on commit b6951c1, ended with rc 2, because the planted R2 fault no longer applied to the new netlist, and its THD at ss_cold (-55.08 dBc) led to xout's devices at L = 1.5 um (notes/vcii-xout-thd-length.md). Run S10, the same on commit 543a130, which changed only how ch groups the noise at out, ended with rc 0 after 748 s with every row figure of S9 unchanged; it is named below where its share figures are read. Run S11, the same on commit 8ef4efb, which put the grouping of noise shares for ch and ch_cs_noise into one function, ended with rc 0 after 721 s with every row figure of S9 unchanged and the rounded shares quoted here unchanged. Runs N1 to N3 and M1 are the design runs of notes/cmult-noise-budget.md and notes/vcii-xout-gate-line-lead.md, and runs X5 to X8 the crossings of notes/crossings.md. The datasheet (doc/datasheet.rst) gives the same figures by corner, with the trim and the curves.

The rows of the specification and the project's own rows are listed in the following table, each with its worst value and its range over the five corners.

| Row | Limit | Worst | Where | Range over the corners | Run |
|---|---|---|---|---|---|
| 1 kHz tone gain at tt (func_tt) | -0.3 to 0.3 dB | -0.032 dB | tt |  | S9 |
| 1 kHz tone gain (func) | -0.3 to 0.3 dB | -0.055 dB | ss_hot | -0.055 to -0.010 dB | S9 |
| -3 dB corner after trim (f3db) | 18 to 22 kHz | 19.15 kHz | ff_hot | 19.15 to 20.51 kHz | S9 |
| DC gain | -0.3 to 0.3 dB | -0.058 dB | ff_hot | -0.058 to -0.045 dB | S9 |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 57.2 uV | ff_hot | 38.1 to 57.2 uV | S9 |
| Attenuation at 500 kHz | at least 40 dB | 44.9 dB | ff_cold | 44.9 to 49.4 dB | S9 |
| THD, 1 kHz, 800 mVpp, sampled | at most -55 dBc | -63.8 dBc | ff_cold | -76.0 to -63.8 dBc | S9 |
| Driver settling, 1 V step to 200 uV | at most 250 ns | 79.4 ns | ss_hot | 61.7 to 79.4 ns | S9 |
| Power at tt, 3.3 V | at most 4.0 mW | 3.43 mW | tt |  | S9 |
| Phase margin, ota_buf | at least 45 deg | 85.2 deg | ff_hot | 85.2 to 109.7 deg | S9 |
| Phase margin, adc_drv (gate open and closed) | at least 45 deg | 62.6 deg | ff_cold | 62.6 to 66.3 deg | S9 |
| Phase margin, conveyors' inner loops | at least 45 deg | 51.7 deg | ff_hot | 51.7 to 63.0 deg | S9 |
| Phase margin, multiplier at n1 and n2, process code and codes 0 and 15 | at least 45 deg | 58.3 deg | ff_hot | 58.3 to 75.2 deg | S9 |
| Start-up after a 10 us supply ramp, to 1 mV, in held at 1.7 V, register in d_cosim | at most 100 us | 42.4 us | ss_hot | 38.4 to 42.4 us | S9 |
| Model against transistors, -3 dB corner at the same code (model_agree) | at most 4 % | 0.40 % | ff_hot | 0.23 to 0.40 % | S9 |
| Ratio spread, 20 seeds, one multiplier biased by ideal 5 uA sources, the bias tree's mismatch not included (sigma/mean) | at most 1 % | 0.58 % | tt | | S9 |
| Output noise, stretch | at most 60 uV | 57.2 uV | ff_hot | 38.1 to 57.2 uV | S9 |
| Model SNR, sampled 12-bit record, stretch | at least 70 dB | 66.4 dB (unmet) | ff_hot | 66.4 to 69.0 dB | S9 |
| Attenuation at 1 MHz (own row) | at least 40 dB | 48.8 dB | ff_hot | 48.8 to 56.8 dB | S9 |
| Attenuation at 5 MHz (own row) | at least 40 dB | 73.8 dB | ff_cold | 73.8 to 92.5 dB | S9 |
| Least attenuation from 480 kHz to 10.02 MHz (own row, stopband) | at least 40 dB | 44.4 dB | ff_cold | 44.4 to 48.9 dB | S9 |
| Least attenuation over the image bands k x 1 MHz +- 20 kHz, k = 1 to 10 (own row) | at least 40 dB | 48.8 dB | ff_hot | 48.8 to 56.6 dB | S9 |
| Ceq / 8 pF at code 5 (own row) | 7.5 to 12.5 | 7.64 | ff_hot | 7.64 to 9.54 | S9 |
| Sampler hold drift, driver 1 V away (own row) | at most 1 mV | 0.0043 mV | ff_cold | 0.0021 to 0.0043 mV | S9 |
| DC shift at out, 0.5 V tones (own row) | at most 5 mV | 2.54 mV | ff_hot | 1.25 to 2.54 mV | S9 |
| Tone left at out, 0.5 V tones from 480 kHz up (own row) | at most 5 mV | 3.00 mV | ff_cold | 1.76 to 3.00 mV | S9 |
| Model's -3 dB corner at the transistors' code (own row) | 18 to 22 kHz | 19.22 kHz | ff_hot | 19.22 to 20.57 kHz | S9 |
| SNR on the sampling capacitor, .noise estimate, stretch (own row) | at least 70 dB | 67.0 dB (unmet) | ff_hot | 67.0 to 68.9 dB | S9 |
| Model SNR against the transistors' on the sampling capacitor (own row) | at most 1 dB | 0.60 dB | ff_hot | 0.10 to 0.60 dB | S9 |
| Model attenuation against the transistors' at 1, 2 and 5 MHz (own row) | at most 3 dB | 3.64 dB (unmet) | ss_hot | 1.86 to 3.64 dB | S9 |

The trim register's rows are given in section 4.

ch_oob drives 0.5 V tones through the 200 Ohm source at 100 kHz, 250 kHz, 500 kHz, 1 MHz, 2.01 MHz and 5 MHz, and at the frequency of the least attenuation that ch's sweep finds from 480 kHz to 10 MHz at the same corner (480 kHz at every corner in run S9). The shift row takes every tone, the residual row the tones from 480 kHz up. ch reads the stopband on a sweep of 1,000 points a decade from 480 kHz to 10.02 MHz, and each image band on 41 points. In run S9 the least attenuation lay at 480 kHz, the sweep's lower edge, at every corner, and the least over the image bands in the 1 MHz band. At two crossings outside the five corners, with 3.0 V and 85 C, the 2.01 MHz tone leaves -37.6 and -28.4 mV (run X8, listed in signoff/pending). The curves at the five corners are shown below, with the image bands shaded.

![stopband](doc/stopband.png)

The noise at out is shown below: its density at every corner, and at ff_hot each part's. Both multipliers give 88 to 93 % of its power in band over the corners, 93 % at ff_hot (ch's share figures in run S10), against 11.9 to 13.2 uV for a passive channel of 80 pF with the same buffers in run S4. Inside the multipliers xin's degeneration resistors and xout's pairs and mirrors lead; the split by device on the schematic, and the budget it was redesigned to, are in notes/cmult-noise-budget.md.

![noise](doc/noise.png)

ch_cs_noise takes the noise on the sampling capacitor while the sampler tracks, from `.noise` of the whole channel to 10 GHz, with the closed gate standing as four res_high_po units of its on-resistance measured in the same run, because the kit gives a fully-on g5v0d10v5 transistor negative thermal noise (notes/sampler-noise-nan.md). The SNR adds the quantisation noise of 12 bits over 1.0 V to it for a 0.5 V sine. Both are estimates, because ngspice has no periodic noise analysis. The figures of run S9 are listed in the following table beside the model's sampled record at the same code.

| Corner | Code | Noise on cs | SNR on cs, transistors | SNR, model | Difference | Multipliers' share | adc_drv's share |
|---|---|---|---|---|---|---|---|
| tt | 4 | 121.8 uV | 68.00 dB | 67.63 dB | 0.37 dB | 60 % | 28 % |
| ss_cold | 1 | 105.2 uV | 68.92 dB | 69.02 dB | 0.10 dB | 57 % | 31 % |
| ss_hot | 1 | 124.7 uV | 67.85 dB | 67.44 dB | 0.40 dB | 61 % | 27 % |
| ff_cold | 10 | 116.5 uV | 68.29 dB | 68.07 dB | 0.22 dB | 59 % | 30 % |
| ff_hot | 10 | 141.7 uV | 66.98 dB | 66.38 dB | 0.60 dB | 64 % | 26 % |

The stretch rows of 70 dB are missed at every corner after three recorded attempts: the parts outside the multipliers (adc_drv, the RF sections, the pole, the gate and kT/C) already give about 85 uV of the 86.8 uV that 70 dB allows (notes/cmult-noise-budget.md).

The model bench printed the figures in the following table in run S9. The corners, noise and SNR marked model come from the model, and those marked transistors from the channel with the extracted multiplier at the same code. The SNR and alias levels include an estimate of the sampled noise (section 5).

| Corner | Code | Corner, model | Corner, transistors | Error | Noise, model | Noise, transistors | SNR, model | Alias at 1 MHz | Alias at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 20.57 kHz | 20.51 kHz | 0.31 % | 47.3 uV | 46.5 uV | 67.6 dB | -53.2 dBFS | -86.7 dBFS |
| ss_cold | 1 | 20.53 kHz | 20.48 kHz | 0.23 % | 38.7 uV | 38.1 uV | 69.0 dB | -57.3 dBFS | -94.0 dBFS |
| ss_hot | 1 | 19.29 kHz | 19.24 kHz | 0.24 % | 48.4 uV | 47.6 uV | 67.4 dB | -56.0 dBFS | -95.3 dBFS |
| ff_cold | 10 | 20.42 kHz | 20.35 kHz | 0.39 % | 47.1 uV | 46.2 uV | 68.1 dB | -50.7 dBFS | -76.4 dBFS |
| ff_hot | 10 | 19.22 kHz | 19.15 kHz | 0.40 % | 58.2 uV | 57.2 uV | 66.4 dB | -49.4 dBFS | -77.6 dBFS |

The model's attenuation at 1, 2 and 5 MHz is listed against the transistors' in the following table (run S9).

| Corner | 1 MHz, model | 1 MHz, transistors | 2 MHz, model | 2 MHz, transistors | 5 MHz, model | 5 MHz, transistors | Worst difference |
|---|---|---|---|---|---|---|---|
| tt | 53.0 dB | 52.7 dB | 59.8 dB | 58.5 dB | 86.4 dB | 84.2 dB | 2.25 dB |
| ss_cold | 57.1 dB | 56.8 dB | 67.0 dB | 66.0 dB | 93.5 dB | 89.9 dB | 3.63 dB |
| ss_hot | 55.9 dB | 55.5 dB | 65.7 dB | 63.9 dB | 96.2 dB | 92.5 dB | 3.64 dB |
| ff_cold | 50.6 dB | 50.2 dB | 54.9 dB | 54.0 dB | 76.1 dB | 73.8 dB | 2.28 dB |
| ff_hot | 49.3 dB | 48.8 dB | 51.9 dB | 50.0 dB | 77.8 dB | 77.2 dB | 1.86 dB |

The model reads its corner 0.23 to 0.40 % above the transistors' and its noise at out 1.6 to 1.8 % above. Its attenuation lies within 3 dB of the transistors' everywhere but at 5 MHz at ss_cold and ss_hot, where the channel is 90 to 93 dB down and the first section's return current through the source resistance of vcm reaches the second section, which the model holds as ideal (notes/model-stopband-and-cs-noise.md). The trim search of run S9 chose code 4 at tt, code 1 at ss and code 10 at ff. At the twelve crossings of run X7 every row held, with at least 49.1 degrees in every loop, at least 44.47 dB of stopband, the corner after trim between 19.10 and 21.23 kHz and at most 58.4 uV of noise at out.

The drawn multiplier is judged by signoff/cmult.toml in the following table.

| Item | Limit | Result | Run |
|---|---|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no error | no error | S9 |
| LVS against cells/cmult.sp and the conveyors | match | match | S9 |
| Ceq / 8 pF of the extracted cell at code 5 (tt, ss_hot, ff_cold) | 7.5 to 12.5 | 7.65 to 9.54 | S9 |
| MIM in one multiplier | at most 12 pF | 11.97 pF | layout/estimate.py |
| Drawn area of one multiplier | at most 12,000 um2 | 19,984 um2 (unmet) | S9 |
| One R3 unit shorted in the drawing script | caught | caught by LVS | S9 |
| xout built as a VCII+ in cells/cmult.sp, the drawing left as it was | caught | caught by LVS | S9 |

The drawn multiplier (115.54 x 172.96 um) takes 0.50 of the 40,000 um2 of one 80 pF MIM, against the budget of 0.3. The devices alone take 10,645 um2 by layout/estimate.py, and notes/cmult-area.md records the eleven arrangements that were drawn. Its layout is shown in section 3.

## 7 Usage

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. It runs the benches at the five corners of the specification and judges every figure against the locked limits in signoff/ormcap.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

On a fresh machine with ngspice, Icarus Verilog, Yosys, the OpenROAD flow scripts ($FLOW_HOME), the SKY130 PDK and `signoff`, three commands do the work:

    make channel    # set-up, then the channel at typical: trim search, response, noise and the sampled tone
    make test       # set-up, then the tests of the measurement code
    make logic      # the trim register's testbench and its OpenROAD flow

`make signoff` draws the multiplier and runs both sign-off configurations: signoff/cmult.toml judges the drawn cell (DRC, LVS, the ratio on its extracted netlist and its area), and signoff/ormcap.toml the channel at the five corners. `.ci/run` runs the tests and the whole sign-off and prints signoff/pending. `signoff run` simulates only the benches that a row judges. `make design` runs the other benches (noise, sampler resistance, bias tree, multiplier kick and peaks) at every corner into build/design.txt, and `make crossings` runs each block's shortest bench at the crossings of benches/crossings.toml into build/crossings.md. `make records` runs the model's long records, and `make plots RUN=NAME` draws the datasheet's curves in doc/ from the last `make signoff`, naming the run NAME in each title. None of these is part of CI.

## 8 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file |
| rtl/ | the trim register and its flow settings and constraints (rtl/flow/) |
| benches/ | ngspice and Icarus testbenches and the Python that runs them or reads their results |
| meas/ | measurements: corner, attenuation, phase margin, THD, noise, settling, raw files |
| model/ | the model of errors and noise, its parameters from benches/model.py |
| tests/ | tests of meas/ and model/ (cases in tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawing script of the multiplier, its area estimate and its picture |
| doc/ | the datasheet and its curves (written by doc/plots.py), the design review and the layout picture |
| notes/ | design failures met on the way, with cause and fix |
