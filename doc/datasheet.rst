=====================================================
ormcap anti-aliasing filter and SAR driver, SKY130
=====================================================

1 Description
=============

ormcap is the anti-aliasing filter and driver in front of the 12-bit SAR
converter of a SKY130 microcontroller's 3.3 V analog domain. It is a
second-order 20 kHz low-pass of two equal R-C sections, each a 64 kOhm
res_high_po resistor into a grounded 80 pF capacitor, followed by a
class-AB driver for the converter's 5 pF sampling network. Each 80 pF
capacitor is a VCII capacitance multiplier around an 8 pF MIM, after the
grounded parallel-type immittance simulator of "Realisation of simulated
immittances using modern active building blocks" (section 4.3). Its
admittance is sC1(1 + R3/R2), and R3 is trimmed by a four-bit code held
in a register of the 1.8 V core domain.

The channel runs from 3.0 to 3.6 V and from -40 to 85 C, over an input
span of 1.2 to 2.2 V. Every device is a g5v0d10v5 transistor or one of
the PDK's resistors and capacitors.

The signal path is shown below.

.. code-block:: text

               RF 2 x 32k            ota_buf            RF 2 x 32k            adc_drv
    in ──/\/\─┬─/\/\──┬── n1 ──────[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
            10 pF     │                              10 pF     │                            samp │  5 pF
                    cmult (80 pF to vcm)                     cmult (80 pF to vcm)               (sampler)
    trim[3:0] ────────┴────────────────────────────────────────┘
    iref ── bias_tree ── every block

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the
Y port of the input conveyor xin (a VCII+). Its X port drives node N,
which holds R3 and CN to vcm. The Z buffer of xin copies N onto R2
(50 kOhm), which feeds the Y port of the output conveyor xout (a VCII-),
whose X port is n. R3 is 20 + 2 x code units of R2 / 4, so R3/R2 runs
from 5.0 to 12.5 in steps of 0.5.

2 Pins
======

The channel has the pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 20 50

   * - Pin
     - Direction
     - Range
     - Function
   * - in
     - input
     - 1.2 to 2.2 V
     - channel input, source impedance below 500 Ohm
   * - out
     - output
     - 1.2 to 2.2 V
     - driver output to the converter's sampling switch
   * - vcm
     - input
     - 1.70 V
     - analog ground from the converter's reference
   * - iref
     - input
     - 10 uA
     - reference current, sunk by the bias tree
   * - trim3 to trim0
     - input
     - 0 / vccd
     - trim code from the trim register, a 1 opens its switch
   * - vdda, vssa
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground

The trim register (rtl/trim_reg.sv) sits in the core domain and has the
ports in the following table.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 60

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - core clock, 50 MHz in the flow's constraints
   * - rst_n
     - input
     - 1
     - asynchronous reset, active low, loads code 5
   * - write
     - input
     - 1
     - write strobe, sampled on the rising edge of clk
   * - code
     - input
     - 4
     - code to be written
   * - trim
     - output
     - 4
     - trim3 to trim0 of the channel

3 Electrical characteristics
============================

The characteristics below hold over the five corners of the following
table. Slow pairs the PDK's ss transistors with high resistor and
capacitor values, fast pairs ff with low values.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Transistors
     - Resistors and capacitors
     - vdda
     - Temperature
   * - tt
     - tt
     - nominal
     - 3.3 V
     - 27 C
   * - ss_cold, ss_hot
     - ss
     - high
     - 3.0 V
     - -40 C, 85 C
   * - ff_cold, ff_hot
     - ff
     - low
     - 3.6 V
     - -40 C, 85 C

Each figure in the following table is the least, the typical (tt) and
the greatest value over the five corners. Every figure comes from run
S4, the sign-off run of ``.ci/run`` on a clean clone of commit
ab3a9d6, in the whole channel with the drawn and extracted multiplier
(capacitance only) and the other blocks as schematics with estimated
wire loads, at the trim code that the search finds for the process.

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 14

   * - Parameter
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - -3 dB corner after trim
     - 18 to 22
     - 19.10
     - 20.41
     - 20.41
     - kHz
     - extracted
   * - DC gain, input to out
     - -0.3 to 0.3
     - -0.085
     - -0.070
     - -0.058
     - dB
     - extracted
   * - Gain of a 1 kHz tone, sampled at 1 MS/s
     - -0.3 to 0.3
     - -0.083
     - -0.053
     - -0.024
     - dB
     - extracted
   * - Attenuation at 500 kHz
     - at least 40
     - 41.3
     - 41.6
     - 42.2
     - dB
     - extracted
   * - Attenuation at 1 MHz
     - at least 40
     - 40.7
     - 42.4
     - 44.7
     - dB
     - extracted
   * - Attenuation at 5 MHz
     - at least 40
     - 51.5
     - 60.0
     - 67.4
     - dB
     - extracted
   * - Output noise, 10 Hz to 100 kHz
     - at most 100
     - 50.6
     - 61.2
     - 73.4
     - uV
     - extracted
   * - THD, 1 kHz, 800 mVpp, sampled at 1 MS/s
     - at most -55
     - -73.3
     - -72.7
     - -65.4
     - dBc
     - extracted
   * - Settling of a 1 V step on 5 pF to 200 uV
     - at most 250
     - 60.6
     - 62.5
     - 78.4
     - ns
     - extracted
   * - Drift of a held sample, driver 1 V away, 300 ns
     - at most 1
     - 0.0021
     - 0.0032
     - 0.0043
     - mV
     - extracted
   * - DC shift at out, 0.5 V tones at 100 kHz to 5 MHz
     - at most 5
     - 1.30
     - 1.30
     - 1.86
     - mV
     - extracted
   * - Tone left at out, 0.5 V at 500 kHz to 5 MHz
     - at most 5
     - 3.86
     - 4.15
     - 4.63
     - mV
     - extracted
   * - Start-up after a 10 us supply ramp, to 1 mV
     - at most 100
     - 38.6
     - 39.6
     - 42.5
     - us
     - extracted
   * - Power, 3.3 V, sampling at 1 MS/s
     - at most 4.0
     -
     - 3.43
     -
     - mW
     - extracted
   * - Ceq / 8 pF of one multiplier at code 5
     - 7.5 to 12.5
     - 8.11
     - 9.13
     - 10.17
     -
     - extracted
   * - Spread of Ceq / C1, 20 mismatch samples at tt
     - at most 1
     -
     - 0.73
     -
     - % (sigma/mean)
     - extracted

The stability of every feedback loop is given in the following table,
as the least phase margin over the five corners. Each loop is broken
inside the whole channel with its real loads, the multiplier loops at
the process's code and at codes 0 and 15.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Loop
     - Limit
     - Least
     - At
   * - ota_buf
     - 45 deg
     - 64.4 deg
     - ss_cold
   * - adc_drv, sampling gate open and closed
     - 45 deg
     - 62.1 deg
     - ff_cold
   * - Y and Z loops of both conveyors in both multipliers
     - 45 deg
     - 54.5 deg
     - ff_hot
   * - Multiplier loop at n1 and n2
     - 45 deg
     - 54.4 deg
     - ff_hot

.. image:: response.png

4 Trim
======

The trim code is chosen for the process at 27 C and 3.3 V, nearest a
20 kHz corner, and held over supply and temperature. The register
resets to code 5, and the converter's firmware writes the code found at
test. The corner at code 5 and at the trimmed code is given for every
corner in the following table. Both come from ``ch`` in run S4, at the
corner's own supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 12 18 18 18 18

   * - Corner
     - Code
     - Corner at code 5
     - Error at code 5
     - Corner after trim
     - Error after trim
   * - tt
     - 4
     - 19.35 kHz
     - -3.3 %
     - 20.41 kHz
     - +2.0 %
   * - ss_cold
     - 1
     - 16.01 kHz
     - -20.0 %
     - 20.33 kHz
     - +1.6 %
   * - ss_hot
     - 1
     - 15.08 kHz
     - -24.6 %
     - 19.13 kHz
     - -4.4 %
   * - ff_cold
     - 10
     - 25.69 kHz
     - +28.4 %
     - 20.26 kHz
     - +1.3 %
   * - ff_hot
     - 10
     - 24.20 kHz
     - +21.0 %
     - 19.10 kHz
     - -4.5 %

The error after trim stays within 10 % at every corner. The drift of
res_high_po with temperature (about +2.9 % at -40 C and -3.2 % at 85 C)
and half a trim step are the fixed part of that budget.

The trim register passes its self-checking testbench and its reset
test in Icarus and the stock OpenROAD flow scripts on the sky130hd
standard-cell platform, as the
following table shows. In the start-up bench the register itself
drives the trim pins through ngspice's d_cosim, so the channel powers
up on code 5 and takes the process's code from a write at 15 us.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Limit
     - Result (run S4)
   * - Testbench failures
     - 0
     - 0
   * - Unknown outputs from reset on
     - 0
     - 0
   * - Routing and electrical violations
     - 0
     - 0
   * - Setup slack, slow corner, 5 % derate, 50 MHz
     - at least 0 ns
     - 13.655 ns
   * - Hold slack, fast corner, 5 % derate
     - at least 0 ns
     - 0.402 ns

5 Noise
=======

The output noise density of the channel is shown below, and its
integral from 10 Hz to 100 kHz is given in section 3. It is taken at
out by ``.noise`` with the sampling switch open, because the PDK gives a
fully-on switch negative thermal noise. The noise on the sampling
capacitor is an estimate from ``.noise``, because ngspice has no
periodic noise analysis. In run S4 the stretch target of 60 uV is met at ss_cold
(50.6 uV) and ff_cold (59.1 uV), and missed at tt (61.2 uV), ss_hot
(63.5 uV) and ff_hot (73.4 uV), where k is highest.

.. image:: noise.png

6 Sampled performance
=====================

A 1 kHz, 800 mVpp tone about 1.7 V, sampled at 1 MS/s on the 5 pF
capacitor, gives the spectrum below at tt (THD in section 3). The
model's sampled records add the channel's noise, drawn with a fixed
seed from its density and folded from every image up to 100 MHz, kT/C
of the sampling capacitor and an ideal 12-bit quantiser. Their figures
are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 46 14 10 10 10 10

   * - Figure (model, run S4)
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - SNR, 1 Vpp tone at 1.34 kHz, 8,192 samples
     - at least 70 (stretch)
     - 64.3
     - 65.5
     - 66.6
     - dB
   * - Alias of a 0.5 V tone near 1 MHz
     -
     - -47.9
     - -46.3
     - -44.9
     - dBFS
   * - Alias of a 0.5 V tone near 5 MHz
     -
     - -72.6
     - -66.0
     - -59.3
     - dBFS

.. image:: spectrum.png

The driver settles a 1 V step on the sampling capacitor as shown below
(tt, both directions).

.. image:: settling.png

7 Area
======

One multiplier is drawn by layout/cmult.tcl and measures 108.07 x
172.72 um, 18,666 um2, in run S4. That is 0.47 of the 40,000 um2 of one 80 pF MIM
and misses the budget of 12,000 um2 (0.3 of the MIM). It holds 11.96 pF
of MIM, of which C1 is 8 pF. The whole channel is estimated from the
schematics by ``layout/estimate.py --channel``, with both multipliers
at their drawn size, as printed in run S4 and listed in the following
table. Wiring between
the blocks is not counted, and the sampler belongs to the converter.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Area (um2)
     - MIM (pF)
   * - Two multipliers, drawn
     - 37,332
     - 23.9
   * - RF, eight res_high_po units
     - 732
     - 0
   * - RF midpoint capacitors, 2 x 10 pF
     - 11,439
     - 20.1
   * - ota_buf
     - 8,852
     - 6.1
   * - adc_drv
     - 11,567
     - 11.1
   * - bias_tree
     - 5,418
     - 0
   * - Channel
     - 75,339
     - 61.2

Two 80 pF MIM capacitors alone would take 80,000 um2.

.. image:: cmult_layout.png

8 Model
=======

The model in model/ writes each multiplier as the non-ideal admittance
of the thesis, with the gains of both conveyors and their port
parasitics, and the channel as its sections, buffers and source. The
bench ``model`` takes every parameter from simulations at its own
corner, finds the trim code by the same search as ``ch``, and compares
the model's -3 dB corner with that of the transistors (extracted
multiplier) at the same code. The results of run S4 are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 14 10 19 19 14 12 12

   * - Corner
     - Code
     - Model corner (kHz)
     - Transistor corner (kHz)
     - Error (%)
     - Model noise (uV)
     - .noise (uV)
   * - tt
     - 4
     - 20.59
     - 20.41
     - 0.92
     - 62.0
     - 61.2
   * - ss_cold
     - 1
     - 20.48
     - 20.33
     - 0.75
     - 51.3
     - 50.6
   * - ss_hot
     - 1
     - 19.30
     - 19.13
     - 0.91
     - 64.3
     - 63.5
   * - ff_cold
     - 10
     - 20.43
     - 20.26
     - 0.84
     - 60.1
     - 59.1
   * - ff_hot
     - 10
     - 19.29
     - 19.10
     - 1.00
     - 74.6
     - 73.4

The model's corner agrees with the transistors' within 1.00 %
at every corner, against the specification's 4 %. Above 500 kHz it
holds the Y ports as resistors and reads several dB more attenuation
than the transistors, so its alias levels are optimistic by as much.

9 Unmet items
=============

The items that are not met are listed in the following table.
signoff/pending holds each with its reason.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Item
     - Target
     - Best figure
     - Reason
   * - Drawn area of one multiplier
     - at most 12,000 um2
     - 18,666 um2
     - The devices alone take 10,877 um2. Four arrangements were
       drawn (notes/cmult-area.md).
   * - Output noise, stretch
     - at most 60 uV
     - 73.4 uV at ff_hot
     - A stretch row. The conveyors' noise at ff_hot, where k is
       highest, sets it.
   * - Model SNR, stretch
     - at least 70 dB
     - 64.3 dB at ff_hot
     - Noise above the band folds into the record
       (notes/model-snr-wideband-noise.md).
   * - Y port of xin below Rs/10 up to the crossover
     - 2 kOhm at 5 MHz
     - 4.4 to 16 kOhm
     - An architecture budget. The loop rows hold without it
       (notes/vcii-y-port-impedance.md).
