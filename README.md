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

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the Y port of the input conveyor xin (vcii_p). Its X port carries twice the Y current (the X side of its class-AB mirror is twice as wide on half the degeneration) and drives node N, which holds R3 and CN to vcm. xin's Z buffer copies N onto R2 (eight units of 12.5 kOhm, 100 kOhm), which feeds the Y port of the output conveyor xout (vcii_m), whose X port is n. The admittance at n is sC1(1 + 2R3/R2). R3 is 18 + 2·code units of 12.5 kOhm, so k = 2R3/R2 runs from 4.5 to 12.0 in steps of 0.5 over the trim code. The current gain of two halves the power of the noise that xin's X side and R3 put at N, which reaches n multiplied by k (notes/cmult-noise-budget.md). CN (0.54 pF with a 70 kOhm lead resistor) sets the dominant pole at N, and a 10 kOhm and 2 pF branch damps n. One multiplier holds 11.96 pF of MIM.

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

The benches printed the figures in the following table in run S6 (section 6).

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench | failures | 0 | 0 |
| logic_reset | unknown_outputs | 0 | 0 |
| logic_route | violations | 0 | 0 |
| logic_setup | setup_slack_ns | at least 0 ns | 13.655 ns (slow) |
| logic_hold | hold_slack_ns | at least 0 ns | 0.402 ns (fast) |

Two planted faults guard the testbench. tests/faults/trim_reg_reset_code_reversed.patch types the typical code with its bits reversed (4'b1010), and tests/faults/trim_reg_falling_edge.patch clocks the register on the falling edge of clk. In run S6 logic_tb reported 6 and 22 failures on them.

In the start-up bench (ch_startup) the register itself drives the trim pins. It runs in Icarus through ngspice's d_cosim, wrapped by benches/trim_cosim.sv in one input and one output vector, and XSPICE bridges at 0 / vccd feed the pins through the same 1 kOhm resistors as before. The register is in reset from the start, so the channel powers up on code 5, and the process's code is written at 15 us, 5 us after the end of the supply ramp. The firmware's write is preceded by a write of the complement of the process's code, so that every bit changes. The bench fails unless the pins carry code 5 before the writes, the complement between them and the process's code at the end. In run S6 the channel settled 40.845 us after the ramp at tt, and 38.0 to 41.8 us over the five corners.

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

Every channel figure below comes from the whole channel with the extracted multiplier (capacitance-only extraction of the drawn cell) and the other blocks from their schematics with estimated wire loads. The model's figures come from the model (section 5). Run S6 is the sign-off run of `.ci/run` on a clean clone of commit 84e0a4d with an empty HOME (`signoff run` of signoff/cmult.toml and signoff/ormcap.toml, five corners). It ended with rc 0 after 1,145 s, and every open item is listed in signoff/pending. Commits d54b0df and c1ffbe4 then simplified the model bench, the netlist reader of benches/blocks.py and logic_tb without changing what they measure. Run S7, the same run on a clean clone of c1ffbe4, ended with rc 0 after 952 s and gave every figure of S6 unchanged. Later commits changed only README.md and notes/. Run X4 is `make crossings` on commit 7c80ffb, recorded in notes/crossings.md. The datasheet (doc/datasheet.rst) gives the same figures by corner, with the trim and the curves.

The rows of the specification and the project's own rows are listed in the following table, each with its worst value and its range over the five corners.

| Row | Limit | Worst | Where | Range over the corners | Run |
|---|---|---|---|---|---|
| 1 kHz tone gain at tt (func_tt) | -0.3 to 0.3 dB | -0.054 dB | tt |  | S6 |
| 1 kHz tone gain (func) | -0.3 to 0.3 dB | -0.083 dB | ss_hot | -0.083 to -0.024 dB | S6 |
| -3 dB corner after trim (f3db) | 18 to 22 kHz | 19.29 kHz | ff_hot | 19.29 to 20.53 kHz | S6 |
| DC gain | -0.3 to 0.3 dB | -0.085 dB | ff_hot | -0.085 to -0.058 dB | S6 |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 72.7 uV | ff_hot | 50.4 to 72.7 uV | S6 |
| Attenuation at 500 kHz | at least 40 dB | 46.1 dB | ff_cold | 46.1 to 50.4 dB | S6 |
| THD, 1 kHz, 800 mVpp, sampled | at most -55 dBc | -65.4 dBc | ss_hot | -73.3 to -65.4 dBc | S6 |
| Driver settling, 1 V step to 200 uV | at most 250 ns | 78.6 ns | ss_hot | 60.8 to 78.6 ns | S6 |
| Power at tt, 3.3 V | at most 4.0 mW | 3.43 mW | tt |  | S6 |
| Phase margin, ota_buf | at least 45 deg | 85.2 deg | ff_hot | 85.2 to 109.7 deg | S6 |
| Phase margin, adc_drv (gate open and closed) | at least 45 deg | 62.1 deg | ff_cold | 62.1 to 66.3 deg | S6 |
| Phase margin, conveyors' inner loops | at least 45 deg | 54.4 deg | ff_hot | 54.4 to 66.3 deg | S6 |
| Phase margin, multiplier at n1 and n2, process code and codes 0 and 15 | at least 45 deg | 55.0 deg | ff_hot | 55.0 to 70.8 deg | S6 |
| Start-up after a 10 us supply ramp, to 1 mV, register in d_cosim | at most 100 us | 41.8 us | ss_hot | 38.0 to 41.8 us | S6 |
| Model against transistors, -3 dB corner at the same code (model_agree) | at most 4 % | 0.44 % | ff_hot | 0.28 to 0.44 % | S6 |
| Ratio spread, 20 seeds (sigma/mean) | at most 1 % | 0.59 % | tt | | S6 |
| Output noise, stretch | at most 60 uV | 72.7 uV (unmet) | ff_hot | 50.4 to 72.7 uV | S6 |
| Model SNR, sampled 12-bit record, stretch | at least 70 dB | 66.2 dB (unmet) | ff_hot | 66.2 to 68.4 dB | S6 |
| Attenuation at 1 MHz (own row) | at least 40 dB | 50.9 dB | ff_hot | 50.9 to 58.5 dB | S6 |
| Attenuation at 5 MHz (own row) | at least 40 dB | 75.3 dB | ff_cold | 75.3 to 93.7 dB | S6 |
| Least attenuation from 480 kHz to 10.02 MHz (own row, stopband) | at least 40 dB | 45.6 dB | ff_cold | 45.6 to 49.9 dB | S6 |
| Least attenuation over the image bands k x 1 MHz +- 20 kHz, k = 1 to 10 (own row) | at least 40 dB | 50.9 dB | ff_hot | 50.9 to 58.2 dB | S6 |
| Ceq / 8 pF at code 5 (own row) | 7.5 to 12.5 | 7.66 | ff_hot | 7.66 to 9.60 | S6 |
| Sampler hold drift, driver 1 V away (own row) | at most 1 mV | 0.0043 mV | ff_cold | 0.0021 to 0.0043 mV | S6 |
| DC shift at out, 0.5 V tones (own row) | at most 5 mV | 1.99 mV | ss_hot | 1.44 to 1.99 mV | S6 |
| Tone left at out, 0.5 V tones from 480 kHz up (own row) | at most 5 mV | 2.59 mV | ff_cold | 1.59 to 2.59 mV | S6 |
| Model's -3 dB corner at the transistors' code (own row) | 18 to 22 kHz | 19.37 kHz | ff_hot | 19.37 to 20.59 kHz | S6 |
| SNR on the sampling capacitor, .noise estimate, stretch (own row) | at least 70 dB | 66.4 dB (unmet) | ff_hot | 66.4 to 68.4 dB | S6 |
| Model SNR against the transistors' on the sampling capacitor (own row) | at most 1 dB | 0.25 dB | ff_cold | 0.05 to 0.25 dB | S6 |
| Model attenuation against the transistors' at 1, 2 and 5 MHz (own row) | at most 3 dB | 3.17 dB (unmet) | ss_hot | 1.32 to 3.17 dB | S6 |

The trim register's rows are given in section 4.

ch_oob drives 0.5 V tones through the 200 Ohm source at 100 kHz, 250 kHz, 500 kHz, 1 MHz, 2.01 MHz and 5 MHz, and at the frequency of the least attenuation that ch's sweep finds from 480 kHz to 10 MHz at the same corner (480 kHz at every corner in run S6). The shift row takes every tone, the residual row the tones from 480 kHz up. ch reads the stopband on a sweep of 1,000 points a decade from 480 kHz to 10.02 MHz, and each image band on 41 points. In run S6 the least attenuation lay at 480 kHz, the sweep's lower edge, at every corner, and the least over the image bands in the 1 MHz band. The curves at the five corners are shown below, with the image bands shaded.

![stopband](doc/stopband.png)

ch_cs_noise takes the noise on the sampling capacitor while the sampler tracks, from `.noise` of the whole channel to 10 GHz, with the closed gate standing as four res_high_po units of its on-resistance measured in the same run, because the kit gives a fully-on g5v0d10v5 transistor negative thermal noise (notes/sampler-noise-nan.md). The SNR adds the quantisation noise of 12 bits over 1.0 V to it for a 0.5 V sine. Both are estimates, because ngspice has no periodic noise analysis. The figures of run S6 are listed in the following table beside the model's sampled record at the same code.

| Corner | Code | Noise on cs | SNR on cs, transistors | SNR, model | Difference | Multipliers' share | adc_drv's share |
|---|---|---|---|---|---|---|---|
| tt | 5 | 133.1 uV | 67.41 dB | 67.24 dB | 0.17 dB | 67 % | 24 % |
| ss_cold | 1 | 114.5 uV | 68.40 dB | 68.35 dB | 0.05 dB | 64 % | 26 % |
| ss_hot | 1 | 136.4 uV | 67.25 dB | 67.10 dB | 0.14 dB | 68 % | 22 % |
| ff_cold | 10 | 126.4 uV | 67.76 dB | 67.51 dB | 0.25 dB | 65 % | 26 % |
| ff_hot | 10 | 154.4 uV | 66.37 dB | 66.20 dB | 0.17 dB | 70 % | 21 % |

The model bench printed the figures in the following table in run S6. The corners, noise and SNR marked model come from the model, and those marked transistors from the channel with the extracted multiplier at the same code. The SNR and alias levels include an estimate of the sampled noise (section 5).

| Corner | Code | Corner, model | Corner, transistors | Error | Noise, model | Noise, transistors | SNR, model | Alias at 1 MHz | Alias at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 19.63 kHz | 19.55 kHz | 0.40 % | 62.9 uV | 61.2 uV | 67.2 dB | -55.2 dBFS | -87.4 dBFS |
| ss_cold | 1 | 20.59 kHz | 20.53 kHz | 0.28 % | 51.6 uV | 50.4 uV | 68.4 dB | -59.0 dBFS | -96.3 dBFS |
| ss_hot | 1 | 19.38 kHz | 19.32 kHz | 0.30 % | 65.0 uV | 63.2 uV | 67.1 dB | -57.8 dBFS | -95.4 dBFS |
| ff_cold | 10 | 20.55 kHz | 20.46 kHz | 0.43 % | 60.0 uV | 58.5 uV | 67.5 dB | -52.9 dBFS | -77.0 dBFS |
| ff_hot | 10 | 19.37 kHz | 19.29 kHz | 0.44 % | 74.7 uV | 72.7 uV | 66.2 dB | -51.7 dBFS | -78.4 dBFS |

The model's attenuation at 1, 2 and 5 MHz is listed against the transistors' in the following table (run S6).

| Corner | 1 MHz, model | 1 MHz, transistors | 2 MHz, model | 2 MHz, transistors | 5 MHz, model | 5 MHz, transistors | Worst difference |
|---|---|---|---|---|---|---|---|
| tt | 55.0 dB | 54.5 dB | 60.6 dB | 59.5 dB | 87.1 dB | 85.4 dB | 1.70 dB |
| ss_cold | 58.8 dB | 58.5 dB | 67.8 dB | 67.1 dB | 94.3 dB | 92.0 dB | 2.36 dB |
| ss_hot | 57.6 dB | 57.2 dB | 66.4 dB | 65.2 dB | 96.9 dB | 93.7 dB | 3.17 dB |
| ff_cold | 52.8 dB | 52.2 dB | 56.4 dB | 55.5 dB | 76.6 dB | 75.3 dB | 1.32 dB |
| ff_hot | 51.5 dB | 50.9 dB | 53.1 dB | 51.6 dB | 78.5 dB | 77.7 dB | 1.47 dB |

The model reads its corner 0.28 to 0.44 % above the transistors' and its noise at out 2.4 to 2.8 % above. Its attenuation lies within 3 dB of the transistors' everywhere but at 5 MHz at ss_hot, where the channel is 94 dB down and the first section's return current through the source resistance of vcm reaches the second section, which the model holds as ideal (notes/model-stopband-and-cs-noise.md). The trim search of run S6 chose code 5 at tt, code 1 at ss and code 10 at ff. At the twelve crossings of run X4 every row held, with at least 46.6 degrees in every loop, at least 45.8 dB of stopband and the corner after trim between 18.72 and 20.61 kHz.

The drawn multiplier is judged by signoff/cmult.toml in the following table.

| Item | Limit | Result | Run |
|---|---|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no error | no error | S6 |
| LVS against cells/cmult.sp and the conveyors | match | match, 135 devices and 19 ports | S6 |
| Ceq / 8 pF of the extracted cell at code 5 (tt, ss_hot, ff_cold) | 7.5 to 12.5 | 7.68 to 9.58 | S6 |
| MIM in one multiplier | at most 12 pF | 11.96 pF | layout/estimate.py |
| Drawn area of one multiplier | at most 12,000 um2 | 18,666 um2 (unmet) | S6 |
| One R3 unit shorted in the drawing script | caught | caught by LVS | S6 |
| xout built as a VCII+ in cells/cmult.sp, the drawing left as it was | caught | caught by LVS | S6 |

The drawn multiplier (108.07 x 172.72 um) takes 0.47 of the 40,000 um2 of one 80 pF MIM, against the budget of 0.3. The devices alone take 10,877 um2, and notes/cmult-area.md records the four arrangements that were drawn.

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
