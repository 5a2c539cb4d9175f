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
S9, the sign-off run of ``.ci/run`` on a clean clone of commit
a5cae13, in the whole channel with the drawn and extracted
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
     - 19.15
     - 20.51
     - 20.51
     - kHz
     - extracted
   * - DC gain, input to out
     - -0.3 to 0.3
     - -0.058
     - -0.050
     - -0.045
     - dB
     - extracted
   * - Gain of a 1 kHz tone, sampled at 1 MS/s
     - -0.3 to 0.3
     - -0.054
     - -0.032
     - -0.010
     - dB
     - extracted
   * - Attenuation at 500 kHz
     - at least 40
     - 44.9
     - 47.1
     - 49.4
     - dB
     - extracted
   * - Attenuation at 1 MHz
     - at least 40
     - 48.8
     - 52.7
     - 56.8
     - dB
     - extracted
   * - Attenuation at 5 MHz
     - at least 40
     - 73.8
     - 84.2
     - 92.5
     - dB
     - extracted
   * - Least attenuation, 480 kHz to 10.02 MHz
     - at least 40
     - 44.4
     - 46.6
     - 48.9
     - dB
     - extracted
   * - Least attenuation over the image bands of 1 MS/s
     - at least 40
     - 48.8
     - 52.5
     - 56.6
     - dB
     - extracted
   * - Output noise, 10 Hz to 100 kHz
     - at most 100
     - 38.1
     - 46.5
     - 57.2
     - uV
     - extracted
   * - Noise on the sampling capacitor, estimate
     -
     - 105.2
     - 121.8
     - 141.7
     - uV
     - extracted
   * - SNR of a 0.5 V sine on the sampling capacitor with 12-bit quantisation, estimate
     - at least 70 (stretch)
     - 67.0
     - 68.0
     - 68.9
     - dB
     - extracted
   * - THD, 1 kHz, 800 mVpp, sampled at 1 MS/s
     - at most -55
     - -76.0
     - -75.8
     - -63.8
     - dBc
     - extracted
   * - Settling of a 1 V step on 5 pF to 200 uV
     - at most 250
     - 61.7
     - 63.4
     - 79.4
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
     - 1.25
     - 1.25
     - 2.54
     - mV
     - extracted
   * - Tone left at out, 0.5 V tones from 480 kHz up (section 6)
     - at most 5
     - 1.76
     - 2.33
     - 3.00
     - mV
     - extracted
   * - Start-up after a 10 us supply ramp, to 1 mV, with in held at
       1.7 V
     - at most 100
     - 38.4
     - 39.5
     - 42.4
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
     - 7.64
     - 8.59
     - 9.54
     -
     - extracted
   * - Spread of Ceq / C1, 20 mismatch samples at tt, one multiplier
       biased by ideal 5 uA sources (the bias tree's mismatch not
       included)
     - at most 1
     -
     - 0.58
     -
     - % (sigma/mean)
     - extracted

The stability of every feedback loop is given in the following table,
as the least phase margin over the five corners in run S9. Each loop is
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
     - 62.6 deg
     - ff_cold
   * - Y and Z loops of both conveyors in both multipliers
     - 45 deg
     - 51.7 deg
     - ff_hot
   * - Multiplier loop at n1 and n2
     - 45 deg
     - 58.3 deg
     - ff_hot

The response at the five corners is shown below, and the stopband with
the image bands of a 1 MS/s converter shaded after it. In run S9 the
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
corner in the following table. Both come from ``ch`` in run S9, at the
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
     - 19.44 kHz
     - -2.8 %
     - 20.51 kHz
     - +2.5 %
   * - ss_cold
     - 1
     - 16.13 kHz
     - -19.3 %
     - 20.48 kHz
     - +2.4 %
   * - ss_hot
     - 1
     - 15.16 kHz
     - -24.2 %
     - 19.24 kHz
     - -3.8 %
   * - ff_cold
     - 10
     - 25.83 kHz
     - +29.2 %
     - 20.35 kHz
     - +1.7 %
   * - ff_hot
     - 10
     - 24.29 kHz
     - +21.5 %
     - 19.15 kHz
     - -4.3 %

The error after trim stays within 10 % at every corner. At the held
code the corner falls from cold to hot: from 20.48 to 19.24 kHz (-6.1 %)
at ss and from 20.35 to 19.15 kHz (-5.9 %) at ff in run S9, each pair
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
     - Result (run S9)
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
fully-on switch negative thermal noise. In run S9 the stretch target of
60 uV is met at every corner, from 38.1 uV (ss_cold) to 57.2 uV
(ff_hot, where k is highest); the aim of 45 uV is met at ss_cold only
(46.5 uV at tt). The left curve gives the density at every corner, the
right one each part's at ff_hot: both multipliers give 93 % of the
power in band there, the RF sections 2.2 %, the pole before ota_buf
1.9 %, adc_drv 1.9 % and ota_buf 1.0 % (``ch``'s share figures in run
S10). The split inside the multipliers, from the schematic, is in
notes/cmult-noise-budget.md.

.. image:: noise.png

The converter samples cs, so noise above 100 kHz folds into its record.
``ch_cs_noise`` takes the noise on the sampling capacitor from
``.noise`` of the whole channel to 10 GHz while the sampler tracks, with
the closed gate standing as four res_high_po units of its on-resistance
measured in the same run. The SNR adds the quantisation noise of 12 bits
over 1.0 V for a 0.5 V sine. Both are estimates, because ngspice has no
periodic noise analysis. The figures of run S9 are listed in the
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
     - 4
     - 121.8
     - 68.00
     - 67.63
     - 60
     - 28
   * - ss_cold
     - 1
     - 105.2
     - 68.92
     - 69.02
     - 57
     - 31
   * - ss_hot
     - 1
     - 124.7
     - 67.85
     - 67.44
     - 61
     - 27
   * - ff_cold
     - 10
     - 116.5
     - 68.29
     - 68.07
     - 59
     - 30
   * - ff_hot
     - 10
     - 141.7
     - 66.98
     - 66.38
     - 64
     - 26

The multipliers give 57 to 64 % of the noise power on cs and adc_drv
26 to 31 %. The stretch target of 70 dB is missed at every corner after
three recorded attempts: the parts outside the multipliers already give
about 85 uV of the 86.8 uV that 70 dB allows
(notes/cmult-noise-budget.md).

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

   * - Figure (model, run S9)
     - Limit
     - Min
     - Typ
     - Max
     - Unit
   * - SNR, 1 Vpp tone at 1.34 kHz, 8,192 samples
     - at least 70 (stretch)
     - 66.4
     - 67.6
     - 69.0
     - dB
   * - Alias of a 0.5 V tone near 1 MHz
     -
     - -57.3
     - -53.2
     - -49.4
     - dBFS
   * - Alias of a 0.5 V tone near 5 MHz
     -
     - -95.3
     - -86.7
     - -76.4
     - dBFS

.. image:: spectrum.png

Large tones above the band are run by ``ch_oob`` through the 200 Ohm
source at the process's code: 0.5 V at 100 kHz, 250 kHz, 500 kHz,
1 MHz, 2.01 MHz and 5 MHz, and at the frequency of the least attenuation
that ``ch`` finds from 480 kHz to 10 MHz at the same corner (480 kHz at
every corner in run S9). The DC shift at out is taken for every tone,
and the tone left at out for the tones from 480 kHz up (section 3). At
two crossings of the ranges outside the five corners, at 3.0 V and
85 C with ss devices and low passives or with ff devices, the 2.01 MHz
tone leaves -37.6 and -28.4 mV of DC at out (run X8 of
notes/crossings.md); the item is open in signoff/pending.

The driver settles a 1 V step on the sampling capacitor as shown below
(tt, both directions).

.. image:: settling.png

7 Area
======

One multiplier is drawn by layout/cmult.tcl and measures 115.54 x
172.96 um, 19,984 um2, in run S9. That is 0.50 of the 40,000 um2 of one
80 pF MIM and misses the budget of 12,000 um2 (0.3 of the MIM) after
eleven recorded arrangements (notes/cmult-area.md). It holds 11.97 pF
of MIM, of which C1 is 8 pF, all stacked over the devices. The whole
channel is estimated from the schematics by
``layout/estimate.py --channel``, with both multipliers at their drawn
size, as printed in run S9 and listed in the
following table. Wiring between the blocks is not counted, and the
sampler belongs to the converter.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Block
     - Area (um2)
     - MIM (pF)
   * - Two multipliers, drawn
     - 39,968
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
     - 81,918
     - 67.3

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
sampling capacitor (section 5). The results of run S9 are listed in the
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
     - 4
     - 20.57
     - 20.51
     - 0.31
     - 47.3
     - 46.5
     - 2.25
   * - ss_cold
     - 1
     - 20.53
     - 20.48
     - 0.23
     - 38.7
     - 38.1
     - 3.63
   * - ss_hot
     - 1
     - 19.29
     - 19.24
     - 0.24
     - 48.4
     - 47.6
     - 3.64
   * - ff_cold
     - 10
     - 20.42
     - 20.35
     - 0.39
     - 47.1
     - 46.2
     - 2.28
   * - ff_hot
     - 10
     - 19.22
     - 19.15
     - 0.40
     - 58.2
     - 57.2
     - 1.86

The model's corner agrees with the transistors' within 0.40 % at every
corner, against the specification's 4 %, and its SNR within 0.60 dB of
the transistors' estimate on the sampling capacitor. Its attenuation
lies within 3 dB of the transistors' at 1, 2 and 5 MHz everywhere but
at 5 MHz at ss_cold (3.63 dB) and ss_hot (3.64 dB), where the channel is
90 to 93 dB down and the first section's return current through the
source resistance of vcm reaches the second section, which the model
holds as ideal.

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
     - 19,984 um2
     - The devices alone take 10,645 um2. Eleven arrangements were
       drawn (notes/cmult-area.md).
   * - Model SNR, stretch
     - at least 70 dB
     - 66.4 dB at ff_hot
     - Noise above the band folds into the record
       (notes/model-snr-wideband-noise.md).
   * - SNR on the sampling capacitor, stretch
     - at least 70 dB
     - 67.0 dB at ff_hot
     - The parts outside the multipliers nearly fill the budget; three
       attempts are recorded (notes/cmult-noise-budget.md).
   * - Model attenuation against the transistors at 1, 2 and 5 MHz
     - at most 3 dB
     - 3.64 dB at 5 MHz, ss_hot
     - The source resistance of vcm, shared by both sections, is not
       in the model. Three attempts are recorded
       (notes/model-stopband-and-cs-noise.md).
   * - Y port of xin below Rs/10 up to the crossover
     - 2 kOhm at 5 MHz
     - 9.2 to 22.0 kOhm
     - An architecture budget. The loop rows hold without it
       (notes/vcii-y-port-impedance.md).
   * - DC shift from a 2.01 MHz tone at two crossings of the ranges
     - at most 5 mV
     - -37.6 and -28.4 mV
     - At 3.0 V and 85 C, outside the five corners; three attempts are
       recorded (notes/vcii-xout-gate-line-lead.md).
   * - Margin of the drawn conveyors' Z loops to the boundary where
       their return ratio has right-half-plane poles
     - measured
     - not measured
     - Open (notes/vcii-z-loop-return-ratio.md).
