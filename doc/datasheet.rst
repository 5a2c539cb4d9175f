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
admittance is sC1(1 + 2R3/R2), and R3 is trimmed by a four-bit code held
in a register of the 1.8 V core domain.

The channel runs from 3.0 to 3.6 V and from -40 to 85 C, over an input
span of 1.2 to 2.2 V. Every device is a g5v0d10v5 transistor or one of
the PDK's resistors and capacitors.

The signal path is shown below.

.. code-block:: text

               RF 2 x 32k            96k         ota_buf            RF 2 x 32k            adc_drv
    in ──/\/\─┬─/\/\──┬── n1 ──/\/\──┬──[+ x1 ]── b1 ──/\/\─┬─/\/\──┬── n2 ──────[+ x1 ]── out ──┤TG├── cs
            10 pF     │             6 pF                    10 pF     │                            samp │  5 pF
                    cmult (80 pF to vcm)                            cmult (80 pF to vcm)               (sampler)
    trim[3:0] ────────┴───────────────────────────────────────────────┘
    iref ── bias_tree ── every block

Inside each multiplier, C1 (8 pF) runs from n through Rs (20 kOhm) to the
Y port of the input conveyor xin (a VCII+ with a current gain of two).
Its X port drives node N, which holds R3 and CN to vcm. The Z buffer of
xin copies N onto R2 (100 kOhm), which feeds the Y port of the output
conveyor xout (a VCII-), whose X port is n. R3 is 18 + 2 x code units
of 12.5 kOhm, so k = 2R3/R2 runs from 4.5 to 12.0 in steps of 0.5. The
current gain of two halves the power of the noise that xin's X side and
R3 put at N, which reaches n multiplied by k.

Above about 1 MHz the multiplier is no longer a capacitor, and its
admittance falls to a few percent of that of 80 pF. A 96 kOhm and 6 pF
pole (276 kHz) between n1 and ota_buf holds the stopband where a 1 MS/s
converter folds tones into the band.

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

Every bench drives vcm through 10 Ohm. Both sections return their
currents to vcm, so above a few megahertz the first section's return
current through that resistance reaches the second section. At ss_hot it
takes about 3 dB from the attenuation at 5 MHz, where the channel is
95 dB down (notes/model-stopband-and-cs-noise.md).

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
S6, the sign-off run of ``.ci/run`` on a clean clone of commit
84e0a4d, in the whole channel with the drawn and extracted
multiplier (capacitance only) and the other blocks as schematics with
estimated wire loads, at the trim code that the search finds for the
process.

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
     - 19.29
     - 19.55
     - 20.53
     - kHz
     - extracted
   * - DC gain, input to out
     - -0.3 to 0.3
     - -0.085
     - -0.071
     - -0.058
     - dB
     - extracted
   * - Gain of a 1 kHz tone, sampled at 1 MS/s
     - -0.3 to 0.3
     - -0.083
     - -0.054
     - -0.024
     - dB
     - extracted
   * - Attenuation at 500 kHz
     - at least 40
     - 46.1
     - 48.5
     - 50.4
     - dB
     - extracted
   * - Attenuation at 1 MHz
     - at least 40
     - 50.9
     - 54.5
     - 58.5
     - dB
     - extracted
   * - Attenuation at 5 MHz
     - at least 40
     - 75.3
     - 85.4
     - 93.7
     - dB
     - extracted
   * - Least attenuation, 480 kHz to 10.02 MHz
     - at least 40
     - 45.6
     - 47.9
     - 49.9
     - dB
     - extracted
   * - Least attenuation over the image bands of 1 MS/s
     - at least 40
     - 50.9
     - 54.4
     - 58.2
     - dB
     - extracted
   * - Output noise, 10 Hz to 100 kHz
     - at most 100
     - 50.4
     - 61.2
     - 72.7
     - uV
     - extracted
   * - Noise on the sampling capacitor, estimate
     -
     - 114.5
     - 133.1
     - 154.4
     - uV
     - extracted
   * - SNR of a 0.5 V sine on the sampling capacitor with 12-bit quantisation, estimate
     - at least 70 (stretch)
     - 66.4
     - 67.4
     - 68.4
     - dB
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
     - 60.8
     - 62.7
     - 78.6
     - ns
     - extracted
   * - Drift of a held sample, driver 1 V away, 300 ns
     - at most 1
     - 0.0021
     - 0.0032
     - 0.0043
     - mV
     - extracted
   * - DC shift at out, 0.5 V tones (section 6)
     - at most 5
     - 1.44
     - 1.69
     - 1.99
     - mV
     - extracted
   * - Tone left at out, 0.5 V tones from 480 kHz up (section 6)
     - at most 5
     - 1.59
     - 1.98
     - 2.59
     - mV
     - extracted
   * - Start-up after a 10 us supply ramp, to 1 mV
     - at most 100
     - 38.0
     - 40.8
     - 41.8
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
     - 7.66
     - 8.61
     - 9.60
     -
     - extracted
   * - Spread of Ceq / C1, 20 mismatch samples at tt
     - at most 1
     -
     - 0.59
     -
     - % (sigma/mean)
     - extracted

The stability of every feedback loop is given in the following table,
as the least phase margin over the five corners in run S6. Each loop is
broken inside the whole channel with its real loads, the multiplier
loops at the process's code and at codes 0 and 15.

.. list-table::
   :header-rows: 1
   :widths: 50 15 15 20

   * - Loop
     - Limit
     - Least
     - At
   * - ota_buf
     - 45 deg
     - 85.2 deg
     - ff_hot
   * - adc_drv, sampling gate open and closed
     - 45 deg
     - 62.1 deg
     - ff_cold
   * - Y and Z loops of both conveyors in both multipliers
     - 45 deg
     - 54.4 deg
     - ff_hot
   * - Multiplier loop at n1 and n2
     - 45 deg
     - 55.0 deg
     - ff_hot

The response at the five corners is shown below, and the stopband with
the image bands of a 1 MS/s converter shaded after it. In run S6 the
least attenuation from 480 kHz to 10.02 MHz lay at 480 kHz, the lower
edge of the sweep, at every corner.

.. image:: response.png

.. image:: stopband.png

4 Trim
======

The trim code is chosen for the process at 27 C and 3.3 V, nearest a
20 kHz corner, and held over supply and temperature. The register
resets to code 5, and the converter's firmware writes the code found at
test. The corner at code 5 and at the trimmed code is given for every
corner in the following table. Both come from ``ch`` in run S6, at the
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
     - 5
     - 19.56 kHz
     - -2.2 %
     - 19.55 kHz
     - -2.3 %
   * - ss_cold
     - 1
     - 16.16 kHz
     - -19.2 %
     - 20.53 kHz
     - +2.7 %
   * - ss_hot
     - 1
     - 15.23 kHz
     - -23.9 %
     - 19.32 kHz
     - -3.4 %
   * - ff_cold
     - 10
     - 25.98 kHz
     - +29.9 %
     - 20.46 kHz
     - +2.3 %
   * - ff_hot
     - 10
     - 24.47 kHz
     - +22.3 %
     - 19.29 kHz
     - -3.6 %

The error after trim stays within 10 % at every corner. At the held
code the corner falls from cold to hot: from 20.53 to 19.32 kHz (-5.9 %)
at ss and from 20.46 to 19.29 kHz (-5.7 %) at ff in run S6, each pair
at one supply. The body of res_high_po has a positive first-order
temperature coefficient in the kit's model (tc1 = 0.514e-3 per kelvin),
so RF falls at cold and the corner rises there. That drift and half a
trim step are the fixed part of the budget.

The trim register passes its self-checking testbench and its reset
test in Icarus and the stock OpenROAD flow scripts on the sky130hd
standard-cell platform, as the
following table shows. In the start-up bench the register itself
drives the trim pins through ngspice's d_cosim, so the channel powers
up on code 5 and takes the process's code from the writes at 15 us,
the complement of that code first.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Item
     - Limit
     - Result (run S6)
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
fully-on switch negative thermal noise. In run S6 the stretch target of
60 uV is met at ss_cold (50.4 uV) and ff_cold (58.5 uV), and missed at
tt (61.2 uV), ss_hot (63.2 uV) and ff_hot (72.7 uV), where k is highest.

.. image:: noise.png

The converter samples cs, so noise above 100 kHz folds into its record.
``ch_cs_noise`` takes the noise on the sampling capacitor from
``.noise`` of the whole channel to 10 GHz while the sampler tracks, with
the closed gate standing as four res_high_po units of its on-resistance
measured in the same run. The SNR adds the quantisation noise of 12 bits
over 1.0 V for a 0.5 V sine. Both are estimates, because ngspice has no
periodic noise analysis. The figures of run S6 are listed in the
following table beside the SNR of the model's sampled record at the
same code (section 8).

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 16 14 14

   * - Corner
     - Code
     - Noise on cs (uV)
     - SNR, transistors (dB)
     - SNR, model (dB)
     - Multipliers' share (%)
     - adc_drv's share (%)
   * - tt
     - 5
     - 133.1
     - 67.41
     - 67.24
     - 67
     - 24
   * - ss_cold
     - 1
     - 114.5
     - 68.40
     - 68.35
     - 64
     - 26
   * - ss_hot
     - 1
     - 136.4
     - 67.25
     - 67.10
     - 68
     - 22
   * - ff_cold
     - 10
     - 126.4
     - 67.76
     - 67.51
     - 65
     - 26
   * - ff_hot
     - 10
     - 154.4
     - 66.37
     - 66.20
     - 70
     - 21

The multipliers give two thirds of the noise power on cs and adc_drv
about a quarter. The stretch target of 70 dB is missed at every corner.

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

   * - Figure (model, run S6)
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - SNR, 1 Vpp tone at 1.34 kHz, 8,192 samples
     - at least 70 (stretch)
     - 66.2
     - 67.2
     - 68.4
     - dB
   * - Alias of a 0.5 V tone near 1 MHz
     -
     - -59.0
     - -55.2
     - -51.7
     - dBFS
   * - Alias of a 0.5 V tone near 5 MHz
     -
     - -96.3
     - -87.4
     - -77.0
     - dBFS

.. image:: spectrum.png

Large tones above the band are run by ``ch_oob`` through the 200 Ohm
source at the process's code: 0.5 V at 100 kHz, 250 kHz, 500 kHz,
1 MHz, 2.01 MHz and 5 MHz, and at the frequency of the least attenuation
that ``ch`` finds from 480 kHz to 10 MHz at the same corner (480 kHz at
every corner in run S6). The DC shift at out is taken for every tone,
and the tone left at out for the tones from 480 kHz up (section 3).

The driver settles a 1 V step on the sampling capacitor as shown below
(tt, both directions).

.. image:: settling.png

7 Area
======

One multiplier is drawn by layout/cmult.tcl and measures 108.07 x
172.72 um, 18,666 um2, in run S6. That is 0.47 of the 40,000 um2 of one
80 pF MIM and misses the budget of 12,000 um2 (0.3 of the MIM). It holds
11.96 pF of MIM, of which C1 is 8 pF. The whole channel is estimated
from the schematics by ``layout/estimate.py --channel``, with both
multipliers at their drawn size, as printed in run S6 and listed in the
following table. Wiring between the blocks is not counted, and the
sampler belongs to the converter.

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
   * - Pole before ota_buf, 96 kOhm and 6 pF
     - 3,981
     - 6.0
   * - ota_buf
     - 8,815
     - 6.1
   * - adc_drv
     - 11,567
     - 11.1
   * - bias_tree
     - 5,418
     - 0
   * - Channel
     - 79,282
     - 67.2

Two 80 pF MIM capacitors alone would take 80,000 um2.

.. image:: cmult_layout.png

8 Model
=======

The model in model/ writes each multiplier as the non-ideal admittance
of the thesis, with the gains of both conveyors and their port
parasitics, and the channel as its sections, the pole, the buffers and
the source. The bench ``model`` takes every parameter from simulations
at its own corner, the conveyors' ports from the drawn multiplier,
finds the trim code by the same search as ``ch``, and compares the
model with the transistors (extracted multiplier) at the same code: the
-3 dB corner, the attenuation at 1, 2 and 5 MHz, and the SNR on the
sampling capacitor (section 5). The results of run S6 are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 12 8 14 14 12 12 12 16

   * - Corner
     - Code
     - Model corner (kHz)
     - Transistor corner (kHz)
     - Error (%)
     - Model noise (uV)
     - .noise (uV)
     - Worst attenuation difference, 1 to 5 MHz (dB)
   * - tt
     - 5
     - 19.63
     - 19.55
     - 0.40
     - 62.9
     - 61.2
     - 1.70
   * - ss_cold
     - 1
     - 20.59
     - 20.53
     - 0.28
     - 51.6
     - 50.4
     - 2.36
   * - ss_hot
     - 1
     - 19.38
     - 19.32
     - 0.30
     - 65.0
     - 63.2
     - 3.17
   * - ff_cold
     - 10
     - 20.55
     - 20.46
     - 0.43
     - 60.0
     - 58.5
     - 1.32
   * - ff_hot
     - 10
     - 19.37
     - 19.29
     - 0.44
     - 74.7
     - 72.7
     - 1.47

The model's corner agrees with the transistors' within 0.44 % at every
corner, against the specification's 4 %, and its SNR within 0.25 dB of
the transistors' estimate on the sampling capacitor. Its attenuation
lies within 3 dB of the transistors' at 1, 2 and 5 MHz everywhere but
at 5 MHz at ss_hot (3.17 dB), where the channel is 94 dB down and the
first section's return current through the source resistance of vcm
reaches the second section, which the model holds as ideal.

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
     - 72.7 uV at ff_hot
     - A stretch row. The conveyors' noise at ff_hot, where k is
       highest, sets it.
   * - Model SNR, stretch
     - at least 70 dB
     - 66.2 dB at ff_hot
     - Noise above the band folds into the record
       (notes/model-snr-wideband-noise.md).
   * - SNR on the sampling capacitor, stretch
     - at least 70 dB
     - 66.4 dB at ff_hot
     - The multipliers give 64 to 70 % of the noise power on cs.
   * - Model attenuation against the transistors at 1, 2 and 5 MHz
     - at most 3 dB
     - 3.17 dB at 5 MHz, ss_hot
     - The source resistance of vcm, shared by both sections, is not
       in the model. Three attempts are recorded
       (notes/model-stopband-and-cs-noise.md).
   * - Y port of xin below Rs/10 up to the crossover
     - 2 kOhm at 5 MHz
     - 4.4 to 16 kOhm
     - An architecture budget. The loop rows hold without it
       (notes/vcii-y-port-impedance.md).
