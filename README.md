# ormcap

ormcap is the anti-aliasing filter and driver in front of the 12-bit SAR converter of a SKY130 microcontroller's 3.3 V analog domain. It is a second-order 20 kHz low-pass of two equal R-C sections, each a 64 kOhm res_high_po resistor into a grounded 80 pF capacitor, followed by a class-AB driver for the converter's 5 pF sampling network. Each 80 pF capacitor is a VCII capacitance multiplier built around an 8 pF MIM, after the grounded parallel-type immittance simulator of "Realisation of simulated immittances using modern active building blocks" (section 4.3). Every device is a g5v0d10v5 transistor or one of the PDK's resistors and capacitors.

## 1 Block diagram

The signal path is shown below. The multipliers return to vcm, so each synthesised capacitor sits between its filter node and vcm.

```
            RF 2 x 32k            ota_buf            RF 2 x 32k            adc_drv
 in ──/\/\─┬─/\/\──┬── n1 ──────[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
          6 pF     │                               6 pF     │                            samp │  5 pF
                 cmult (80 pF to vcm)                     cmult (80 pF to vcm)               (sampler)
 trim[3:0] ────────┴────────────────────────────────────────┘
 iref ── bias_tree ── every block
```

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the Y port of the input conveyor xin (vcii_p). Its X port drives node N, which holds R3 and CN to vcm. xin's Z buffer copies N onto R2 (50 kOhm), which feeds the Y port of the output conveyor xout (vcii_m), whose X port is n. The admittance at n is sC1(1 + R3/R2). R3 is 28 + 2·code units of 10 kOhm, so k = R3/R2 runs from 5.6 to 11.6 over the trim code.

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

| Block | File | Function | Current at tt |
|---|---|---|---|
| vcii_p | cells/vcii_p.sp | VCII+: Y amplifier and follower on a class-AB degenerated Y to X pair, Miller Z buffer | 46 uA |
| vcii_m | cells/vcii_m.sp | VCII-: the same Y port with X turned by PMOS and NMOS mirrors | 42 uA |
| cmult | cells/cmult.sp | C1, Rs, R2, R3 array with four trim switches, CN, C2, damping branch at n, xin, xout | 88 uA |
| bias_tree | cells/bias_tree.sp | wide-swing cascoded, degenerated mirrors, six 5 uA outputs | 45 uA with iref |
| ota_buf | cells/ota_buf.sp | two-stage Miller OTA, NMOS pair, unity-gain buffer | 80 uA |
| adc_drv | cells/adc_drv.sp | folded-cascode OTA with class-AB output, unity gain | 480 uA |
| sampler | cells/sampler.sp | the converter's sampling network, a testbench load | |

## 4 Results

RESULTS

## 5 Usage

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. It runs the benches at the five corners of the specification and judges every figure against the locked limits in signoff/ormcap.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending with its reason.

On a fresh machine with ngspice, the SKY130 PDK and `signoff`, two commands do the work:

    make channel    # set-up, then the channel at typical: trim search, response, noise and the sampled tone
    make test       # set-up, then the tests of the measurement code

`make signoff` runs the whole sign-off, and `.ci/run` does all three and prints signoff/pending.

## 6 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | hand-written SPICE subcircuits, one block a file |
| benches/ | ngspice testbenches and the Python that reads their results |
| meas/ | measurements: corner, attenuation, phase margin, THD, noise, settling, raw files |
| tests/ | tests of meas/ (cases in tests/cases/) and planted faults (tests/faults/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review |
| notes/ | design failures met on the way, with cause and fix |
