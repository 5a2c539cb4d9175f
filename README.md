# ormcap

ormcap is the anti-aliasing filter and driver in front of the 12-bit SAR converter of a SKY130 microcontroller's 3.3 V analog domain. It is a second-order 20 kHz low-pass of two equal R-C sections, each a 64 kOhm res_high_po resistor into a grounded 80 pF capacitor, followed by a class-AB driver for the converter's 5 pF sampling network. Each 80 pF capacitor is a VCII capacitance multiplier built around an 8 pF MIM, after the grounded parallel-type immittance simulator of "Realisation of simulated immittances using modern active building blocks" (section 4.3). Every device is a g5v0d10v5 transistor or one of the PDK's resistors and capacitors. The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

## 1 Block diagram

The signal path is shown below. The multipliers return to vcm, so each synthesised capacitor sits between its filter node and vcm.

```
            RF 2 x 32k            64k         ota_buf            RF 2 x 32k            adc_drv
 in ──/\/\─┬─/\/\──┬── n1 ──/\/\──┬──[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
         10 pF     │            10 pF                    10 pF     │                            samp │  5 pF
                 cmult (80 pF to vcm)                            cmult (80 pF to vcm)               (sampler)
 trim[3:0] ────────┴───────────────────────────────────────────────┘
 iref ── bias_tree ── every block
```

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the Y port of the input conveyor xin (vcii_p). Its X port drives node N, which holds R3 and CN to vcm. xin's Z buffer copies N onto R2 (four units of 12.5 kOhm), which feeds the Y port of the output conveyor xout (vcii_m), whose X port is n. The admittance at n is sC1(1 + R3/R2). R3 is 16 + 2·code units of R2/4, so k = R3/R2 runs from 4.0 to 11.5 in steps of 0.5 over the trim code. CN (0.54 pF with a 70 kOhm lead resistor) sets the dominant pole at N, and a 10 kOhm and 2 pF branch damps n. One multiplier holds 11.96 pF of MIM.

Above about 1 MHz the multiplier is no longer a capacitor. Its admittance turns inductive from about 0.7 to 3 MHz and falls to a few percent of that of 80 pF, so a 64 kOhm and 10 pF pole (250 kHz) between n1 and ota_buf holds the stopband where a 1 MS/s converter folds tones into the band (notes/ormcap-stopband-dip.md). Its capacitor adds to the load at n1 in band, and the trim range is centred with it.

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

Two command benches judge it, and `make logic` runs both. logic_tb compiles the register with benches/logic_tb.sv in Icarus. The testbench writes every code and reads it back at the pins, checks that a code on the bus without the strobe is not taken, and asserts reset in the middle of a write. It prints `failures` and `unknown_outputs`, the count of x or z seen at the pins at any change or clock edge from the first assertion of reset. logic_flow runs the stock OpenROAD flow on sky130hd with the settings in rtl/flow/ to a routed block in a 60 x 60 um die, and times it with a 5 % derate at the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C) Liberty corners. It prints `violations`, the sum of the flow's counts of routing DRC, antenna, slew, capacitance, fanout, setup and hold violations, and `setup_slack_ns` and `hold_slack_ns`, each the worst of the two corners. A bench whose tool is missing, whose run stops or whose report lacks a figure exits non-zero and prints no figure.

The benches printed the figures in the following table in run S4 (section 6). logic_tb takes about 2 s and logic_flow about 2 minutes on two threads.

| Row | Figure | Limit | Result |
|---|---|---|---|
| logic_bench | failures | 0 | 0 |
| logic_reset | unknown_outputs | 0 | 0 |
| logic_route | violations | 0 | 0 |
| logic_setup | setup_slack_ns | at least 0 ns | 13.655 ns (slow) |
| logic_hold | hold_slack_ns | at least 0 ns | 0.402 ns (fast) |

The planted fault tests/faults/trim_reg_reset_code_reversed.patch types the typical code with its bits reversed (4'b1010), and logic_tb then reports 6 failures.

In the start-up bench (ch_startup) the register itself drives the trim pins. It runs in Icarus through ngspice's d_cosim, wrapped by benches/trim_cosim.sv in one input and one output vector, and XSPICE bridges at 0 / vccd feed the pins through the same 1 kOhm resistors as before. The register is in reset from the start, so the channel powers up on code 5, and the process's code is written at 15 us, 5 us after the end of the supply ramp. The bench fails unless the pins carry code 5 before the write and the process's code at the end. At tt the channel settled 39.613 us after the ramp with the register, against 39.312 us with the process's code on static pins (`signoff sim` of ch_startup at tt), and 38.6 to 42.5 us over the five corners in run S4.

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
| att1m_ch_db, att2m_ch_db, att5m_ch_db | the transistors' attenuation at 1, 2 and 5 MHz, from ch's sweep at the same code |
| att1m_err_db, att2m_err_db, att5m_err_db, att_err_db | magnitude of the difference at each, and the worst of the three (row model_att_agree, at most 3 dB) |
| snr_db, sinad_db | SNR (harmonics left out) and SINAD of a 1 Vpp tone at 1.34 kHz about 1.7 V, 8,192 samples at 1 MS/s, ideal 12-bit quantiser over 1.2 to 2.2 V |
| snr_cs_db, snr_err_db | the transistors' SNR on the sampling capacitor (ch_cs_noise's estimate at the same code), and the magnitude of the difference (row model_snr_agree, at most 1 dB) |
| alias1m_dbfs, alias5m_dbfs | level at the converter of a 0.5 V tone 10.13 kHz above 1 MHz or 5 MHz, where it folds |

The noise of each record is drawn with a fixed seed from the channel's density on the sampling capacitor, folded from every image up to 100 MHz, the end of the block sweeps, with kT/C of the sampling capacitor added as white noise. It is an estimate from .noise, because ngspice has no periodic noise analysis. Above the band the model's attenuation and the noise that it folds are held to the transistors by the rows model_att_agree and model_snr_agree (notes/model-stopband-and-cs-noise.md). `make records` runs the bench at typical and then longer records on the model that it built (262,144 samples, and a code-density run of 1,048,576 samples) into build/model_records.md, recorded in notes/model-records.md.

## 6 Results

Every channel figure below comes from the whole channel with the extracted multiplier (capacitance-only extraction of the drawn cell) and the other blocks from their schematics with estimated wire loads. The model's figures come from the model (section 5). Run S4 is the sign-off run of `.ci/run` on a clean clone of commit ab3a9d6 with an empty HOME (`signoff run` of signoff/cmult.toml and signoff/ormcap.toml, five corners). It ended with rc 0 after 2,146 s, and every open item is listed in signoff/pending. Later commits changed only documents. Run X2 is `make crossings` on commit 00d7856, recorded in notes/crossings.md. The datasheet (doc/datasheet.rst) gives the same figures by corner, with the trim and the curves.

The rows of the specification and the project's own rows are listed in the following table, each with its worst value and its range over the five corners.

| Row | Limit | Worst | Where | Range over the corners | Run |
|---|---|---|---|---|---|
| 1 kHz tone gain at tt (func_tt) | -0.3 to 0.3 dB | -0.053 dB | tt |  | S4 |
| 1 kHz tone gain (func) | -0.3 to 0.3 dB | -0.083 dB | ss_hot | -0.083 to -0.024 dB | S4 |
| -3 dB corner after trim (f3db) | 18 to 22 kHz | 19.10 kHz | ff_hot | 19.10 to 20.41 kHz | S4 |
| DC gain | -0.3 to 0.3 dB | -0.085 dB | ff_hot | -0.085 to -0.058 dB | S4 |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 73.4 uV | ff_hot | 50.6 to 73.4 uV | S4 |
| Attenuation at 500 kHz | at least 40 dB | 41.3 dB | ff_cold | 41.3 to 42.2 dB | S4 |
| THD, 1 kHz, 800 mVpp, sampled | at most -55 dBc | -65.4 dBc | ss_hot | -73.3 to -65.4 dBc | S4 |
| Driver settling, 1 V step to 200 uV | at most 250 ns | 78.4 ns | ss_hot | 60.6 to 78.4 ns | S4 |
| Power at tt, 3.3 V | at most 4.0 mW | 3.43 mW | tt |  | S4 |
| Phase margin, ota_buf | at least 45 deg | 64.4 deg | ss_cold | 64.4 to 101.7 deg | S4 |
| Phase margin, adc_drv (gate open and closed) | at least 45 deg | 62.1 deg | ff_cold | 62.1 to 66.2 deg | S4 |
| Phase margin, conveyors' inner loops | at least 45 deg | 54.5 deg | ff_hot | 54.5 to 65.7 deg | S4 |
| Phase margin, multiplier at n1 and n2, process code and codes 0 and 15 | at least 45 deg | 54.4 deg | ff_hot | 54.4 to 70.2 deg | S4 |
| Start-up after a 10 us supply ramp, to 1 mV, register in d_cosim | at most 100 us | 42.5 us | ss_hot | 38.6 to 42.5 us | S4 |
| Model against transistors, -3 dB corner at the same code (model_agree) | at most 4 % | 1.00 % | ff_hot | 0.75 to 1.00 % | S4 |
| Output noise, stretch | at most 60 uV | 73.4 uV (unmet) | ff_hot | 50.6 to 73.4 uV | S4 |
| Model SNR, sampled 12-bit record, stretch | at least 70 dB | 64.3 dB (unmet) | ff_hot | 64.3 to 66.6 dB | S4 |
| Attenuation at 1 MHz (own row) | at least 40 dB | 40.7 dB | ff_hot | 40.7 to 44.7 dB | S4 |
| Attenuation at 5 MHz (own row) | at least 40 dB | 51.5 dB | ff_cold | 51.5 to 67.4 dB | S4 |
| Ceq / 8 pF at code 5 (own row) | 7.5 to 12.5 | 8.11 | ff_hot | 8.11 to 10.17 | S4 |
| Sampler hold drift, driver 1 V away (own row) | at most 1 mV | 0.0043 mV | ff_cold | 0.0021 to 0.0043 mV | S4 |
| DC shift at out, 0.5 V tones from 100 kHz to 5 MHz (own row) | at most 5 mV | 1.86 mV | ss_hot | 1.30 to 1.86 mV | S4 |
| Tone left at out, 0.5 V at 500 kHz, 1 MHz or 5 MHz (own row) | at most 5 mV | 4.63 mV | ff_hot | 3.86 to 4.63 mV | S4 |
| Model's -3 dB corner at the transistors' code (own row) | 18 to 22 kHz | 19.29 kHz | ff_hot | 19.29 to 20.59 kHz | S4 |
| Ratio spread, 20 seeds (sigma/mean) | at most 1 % | 0.73 % | tt | | S4 |

The trim register's rows are given in section 4.

The model bench printed the figures in the following table in run S4. The corners, noise and SNR marked model come from the model, and those marked transistors from the channel with the extracted multiplier at the same code. The SNR and alias levels include an estimate of the sampled noise (section 5).

| Corner | Code | Corner, model | Corner, transistors | Error | Noise, model | Noise, transistors | SNR, model | Alias at 1 MHz | Alias at 5 MHz |
|---|---|---|---|---|---|---|---|---|---|
| tt | 4 | 20.59 kHz | 20.41 kHz | 0.92 % | 62.0 uV | 61.2 uV | 65.5 dB | -46.3 dBFS | -66.0 dBFS |
| ss_cold | 1 | 20.48 kHz | 20.33 kHz | 0.75 % | 51.3 uV | 50.6 uV | 66.6 dB | -47.8 dBFS | -71.0 dBFS |
| ss_hot | 1 | 19.30 kHz | 19.13 kHz | 0.91 % | 64.3 uV | 63.5 uV | 65.1 dB | -47.9 dBFS | -72.6 dBFS |
| ff_cold | 10 | 20.43 kHz | 20.26 kHz | 0.84 % | 60.1 uV | 59.1 uV | 66.1 dB | -44.9 dBFS | -59.3 dBFS |
| ff_hot | 10 | 19.29 kHz | 19.10 kHz | 1.00 % | 74.6 uV | 73.4 uV | 64.3 dB | -44.9 dBFS | -60.3 dBFS |

The model reads its corner 0.75 to 1.00 % above the transistors' at every corner, and its noise 1.3 to 1.7 % above. Above the band it reads several dB more attenuation than the transistors (46.1 against 42.4 dB at 1 MHz and 65.7 against 60.0 dB at 5 MHz at tt), because it holds the Y ports as resistors, so its alias levels are optimistic by as much. The trim search of run S4 chose code 4 at tt, code 1 at ss and code 10 at ff. At the twelve crossings of run X2 every row held, with at least 46.3 degrees in every loop and the corner after trim between 18.99 and 21.10 kHz.

The drawn multiplier is judged by signoff/cmult.toml in the following table.

| Item | Limit | Result | Run |
|---|---|---|---|
| DRC, the PDK's KLayout deck and Magic's full rules | no error | no error | S4 |
| LVS against cells/cmult.sp and the conveyors | match | match | S4 |
| Ceq / 8 pF of the extracted cell at code 5 (tt, ss_hot, ff_cold) | 7.5 to 12.5 | 8.14 to 10.15 | S4 |
| MIM in one multiplier | at most 12 pF | 11.96 pF | layout/estimate.py |
| Drawn area of one multiplier | at most 12,000 um2 | 18,666 um2 (unmet) | S4 |
| One R3 unit shorted in the drawing script | caught | caught by LVS | S4 |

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
