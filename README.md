# ormcap

ormcap is the anti-aliasing filter and driver in front of the 12-bit SAR converter of a SKY130 microcontroller's 3.3 V analog domain. It is a second-order 20 kHz low-pass of two equal R-C sections, each a 64 kOhm res_high_po resistor into a grounded 80 pF capacitor, followed by a class-AB driver for the converter's 5 pF sampling network. Each 80 pF capacitor is a VCII capacitance multiplier built around an 8 pF MIM, after the grounded parallel-type immittance simulator of "Realisation of simulated immittances using modern active building blocks" (section 4.3). Every device is a g5v0d10v5 transistor or one of the PDK's resistors and capacitors.

## 1 Block diagram

The signal path is shown below. The multipliers return to vcm, so each synthesised capacitor sits between its filter node and vcm.

```
            RF 2 x 32k            ota_buf            RF 2 x 32k            adc_drv
 in ──/\/\─┬─/\/\──┬── n1 ──────[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
         10 pF     │                              10 pF     │                            samp │  5 pF
                 cmult (80 pF to vcm)                     cmult (80 pF to vcm)               (sampler)
 trim[3:0] ────────┴────────────────────────────────────────┘
 iref ── bias_tree ── every block
```

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the Y port of the input conveyor xin (vcii_p). Its X port drives node N, which holds R3 and CN to vcm. xin's Z buffer copies N onto R2 (four units of 12.5 kOhm), which feeds the Y port of the output conveyor xout (vcii_m), whose X port is n. The admittance at n is sC1(1 + R3/R2). R3 is 20 + 2·code units of R2/4, so k = R3/R2 runs from 5.0 to 12.5 in steps of 0.5 over the trim code. CN (0.54 pF with a 70 kOhm lead resistor) sets the dominant pole at N, and a 10 kOhm and 2 pF branch damps n. One multiplier holds 11.96 pF of MIM.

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

## 4 Results

All figures below are from the schematic, with junction areas and estimated wire loads; nothing is drawn or extracted yet, and the model is not built. Run S1 is the sign-off run of `bash .ci/run` on a clean clone of commit d3d6906 (`signoff run signoff/ormcap.toml`, five corners). Run D1 is `signoff sim` of the benches without rows, one bench at one corner, on the same cells (what `make design` runs).

The rows of the specification and the project's own rows are listed in the following table, each with its worst value over the five corners.

| Row | Limit | Worst | Where | Best | Run |
|---|---|---|---|---|---|
| 1 kHz tone gain at tt (func_tt) | -0.3 to 0.3 dB | -0.026 dB | tt | | S1 |
| 1 kHz tone gain (func) | -0.3 to 0.3 dB | -0.061 dB | ss_hot | 0.011 dB | S1 |
| -3 dB corner after trim (f3db) | 18 to 22 kHz | 18.98 kHz | ss_hot | 20.43 kHz | S1 |
| DC gain | -0.3 to 0.3 dB | -0.052 dB | ff_hot | -0.038 dB | S1 |
| Output noise, 10 Hz to 100 kHz | at most 100 uV | 73.8 uV | ff_hot | 51.9 uV | S1 |
| Attenuation at 500 kHz | at least 40 dB | 41.4 dB | ss_hot | 42.6 dB | S1 |
| THD, 1 kHz, 800 mVpp, sampled | at most -55 dBc | -65.9 dBc | ss_hot | -73.4 dBc | S1 |
| Driver settling, 1 V step to 200 uV | at most 250 ns | 70.0 ns | ss_hot | 54.1 ns | S1 |
| Power at tt, 3.3 V | at most 4.0 mW | 2.47 mW | tt | | S1 |
| Ratio spread, 20 seeds (sigma/mean) | at most 1 % | 0.47 % | tt | | S1 |
| Phase margin, ota_buf | at least 45 deg | 72.6 deg | ff_hot | 89.2 deg | S1 |
| Phase margin, adc_drv (gate open and closed) | at least 45 deg | 55.4 deg | ff_cold | 61.7 deg | S1 |
| Phase margin, conveyors' inner loops | at least 45 deg | 50.4 deg | ff_cold | 67.5 deg | S1 |
| Phase margin, multiplier at n1 and n2, codes 0 and 15 | at least 45 deg | 47.7 deg | ff_hot | 62.5 deg | S1 |
| Start-up after a 10 us supply ramp, to 1 mV | at most 100 us | 47.8 us | ss_hot | 28.4 us | S1 |
| Output noise, stretch | at most 60 uV | 73.8 uV (unmet) | ff_hot | 51.9 uV | S1 |
| Attenuation at 1 MHz (own row) | at least 40 dB | 42.1 dB | ss_hot | 44.6 dB | S1 |
| Attenuation at 5 MHz (own row) | at least 40 dB | 41.8 dB | ff_hot | 55.4 dB | S1 |
| Ceq / 8 pF at code 5 (own row) | 7.5 to 12.5 | 7.79 | ff_hot | 9.87 | S1 |
| Sampler hold drift, driver 1 V away (own row) | at most 1 mV | 0 mV | all | | S1 |
| DC shift at n, 0.5 V at 1 or 5 MHz (own row) | at most 5 mV | 40.4 mV (unmet) | ss_hot | 0.86 mV | S1 |

The model's agreement, the model's SNR and the trim register's rows are not measured, because those parts are not built. signoff/pending lists them with every other open item.

The trim search of run S1 chose code 5 at tt, code 1 at ss and code 13 at ff. Block figures from run D1 are listed in the following table.

| Figure | tt | Worst corner |
|---|---|---|
| xin alpha at 10 kHz, bandwidth | 0.998, 39 MHz | 29.6 MHz (ss_hot) |
| xout alpha at 10 kHz, bandwidth | -0.989, 31 MHz | 22.9 MHz (ss_hot) |
| xin Z buffer beta at 10 kHz | 0.9994 | 0.9990 (ss_hot) |
| xin Y port at 5 MHz | 8.7 kOhm | 16.4 kOhm (ss_hot) |
| ota_buf noise, 10 Hz to 100 kHz | 6.2 uV | 7.1 uV (ff_hot) |
| adc_drv noise, 10 Hz to 100 kHz | 5.9 uV | 6.6 uV (ff_hot) |
| Sampler on-resistance, 1.2 to 2.2 V | 119 Ohm | 197 Ohm (ss_hot) |
| Bias tree output error, 0.5 to 1.8 V | 0.03 % | 0.20 % (ff_cold) |
| Multiplier kick at code 15, rebound | 31 % | 42 % (ff_hot) |

## 5 Usage

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. It runs the benches at the five corners of the specification and judges every figure against the locked limits in signoff/ormcap.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

On a fresh machine with ngspice, the SKY130 PDK and `signoff`, two commands do the work:

    make channel    # set-up, then the channel at typical: trim search, response, noise and the sampled tone
    make test       # set-up, then the tests of the measurement code

`make signoff` draws the multiplier and runs both sign-off configurations: signoff/cmult.toml judges the drawn cell (DRC, LVS, the ratio on its extracted netlist and its area), and signoff/ormcap.toml the channel at the five corners. `.ci/run` runs the tests and the whole sign-off and prints signoff/pending. `signoff run` simulates only the benches that a row judges. `make design` runs the other benches (noise, sampler resistance, bias tree, multiplier kick and peaks) at every corner into build/design.txt, and `make crossings` runs each block's shortest bench at the crossings of benches/crossings.toml into build/crossings.md. Neither is part of CI.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file |
| benches/ | ngspice testbenches and the Python that reads their results |
| meas/ | measurements: corner, attenuation, phase margin, THD, noise, settling, raw files |
| tests/ | tests of meas/ (cases in tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawing script of the multiplier, its area estimate and its picture |
| doc/ | the design review and the layout picture |
| notes/ | design failures met on the way, with cause and fix |
