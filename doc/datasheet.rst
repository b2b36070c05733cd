==========================
Gumbal Balun LNA Datasheet
==========================

1. Description
==============

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A cascoded common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. A 4-bit trim of the CS degeneration balances the outputs. A 180 fF capacitor at the CS cascode source delays the CS path, which the cascoded CG path lags at every corner, and a 6.5 pF DC block into the CS gate returns the CS-path gain that the delay costs. A half-weight segment of the degeneration, switched by the core's HALF pin and tied on in the top level, lets a calibration trial sit half a step below a held code. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

A constant-gm bias sets the CG and CS currents, so that the CG transconductance and with it the input resistance follow 1/R over process and temperature. A replica holds the input node (RFIN) at the sink's resistor drop plus its saturation voltage and 0.1 V of margin, and the CG gate above it. The 20 uA reference current sets the follower current. EN low removes every bias current.

Every figure in this datasheet names the run that made it and is marked by its source as follows.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Mark
     - Source
   * - X
     - ``signoff run signoff/gumbal.toml``, with gumbal_core extracted from its layout (Magic capacitance extraction, fingers merged and resistor contact heads added by ``make extract``) and gumbal_bias and gumbal_sf as schematics with estimated wire loads
   * - S
     - schematic of every cell, from a single bench run named where it is used
   * - M
     - the behavioural model model/gumbal_lna.sv in Icarus, with parameters fitted at the same corner from the X netlists

2. Block diagram
================

The three leaf cells and their bias lines are connected as follows.

::

                VDD                                  VDD
                 |                                    |
     Rcg 240 (14 half-width units)        Rcs 120 (28 half-width units)
                 |                                    |
                 +-- CGOUT --||-- follower -- OUTP    +-- CSOUT --||-- follower -- OUTN
                 |                                    |   (Ceq about 80 fF)
      CGCAS --| cascode 120/0.15            CASBIAS --| cascode 320/0.15
                 |                                    |
     CGBIAS --| CG 200/0.15                           +-- CASSRC --|| 180 fF -- VSS
                 |                                    |
    RFIN --------+-------||------ CSGATE ----------| CS 320/0.15
                 |     6.5 pF       |                 |
   SINKBIAS --| sink 100/0.15       20k               +-- degeneration, 34 ohm units:
                 |                CSBIAS                  3 fixed, 2 in series fixed,
                155                                       2 in series switched by HALF,
                                                          1/2/4/8 switched (TRIM3..TRIM0)

     gumbal_bias: weak-inversion constant-gm core with start-up, CG gate and
                  input-level replica, 1:10 sink replica, CS replica with a
                  1:40 copy of the degeneration switched by TRIM3..TRIM0 and
                  HALF, cascode and follower replicas, IBIAS mirror, enable
                  inverters, RC filter on every bias line

3. Pins
=======

The top cell ``gumbal_lna`` (lna/gumbal_lna.spice) has the following pins, in this order.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - RF input, biased inside at 0.36 to 0.51 V over the lock corners, so it must be AC-coupled
   * - OUTP
     - output
     - non-inverting output (CG path)
   * - OUTN
     - output
     - inverting output (CS path)
   * - IBIAS
     - input
     - 20 uA reference current, sunk into the IP, sets the follower current
   * - EN
     - input
     - enable, active high, 1.8 V CMOS
   * - TRIM3 TRIM2 TRIM1 TRIM0
     - input
     - trim word, chosen at the operating temperature and supply (section 9), binary, TRIM3 is the MSB, code 8 is the centre code
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and return

gumbal_core and gumbal_bias each have a HALF pin as well, which gumbal_lna ties to VDD, so the half-weight segment is on whenever a code is held (section 9).

4. Operating conditions
=======================

The rows of section 6 hold over the following conditions.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Range
     - Typical
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.80 V
   * - Temperature
     - -20 to 85 C
     - 27 C
   * - Reference current into IBIAS
     - 20 uA
     - 20 uA
   * - Source resistance
     - 50 ohm
     - 50 ohm
   * - Pad capacitance at RFIN
     - 100 fF
     - 100 fF
   * - Load on each output
     - 200 fF
     - 200 fF
   * - Band
     - 0.4 to 2.5 GHz
     -

5. Application circuit
======================

The application circuit lives in benches/fixture.spice, which every testbench, the trim search and the model bench include. The RF source must be AC-coupled, because a DC path to ground at RFIN would draw about 11 mA and push the CG device and its sink into triode. The fixture holds the following elements around the IP.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Element
     - Value
     - Between
   * - DC block
     - 1 nF
     - 50 ohm source and RFIN
   * - Pad
     - 100 fF
     - RFIN and ground
   * - Mixer loads
     - 200 fF each
     - OUTP and OUTN to ground
   * - Reference current
     - 20 uA, 1 Gohm shunt
     - into IBIAS
   * - Trim drive
     - VDD or 0 V through 1 kohm
     - each TRIM pin, code 8 by default
   * - Enable drive
     - VDD through 1 kohm
     - EN, placed by each testbench

6. Electrical characteristics
=============================

6.1 Lock corners
----------------

The five lock corners are the following. R and C name the kit's resistor and capacitor corners.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 16 18

   * - Corner
     - Process
     - VDD
     - Temperature
     - R and C
   * - tt
     - tt
     - 1.80 V
     - 27 C
     - nominal
   * - ss_cold
     - ss
     - 1.62 V
     - -20 C
     - high
   * - ss_hot_rclow
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_rclow
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ff_hot_rchigh
     - ff
     - 1.62 V
     - 85 C
     - high

The table below gives every row of the specification and the project's trim, CS current and half-weight rows at each lock corner, from one whole run of ``signoff run signoff/gumbal.toml`` on revision 4 of the trim with the CG and CS drawn as interdigitated units (spec/values.csv, mark X, model rows M). The two half-weight rows come from ``signoff sim signoff/gumbal.toml half`` at the lock corners on the same netlists (mark X). Gain, NF and S11 are at code 8, imbalance and phase error at the code that the trim search chooses at that corner's own temperature and supply, with HALF high, and the untrimmed imbalance is printed beside the trimmed one. The headroom rows are in section 7.

.. list-table::
   :header-rows: 1
   :widths: 26 11 9 9 9 9 9 9 9

   * - Row
     - Limit
     - Mark
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
     - Status
   * - Gain, lowest 0.4 to 2.5 GHz (dB)
     - at least 10
     - X
     - 15.71
     - 15.53
     - 15.45
     - 13.55
     - 13.43
     - met
   * - NF at 0.9 GHz (dB)
     - at most 4.5
     - X
     - 4.41
     - 3.86
     - 5.15
     - 5.34
     - 4.99
     - out of reach, missed at three corners
   * - NF at 2.45 GHz (dB)
     - at most 5.0
     - X
     - 5.09
     - 4.65
     - 6.05
     - 6.25
     - 6.14
     - out of reach, missed at four corners
   * - S11, highest 0.4 to 2.5 GHz (dB)
     - at most -8
     - X
     - -9.21
     - -8.83
     - -9.35
     - -8.82
     - -8.10
     - met
   * - Imbalance after trim (dB)
     - at most 1.0
     - X
     - 0.10
     - 0.02
     - 0.00
     - 0.01
     - 0.05
     - met
   * - Imbalance at code 8 (dB)
     - printed
     - X
     - 1.23
     - 1.48
     - 0.15
     - 0.21
     - 0.43
     -
   * - Chosen code, with a spare code at each end (trim_spare)
     - 1 to 14
     - X
     - 3
     - 2
     - 9
     - 10
     - 5
     - met
   * - Largest step between neighbouring codes (trim_step, dB)
     - at most 0.75
     - X
     - 0.66
     - 0.65
     -
     - 0.58
     -
     - met
   * - Phase error at the chosen code (deg)
     - at most 10
     - X
     - 3.30
     - 4.93
     - 0.71
     - 1.35
     - 0.61
     - met
   * - CS current spread over codes 8, 0 and 15 (cs_current_codes, %)
     - at most 10
     - X
     - 0.64
     - 0.30
     - 1.85
     - 0.32
     - 2.85
     - met
   * - Drop from HALF high to HALF low, smallest over codes 0, 8 and 15 (half_drop_min, steps)
     - at least 0.4
     - X
     - 0.527
     - 0.527
     - 0.545
     - 0.540
     - 0.535
     - met
   * - Drop from HALF high to HALF low, largest over codes 0, 8 and 15 (half_drop_max, steps)
     - at most 0.8
     - X
     - 0.668
     - 0.662
     - 0.693
     - 0.694
     - 0.672
     - met
   * - Supply power (mW)
     - at most 24
     - X
     - 22.58
     -
     -
     -
     -
     - met
   * - Model against transistors, gain at 2.45 GHz (dB)
     - at most 0.5
     - M
     - 0.001
     - 0.002
     - 0.010
     - 0.001
     - 0.002
     - met
   * - Transient gain from enable (dB)
     - at least 10
     - X
     - 15.76
     - 15.58
     - 15.53
     - 13.61
     - 13.49
     - met
   * - Lowest real part of port impedances (ohm)
     - at least 0
     - X
     - 2.33
     - 2.17
     - 2.51
     - 2.37
     - 2.09
     - met
   * - Start-up time (us)
     - at most 5
     - X
     - 3.08
     - 3.49
     - 2.40
     - 2.39
     - 3.42
     - met

Supply power is specified at tt only. The trim step row is held at tt, ss_cold and ff_hot_rclow, where the balance point sits at the large and at the small steps. Its figure at ss_cold is the step_max_db that the trim search printed in the same run, and the steps at the other corners are given in section 9. The model row compares the model's differential gain at 2.45 GHz with the transistors' at every code and gives the largest difference (section 10). The half-weight rows give the drop of the CS-path gain at 2.45 GHz from HALF high to HALF low, in steps of the held level to the next code (section 9).

6.2 Mismatch
------------

The mismatch run takes 30 fixed-seed samples at each of tt, ss_cold and ff_hot_rclow, with the trim search run on each sample and HALF high (mark X, same sign-off run). Every sample meets every row. The worst figures and their samples are the following.

.. list-table::
   :header-rows: 1
   :widths: 31 12 19 19 19

   * - Row
     - Limit
     - tt, worst of 30
     - ss_cold, worst of 30
     - ff_hot_rclow, worst of 30
   * - Imbalance after trim (dB)
     - at most 1.0
     - 0.17 (sample 16)
     - 0.23 (sample 28)
     - 0.05 (sample 9)
   * - Phase error at the chosen code (deg)
     - at most 10
     - 4.56 (sample 6)
     - 6.68 (sample 30)
     - 2.24 (sample 6)
   * - Chosen codes (trim_spare_mc)
     - 1 to 14
     - 2 to 4
     - 1 to 3
     - 7 to 13
   * - Imbalance at code 8 (dB)
     - printed
     - 1.59 (sample 21)
     - 1.94 (sample 21)
     - 0.49 (sample 25)
   * - Largest step between neighbouring codes (dB)
     - printed
     - 0.71 (sample 17)
     - 0.71 (sample 17)
     - 0.63 (sample 17)

A second set of 30 seeds at the same corners and a mismatch run at a crossing of the specification's ranges are given in section 9. S11 is judged at the lock corners only, and under mismatch at ff_hot_rchigh it rises above -8 dB in some samples (doc/design_notes.rst, section 11.6).
6.3 Stretch rows
----------------

The stretch rows gate nothing. Their figures are the following.

.. list-table::
   :header-rows: 1
   :widths: 36 14 10 10 10 10 10 10

   * - Row
     - Goal
     - Mark
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - Input 1 dB compression at 900 MHz (dBm)
     - at least -15
     - M
     - -10.50
     - -12.82
     - -12.73
     - -9.43
     - -10.40
   * - NF at 0.9 GHz at typical (dB)
     - at most 3.5
     - X
     - 4.41
     -
     -
     -
     -

The compression point is met at every corner. The typical noise figure misses its goal by 0.91 dB.

6.4 Rows not met
----------------

The noise row at 0.9 GHz is missed at the three hot lock corners, and the row at 2.45 GHz at those and at tt (5.09 dB). They carry out_of_reach in the locked limits, with three attempt records in doc/attempts/ (noise_first_cut.rst, noise_revision2_schematic.rst and noise_revision2_extracted.rst), and signoff/pending holds them. The best figures are the X figures of section 6.1. Against revision 2 the trim range of revision 3 raised them by 0.03 to 0.05 dB at 0.9 GHz and moved them by -0.01 to +0.03 dB at 2.45 GHz, and at tt and 0.9 GHz the CS device and the larger degeneration at code 8 each add about 0.03 to F - 1. The interdigitated CG and CS of section 13 then raised them by 0.02 to 0.03 dB at 0.9 GHz and by 0.09 to 0.12 dB at 2.45 GHz, through the capacitance that the pattern adds at RFIN (doc/design_notes.rst, section 9.2). The cascode-source capacitor and the larger DC block of revision 4 lowered them by about 0.03 dB at 0.9 GHz and raised them by 0.03 to 0.09 dB at 2.45 GHz, the most at ff_hot_rchigh (doc/design_notes.rst, section 11).

The blocking term is the CS device, which gives 0.77 of F - 1 at tt and 0.9 GHz against 0.45 budgeted (section 8). Its drain noise is near twice 4kT gm at the circuit's current density, and at 85 C it rises with the absolute temperature, about 1.2 times, while the source stays at 290 K. The CS transconductance cannot grow, because a wider CS breaks the S11 row at ff_hot_rchigh (-8.10 dB) and more current breaks the CS headroom at ss_hot_rclow, where the CS cascode keeps 118 mV (section 7). Closing the rows needs a change of architecture or of the power and input-capacitance budgets.

The pending list, signoff/pending, also holds the headroom row under mismatch at the ss, 1.62 V, -20 C, low R and C crossing, which lies outside CI (section 7).

7. Operating point
==================

The headroom bench (benches/headroom.sp) reads the operating point at the end of a 6 us transient from enable, because a failed operating point can fall back silently to a transient one. It reads it at trim codes 8, 0 and 15 in turn and prints every device margin as "margin CODE NAME VALUE V" and the smallest one with its device and code. The figures below come from the headroom runs of ``signoff run signoff/gumbal.toml`` at each lock corner (mark X). The CG and CS currents are read from probe copies of the core devices driven by their terminal voltages, and the supply power includes the followers and the bias. Currents, RFIN and power are at code 8.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Quantity
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - RFIN level (V)
     - 0.448
     - 0.358
     - 0.502
     - 0.506
     - 0.493
   * - CG current (mA)
     - 1.15
     - 0.87
     - 1.48
     - 1.40
     - 1.06
   * - CS current (mA)
     - 6.99
     - 5.39
     - 8.56
     - 8.02
     - 6.00
   * - CS current at codes 0 and 15 (mA)
     - 6.95, 7.00
     - 5.41, 5.40
     - 8.42, 8.58
     - 8.00, 8.00
     - 6.15, 5.98
   * - Current of each follower (mA)
     - 1.97
     - 1.92
     - 1.92
     - 1.91
     - 1.97
   * - Smallest Vds - Vdsat at code 8 (mV)
     - 161, CS replica
     - 125, CG sink
     - 108, CG
     - 161, CS
     - 175, CS
   * - Smallest Vds - Vdsat at code 0 (mV)
     - 123, CS
     - 105, CS
     - 108, CG
     - 115, CS
     - 127, CS
   * - Smallest Vds - Vdsat at code 15 (mV)
     - 166, CG sink
     - 125, CG sink
     - 108, CG
     - 169, CG sink
     - 181, CG sink
   * - CS cascode Vds - Vdsat, smallest over codes 8, 0 and 15 (mV)
     - 526
     - 519
     - 118
     - 242
     - 274
   * - CG gate replica pfet Vds - Vdsat (mV)
     - 475
     - 358
     - 175
     - 247
     - 294
   * - Supply power (mW)
     - 22.58
     - 16.94
     - 23.39
     - 22.40
     - 18.55

The smallest margin and the pfet margin are the project's own rows (at least 100 mV and 150 mV, over codes 8, 0 and 15) in signoff/gumbal.toml, and both are met at every corner. The smallest margin is that of the CS device at code 0 at four corners, because the larger degeneration raises its source, and that of the CG device at ss_hot_rclow, where it does not depend on the code. The CS cascode row is the smallest of the cascode's own margin lines, which the bench also prints as margin_cs_cascode_mv. It gates nothing, and it is least at ss_hot_rclow, where the CS current and R_cs squeeze it. The CS replica in gumbal_bias copies the trim and HALF, so the CS current moves by 2.9 percent at worst over the three codes (ff_hot_rchigh).

The same bench was run at both supply ends by ``signoff sim signoff/gumbal.toml headroom --corner C --at vdd=1.62,1.98`` at each lock corner, on the same netlists (mark X). RFIN, the smallest margin and the CS cascode margin, each over codes 8, 0 and 15, are the following.

.. list-table::
   :header-rows: 1
   :widths: 16 11 11 10 13 13 13 13

   * - Corner
     - RFIN at 1.62 V (V)
     - RFIN at 1.98 V (V)
     - RFIN change (mV)
     - Smallest margin at 1.62 V (mV)
     - Smallest margin at 1.98 V (mV)
     - CS cascode at 1.62 V (mV)
     - CS cascode at 1.98 V (mV)
   * - tt
     - 0.426
     - 0.469
     - 44
     - 111
     - 128
     - 374
     - 680
   * - ss_cold
     - 0.358
     - 0.396
     - 38
     - 105
     - 120
     - 519
     - 829
   * - ss_hot_rclow
     - 0.502
     - 0.544
     - 42
     - 108
     - 139
     - 118
     - 423
   * - ff_hot_rclow
     - 0.506
     - 0.563
     - 57
     - 115
     - 146
     - 242
     - 529
   * - ff_hot_rchigh
     - 0.493
     - 0.549
     - 55
     - 127
     - 154
     - 274
     - 566

The headroom rows hold at both supply ends at every lock corner, with 105 mV at worst at 1.62 V (ss_cold), so the remaining supply dependence of RFIN leaves no row unmet. The thinnest margin of any run is at the ss, 1.62 V, -20 C, low R and C crossing, 100.3 mV in ``make crossings``. Under mismatch there it falls below 100 mV in some samples, which signoff/pending lists as open (doc/design_notes.rst, section 11.7).

8. Noise
========

The noise figure comes from .noise with a noiseless 50 ohm source and F = 1 + inoise^2/(4 k 290 K Rs), which is the noise figure with the source at 290 K at every corner. The breakdown below is from ``make noise-breakdown`` at tt with the core extracted (benches/noise_devices.sp and scripts/noise_breakdown.tcl, mark X). It gives each device group's share of F - 1 at code 8, and the shares add up to F - 1 within 1 percent. Extracted core devices are grouped by the nets on their terminals.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Group
     - F - 1 at 0.9 GHz
     - Share
     - F - 1 at 2.45 GHz
     - Share
   * - CS device
     - 0.774
     - 44.0 %
     - 0.734
     - 32.9 %
   * - Followers
     - 0.188
     - 10.7 %
     - 0.332
     - 14.9 %
   * - R_cg
     - 0.201
     - 11.4 %
     - 0.253
     - 11.4 %
   * - CG device
     - 0.032
     - 1.8 %
     - 0.181
     - 8.1 %
   * - Sink resistor
     - 0.181
     - 10.3 %
     - 0.180
     - 8.1 %
   * - CG sink
     - 0.105
     - 6.0 %
     - 0.108
     - 4.8 %
   * - CG cascode
     - 0.013
     - 0.7 %
     - 0.100
     - 4.5 %
   * - Degeneration
     - 0.105
     - 6.0 %
     - 0.099
     - 4.4 %
   * - R_cs
     - 0.084
     - 4.8 %
     - 0.090
     - 4.0 %
   * - CS cascode
     - 0.016
     - 0.9 %
     - 0.068
     - 3.0 %
   * - Follower bias, follower sinks, trim switches and the rest
     - 0.059
     - 3.4 %
     - 0.088
     - 4.0 %
   * - Total F - 1
     - 1.759
     -
     - 2.232
     -
   * - NF
     - 4.41 dB
     -
     - 5.09 dB
     -

The CG device cancels to 1.8 percent of F - 1 at 0.9 GHz. At 2.45 GHz more of its noise is left in the difference at code 8, and the drain poles lower the gain ahead of the followers, so their share grows. The CS cascode gives 3.0 percent at 2.45 GHz and is listed on its own. Noise figure against frequency at each corner is in section 12.

The CS term at tt and 0.9 GHz can be followed from its parts. ``make cs-noise`` (benches/cs_noise.sp, the cs_noise bench of scripts/datasheet.toml, run by ``signoff sim`` at tt and at 27 and 85 C) runs a lone copy of the CS device (320 um, L = 0.15 um) at the circuit's 7 mA, with its Vds of 0.29 V and its source drop read from the operating point of the LNA with the core extracted. Its drain noise is 1.96 times 4kT gm at 0.9 GHz and 1.80 at 2.45 GHz, of which 1.68 is white and the rest flicker. At 0.7 mA the factor is 1.48 (1.44 at 2.45 GHz), and at 85 C and 7 mA it is 1.97. Over gm Rs (73.9 mS and 50 ohm) the factor of 1.96 gives 0.531. The 6.5 pF DC block and the CS input form a divider with a ratio k of 0.919 into the CS gate at 0.9 GHz (cs_gate_ratio_0g9 from the ac bench of ``signoff run signoff/gumbal.toml`` at tt, mark X), and 1/k^2 = 1.184 raises the term to 0.629. The breakdown gives 0.774, which leaves a factor of 1.23 that the run does not split. Two contributors are estimated. The CS path at code 8 is about 1.2 dB stronger than the CG path, because tt balances at code 3, which weights the CS noise by (2 A_cs/(A_cg + A_cs))^2, about 1.15. Rin of 49 ohm against Rs weights it by \|(Rs + Zin)/(2 Zin)\|^2, about 1.0 to 1.05.

9. Trim
=======

The CS degeneration is built from 34 ohm res_generic_po units, each 16 ohm of body and 18 ohm of contact heads. Its fixed part is three units in parallel with a two-unit series branch. A half-weight pair, two units in series with a 120 um switch, is switched by HALF, and four binary branches of 1, 2, 4 and 8 units are each in series with an NMOS switch of 120 um per unit weight in 10 um fingers. A TRIM bit at 1 turns its branch on, so a higher code lowers R_deg and raises the CS-path gain. Each switch gate, that of the half-weight pair included, is fed through 20 kohm with 0.5 pF to VSS.

With HALF high, as in gumbal_lna, the fixed part and the half-weight pair hold the conductance of four units, which was the fixed branch of revision 3, within 0.06 of a step at tt (doc/design_notes.rst, section 11.5). With HALF low, as in a calibration trial, the CS-path gain sits about half a step below the held code. The half bench (benches/half.sp) joins the three cells, drives HALF from a source and reads the drop of the CS-path gain at 2.45 GHz from HALF high to HALF low at codes 0, 8 and 15, in steps of the held level to the next code (to code 15 from code 14).

The drops below come from ``signoff sim signoff/gumbal.toml half`` at the lock corners (mark X). The half_drop_min and half_drop_max rows (at least 0.4 and at most 0.8 steps) are met at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Code 0 (steps)
     - Code 8 (steps)
     - Code 15 (steps)
   * - tt
     - 0.668
     - 0.597
     - 0.527
   * - ss_cold
     - 0.662
     - 0.596
     - 0.527
   * - ss_hot_rclow
     - 0.693
     - 0.616
     - 0.545
   * - ff_hot_rclow
     - 0.694
     - 0.614
     - 0.540
   * - ff_hot_rchigh
     - 0.672
     - 0.607
     - 0.535

The drop is furthest above half a step at code 0, where half a unit is the largest share of the degeneration conductance and the gain moves most per unit (doc/design_notes.rst, section 11.5).

The CS replica in gumbal_bias copies the whole network at 1:40. It has a fixed branch of 389 ohm (3.5 units), a half-weight branch of 2720 ohm with a 3 um switch on HALF, branches of 1360/k ohm and switches of 3, 6, 12 and 24 um, and its switch gates take the TRIM pins and HALF directly. The CS gate therefore follows the code and the CS current does not, which the cs_current_codes row checks (2.9 percent at worst at the lock corners, section 7, and 8.5 percent at ff, 1.98 V, -20 C, low R and C in ``make crossings``).

The trim search (trim/search.py, ``make trim``) steps the word through all 16 codes with ``alter`` on one mismatch draw, with HALF high, and chooses the code with the smallest imbalance at 2.45 GHz. The imbalance and phase error rows hold with the code chosen at the part's own temperature and supply. A code chosen once at 27 C and 1.8 V and held over the supply and temperature ranges fails the 1.0 dB imbalance row under mismatch at ss, 1.62 V, 85 C, low R and C. The search also prints step_max_db, the largest change of the signed imbalance (OUTP over OUTN in dB) between neighbouring codes. The chosen codes are the following, from the sign-off run at the lock corners and in its three mismatch runs, from a second set of 30 seeds at the same corners (``signoff sim signoff/gumbal.toml trim --corner tt,ss_cold,ff_hot_rclow --samples 30 --seed 1000``), from ``make crossings`` at the six crossings of the specification's ranges, and from a mismatch run of 30 samples at the crossing with the largest phase error (``signoff sim scripts/crossings.toml trim --corner ff_cold_rchigh --samples 30``), all with the core extracted (mark X). ``make trim-codes`` prints the lock corners, the locked mismatch runs and the crossings.

.. list-table::
   :header-rows: 1
   :widths: 26 9 13 18 17 17

   * - Runs
     - Codes
     - Spare codes below and above
     - Largest code 8 imbalance
     - Largest imbalance at the chosen code
     - Largest phase error at the chosen code
   * - Lock corners
     - 2 to 10
     - 2, 5
     - 1.48 dB (ss_cold)
     - 0.10 dB (tt)
     - 4.93 deg (ss_cold)
   * - 30 mismatch samples at tt
     - 2 to 4
     - 2, 11
     - 1.59 dB (sample 21)
     - 0.17 dB (sample 16)
     - 4.56 deg (sample 6)
   * - 30 mismatch samples at ss_cold
     - 1 to 3
     - 1, 12
     - 1.94 dB (sample 21)
     - 0.23 dB (sample 28)
     - 6.68 deg (sample 30)
   * - 30 mismatch samples at ff_hot_rclow
     - 7 to 13
     - 7, 2
     - 0.49 dB (sample 25)
     - 0.05 dB (sample 9)
     - 2.24 deg (sample 6)
   * - Second 30 samples at tt
     - 2 to 4
     - 2, 11
     - 1.69 dB (sample 10000023)
     - 0.21 dB (sample 10000021)
     - 4.31 deg (sample 10000023)
   * - Second 30 samples at ss_cold
     - 1 to 3
     - 1, 12
     - 2.03 dB (sample 10000023)
     - 0.19 dB (sample 10000026)
     - 6.59 deg (sample 10000023)
   * - Second 30 samples at ff_hot_rclow
     - 7 to 13
     - 7, 2
     - 0.43 dB (sample 10000013)
     - 0.07 dB (sample 10000023)
     - 2.23 deg (sample 10000003)
   * - Six crossings
     - 2 to 6
     - 2, 9
     - 1.58 dB (tt, 1.98 V, -20 C)
     - 0.12 dB (ss, 1.62 V, 85 C, high R and C)
     - 6.06 deg (ff, 1.98 V, -20 C, high R and C)
   * - 30 mismatch samples at ff, 1.98 V, -20 C, high R and C
     - 2 to 4
     - 2, 11
     - 1.71 dB (sample 2)
     - 0.19 dB (sample 1)
     - 7.32 deg (sample 6)

Over the 101 runs that ``make trim-codes`` reads the lowest code is 1 and the highest 13, so one code stays spare at the bottom and two at the top. Code 1 is reached by five ss_cold samples (samples 2, 7, 9, 21 and 30) and code 13 by one ff_hot_rclow sample (sample 25). The second set of seeds spans the same codes. At tt the balance point is code 3. Codes 0 and 15 give +1.44 and -1.93 dB of imbalance (OUTP over OUTN), and the step between neighbouring codes falls from 0.66 dB (code 0 to 1) to 0.07 dB (code 14 to 15), because each code adds the same conductance. The largest step is 0.66 dB at tt, 0.65 dB at ss_cold, 0.64 dB at ss_hot_rclow and 0.58 dB at ff_hot_rclow and ff_hot_rchigh, 0.71 dB at ff, 1.98 V, -20 C, high R and C, 0.71 dB in the locked mismatch samples and 0.72 dB in the second set, all within 0.75 dB. In the mismatch run at ff, 1.98 V, -20 C, high R and C the largest step reaches 0.78 dB (sample 30), and eight of the 30 samples exceed 0.75 dB. The trim_step row is judged at tt, ss_cold and ff_hot_rclow without mismatch only.

Code 8 lies above the middle of the chosen codes. In dB it sits 0.7 dB above the middle of the corner spread of the code 8 imbalance (-1.58 to +0.21 dB, OUTP over OUTN, over the lock corners and the crossings), because the steps shrink with the code. For the same reason the mismatch samples spread over few codes at tt and ss_cold and over many at ff_hot_rclow. The corner spread comes from the bias. The constant-gm core holds the CG transconductance near 1/R, while the lightly degenerated CS runs near velocity saturation and its transconductance does not follow.

The phase error at the chosen code is 3.30 deg at tt and 4.93 deg at worst at the lock corners (ss_cold), 6.68 deg in the locked mismatch samples, 6.59 deg in the second set, 6.06 deg at worst at the crossings and 7.32 deg in the mismatch run at ff, 1.98 V, -20 C, high R and C. Revision 3 gave 8.66 deg at ss_cold and 9.39 deg at that crossing. The 180 fF at the CS cascode source delays the CS path towards the cascoded CG path, and the 6.5 pF block returns the gain that the delay costs (doc/design_notes.rst, section 11). At tt and ss_cold the phase error is still largest at the low codes (4.66 and 6.28 deg at code 0), because the junction and overlap capacitance of the off switches bypasses part of the degeneration at 2.45 GHz. Imbalance against code at each corner is in section 12.

10. Behavioural model
=====================

10.1 Equations
--------------

model/gumbal_lna.sv is a real-number SystemVerilog model for the chip's simulations, with the pins RFIN, OUTP and OUTN (real, small-signal voltages about their bias), EN and TRIM[3:0]. It computes, on a fixed 1 ps step,

::

    u    = X_sat tanh((RFIN + n) / X_sat)
    OUTP = A_p(code) exp(-s tau_p) / ((1 + s / 2 pi fd_p) (1 + s / 2 pi ff_p)) u
    OUTN = A_n(code) exp(-s tau_n) / ((1 + s / 2 pi fd_n) (1 + s / 2 pi ff_n)) u

with a table of the eight path numbers at each of the 16 codes, so the imbalance against code comes from the table. The poles are bilinear first-order sections and the delays are linear interpolation on a sample history. n is white noise from a seeded generator with density sqrt((F - 1) 4 k 290 K Rs) h_in at RFIN, where F is the noise figure at 2.45 GHz, the higher of the two in-band points, and h_in is \|V(RFIN)/V(source)\| there. EN low gives no output, and an X or Z on EN or TRIM drives NaN onto both outputs. The model stops at time 0 on a missing or garbled parameter file.

10.2 Fit
--------

The model bench (model/bench.tcl, the ``model`` bench of signoff/gumbal.toml) runs at the corner that sign-off gives it, on the same netlists as the other rows, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with benches/fixture.spice around the IP. One ngspice deck runs AC from 0.4 to 4.0 GHz at every code, .noise at 2.45 GHz and two 900 MHz tones at -30 and -10 dBm of available source power. For each path and code, the two poles come from a least-squares fit of 1/\|H\|^2 against f^2 over 0.4 to 4.0 GHz, the gain and its sign from the fitted magnitude and the phase at 0.4 GHz, and the delay from the phase left after the poles. Where the magnitude gives no two real poles, the pair is fitted as a double pole. X_sat is chosen so that the tanh limiter gives the gain drop measured between the two tones, with the small tone's own compression included. The bench writes gumbal_lna.par into its run folder and runs the self-checking testbench model/gumbal_lna_tb.sv in Icarus (``iverilog -g2012 -Wall``, which must print nothing). The testbench checks that EN low gives 0, that two runs on one seed give the same noise and that its variance is within 10 percent, that the gain at 2.45 GHz at each code agrees with the row's equations within 0.01 dB, and that no output is NaN after EN rises. It then sweeps the power at 900 MHz in 0.25 dB steps for the 1 dB point.

10.3 Results
------------

The figures below come from the model bench in ``signoff run signoff/gumbal.toml`` (mark M, fitted from the X netlists). The gain error is the largest difference over the 16 codes between the model's differential gain at 2.45 GHz, measured in Icarus, and the transistors' AC gain, and it is the model_gain row of section 6.1. The compression fit is the transistors' gain drop from the -30 dBm to the -10 dBm tone.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - gain_err_db (dB)
     - 0.0008
     - 0.0015
     - 0.0102
     - 0.0006
     - 0.0016
   * - Code of the largest error
     - 0
     - 7
     - 0
     - 4
     - 0
   * - p1db_dbm (dBm)
     - -10.50
     - -12.82
     - -12.73
     - -9.43
     - -10.40
   * - Transistor gain drop at -10 dBm (dB)
     - 1.27
     - 2.05
     - 1.97
     - 0.97
     - 1.18
   * - Noise figure used (dB)
     - 5.09
     - 4.65
     - 6.05
     - 6.25
     - 6.14

10.4 Records outside CI
-----------------------

``make model-sweeps`` (model/sweeps.tcl) runs the model at every lock corner with the parameters of the last whole sign-off run and a 0.05 dB power sweep, and prints the 1 dB point and the model's imbalance (OUTP over OUTN) at every code. On the parameters of the sign-off run of section 10.3 it gave the following.

::

    Corner         P1dB (dBm)  Imbalance at codes 0 to 15 (dB, OUTP over OUTN)
    tt                 -10.50  +1.44 +0.79 +0.29 -0.10 -0.42 -0.68 -0.89 -1.08 -1.23 -1.37 -1.49 -1.60 -1.69 -1.78 -1.85 -1.92
    ss_cold            -12.82  +1.16 +0.52 +0.03 -0.36 -0.67 -0.93 -1.15 -1.33 -1.48 -1.62 -1.74 -1.85 -1.94 -2.03 -2.10 -2.17
    ss_hot_rclow       -12.73  +2.77 +2.14 +1.65 +1.26 +0.95 +0.69 +0.47 +0.28 +0.14 -0.01 -0.13 -0.24 -0.34 -0.43 -0.51 -0.58
    ff_hot_rclow        -9.42  +2.56 +1.98 +1.54 +1.20 +0.92 +0.70 +0.51 +0.35 +0.21 +0.09 -0.01 -0.10 -0.18 -0.26 -0.32 -0.38
    ff_hot_rchigh      -10.39  +1.93 +1.35 +0.91 +0.56 +0.28 +0.05 -0.14 -0.30 -0.42 -0.54 -0.65 -0.74 -0.82 -0.90 -0.96 -1.02

The 1 dB points agree with the 0.25 dB sweeps of section 10.3 within 0.01 dB, and the model's imbalance at code 8 lies within 0.01 dB of the trim search's untrimmed figures of section 6.1.

10.5 Model at the crossings
---------------------------

``make crossings`` also runs the model bench at the six crossings of the specification's ranges, on the netlists with the core extracted (mark M, fitted from X). The model's gain stays within 0.010 dB of the transistors at every code, and the 1 dB point stays above the -15 dBm stretch row.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 18

   * - Crossing
     - gain_err_db (dB)
     - p1db_dbm (dBm)
     - Transistor gain drop at -10 dBm (dB)
   * - ss, 1.62 V, 85 C, high R and C
     - 0.0027
     - -13.91
     - 2.43
   * - ff, 1.98 V, -20 C, low R and C
     - 0.0003
     - -10.14
     - 1.26
   * - ff, 1.98 V, -20 C, high R and C
     - 0.0005
     - -10.49
     - 1.32
   * - ss, 1.62 V, -20 C, low R and C
     - 0.0099
     - -11.76
     - 1.72
   * - tt, 1.62 V, 85 C
     - 0.0012
     - -12.53
     - 1.86
   * - tt, 1.98 V, -20 C
     - 0.0005
     - -10.53
     - 1.31

11. Logic
=========

The IP holds no logic. EN and TRIM are static pins, the IP holds no state and has no clock, and the enable inverters belong to the bias cell, where they are transistors simulated with the rest of the circuit. The specification's logic checks, a self-checking bench around a logic model, a reset test and a place-and-route run, therefore have nothing to judge and are not run, and no planted logic fault is made. The sign-off configuration is of kind models with no Liberty, so its logic, liberty, arcs and reference checks report not applicable.

12. Plots
=========

The plots below are made by ``make plots`` (scripts/plots.py) from the whole sign-off run of revision 4, with the core extracted and HALF high (mark X). The layout picture is made by ``make layout-png`` (scripts/layout_png.py).

.. figure:: plot_gain.png

   Differential gain at code 8 against frequency at each lock corner.

.. figure:: plot_nf.png

   Noise figure at code 8 against frequency at each lock corner.

.. figure:: plot_s11.png

   S11 at code 8 against frequency at each lock corner.

.. figure:: plot_trim.png

   Imbalance at 2.45 GHz against trim code at each lock corner, with the chosen code circled.

.. figure:: plot_mismatch.png

   Trimmed imbalance over the 30 mismatch samples at tt. The samples at ss_cold and ff_hot_rclow are not plotted, and their figures are in section 6.2.

.. figure:: gumbal_core_layout.png

   The drawn core, 178.7 x 142.3 um.

13. Layout
==========

gumbal_core is drawn by layout/gumbal_core.tcl in Magic from the kit's device generators, without a router, and is built by ``make layout`` (178.7 x 142.3 um). ``signoff run signoff/gumbal_core.toml`` on the revision 4 core ends in SIGNOFF PASS, with zero DRC errors and an LVS match of 91 devices and 15 ports. The planted layout fault fails LVS as it must. In it the cuts to the switch drains skip the first unit of every segment, so the weight-1 segment and the half-weight pair float. The same run meets the core gain row (at least 10 dB at 2.45 GHz and code 8, on ideal bias lines, benches/core.sp) at every lock corner, with 17.42 dB at tt, 16.76 dB at ss_cold, 16.35 dB at ss_hot_rclow, 15.61 dB at ff_hot_rclow and 14.13 dB at ff_hot_rchigh (X).

The CG and the CS share one row of interdigitated ratioed units. Every unit is 40 um in eight 5 um fingers at L = 0.15 um, five of them CG and eight CS, in the ratio of the two widths. The units lie in the following order, where runs of one device share their end source strips.

::

    dummy | S | G | S | G | S S | G | S S | G | S | G | S | dummy

The pattern is symmetric, so the centroids of the CG and the CS both lie at the centre of the row (``make layout`` prints 0.000 um for each). Their second moments about it are 13.6 and 13.5 units squared, so a bowed gradient also moves both alike. There are ten diffusion breaks, one between every pair of neighbouring units of different devices, and a dummy finger on VSS closes each end. The cascodes share the row above in the same order, each unit over its own. A CS cascode unit is eight 5 um fingers, and a CG cascode unit is six 4 um fingers with its gate straps on its end fingers, so that its drops line up with those of the CG unit below. Each unit reaches its cascode unit straight up, and a narrow join line for each of CGMID and CASSRC between the rows ties the units together. The 180 fF capacitor at CASSRC, a 9.3 x 9.3 um MIM, is placed left of the rows. A 1.2 um metal4 strap along the join band, with a cut onto every CS link, brings CASSRC to it, so that the capacitor does not see the node through the narrow join line (doc/design_notes.rst, section 11.4). The strap enters the top plate from below, because the generator brings the bottom plate up to metal4 along the right side of the capacitor. CGBIAS, CSGATE, CGCAS and CASBIAS run in metal4 along the gate bars of their rows, RFIN in metal4 over the CG units, and CSSRC in metal3 drops from every CS unit down to the degeneration. The CG sink sits under the centre CG unit.

The load resistors are one array of 3.36 kohm units, fourteen for R_cg and twenty-eight for R_cs, spread through each other with a dummy at each end. CGOUT and CSOUT collect the drops of every cascode unit on two buses under the array and leave it on stubs of equal length placed alike about its centre, so their routes are mirror-equal. The degeneration row holds the 34 ohm units of the weight-1, 2, 4 and 8 segments and the three fixed units, and the two-unit series pairs of the fixed branch and of the half-weight segment close its right end, where no CS source drop lands. The a unit of each pair sits on CSSRC, and the b unit lies beyond the CSSRC strap. The five switches lie in a row under the degeneration, each with its own gate filter. The 6.5 pF DC block is a 57.0 x 57.0 um MIM with its bottom plate on CSGATE, and the capacitance of that plate bounds its size (doc/design_notes.rst, section 11.2). Section 9.2 of doc/design_notes.rst gives what the interleaving costs against the two separate rows that it replaced. The extracted view holds capacitance only, plus the resistor contact heads that layout/extracted.tcl adds by rule, so no other wire or contact resistance is simulated. gumbal_bias and gumbal_sf are not drawn.

14. Changes from the reference design
=====================================

The circuit follows the CG plus CS balun and the balancing condition with a CS degeneration resistor of "Balun LNA Thermal Noise Analysis and Balancing With Common-Source Degeneration Resistor" (Sections IV and V, equation 28 and the circuit of Figure 2 with the parameters of Table 1). With gm_cs = m/Rs and R_cs = R_cg/n, balance needs R_deg = (m - n)/(mn) Rs. The changes and their reasons are the following.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Reference design
     - Gumbal
     - Reason
   * - Forward body bias on the CG and the CS
     - Bodies at VSS
     - The specification builds the IP from nfet_01v8 without forward body bias. The higher thresholds are met by the replica bias of the CG gate and a low input level.
   * - Fixed 8 ohm degeneration resistor
     - 4-bit binary trim of 34 ohm poly units with switches of 120 um per unit weight, in parallel with three fixed units, a fixed two-unit series pair and a two-unit series pair switched by HALF (revision 4)
     - The balance point moves with the corners and with mismatch, so a fixed resistor cannot hold the imbalance row everywhere. Revision 3 sized the range at the worst corner, with steps of at most 0.75 dB and a code spare at each end. Revision 4 splits the last half unit of the fixed branch off onto HALF, so that a calibration trial sits half a step below a held code (doc/design_notes.rst, section 11.5).
   * - CG of 120 um at 2.07 mA with a 200 ohm load
     - CG 200 um at 1.15 mA with a 120 um cascode and 240 ohm of load
     - The cascode takes R_cg out of the input resistance (Rin = (R_cg + ro)/(1 + (gm + gmb) ro) gave 66 ohm with 400 ohm of R_cg), so the load can grow for gain without spoiling the match at the fast, hot corners.
   * - CS of 315 um at 4.67 mA with a 150 ohm load
     - CS 320 um at 6.99 mA with a 320 um cascode and 120 ohm of load, n = 2.0 (revision 3), 180 fF from the cascode source to VSS and a 6.5 pF DC block (revision 4)
     - The CS cancels the CG noise only with enough transconductance, and the cascode cuts the Miller capacitance that it adds to the input. At the fast corners the CS output resistance falls and takes signal current from a narrower cascode, so the cascode is as wide as the CS. The lower n moves the balance points of the fast corners into the trim range. The capacitor at the cascode source delays the CS path, which the cascoded CG path lags, and the larger block returns the CS-path gain that the delay costs, within the S11 row (doc/design_notes.rst, section 11).
   * - Gate bias voltages from ideal sources (510 and 550 mV)
     - Constant-gm bias, replicas, start-up, enable and an RC filter on every bias line. The CS replica copies the degeneration, the trim word and HALF, and the sink replica is 1:10 (revisions 3 and 4).
     - The CG transconductance must follow 1/R to hold the match, the input node is held by a replica at the sink's needs, and no ideal source may stand in the IP. The CS current must hold over the codes (cs_current_codes), and a sink replica at the sink's own finger width cuts the mismatch spread of the balance point.
   * - CG gate at a DC bias
     - CG gate on 5 pF of MOS decoupling, cascode gate at VDD through 120 kohm
     - With 2 pF the gate carried about 20 percent of the input and cut the CG gm by a fifth. The feedthrough is now 4.4 to 4.7 percent.
   * - Outputs at the drains
     - AC-coupled source followers at 2 mA each, an equaliser of about 80 fF on the CS drain (revision 3)
     - The mixer inputs are 200 fF each, and the CG path's cascode delay would otherwise leave the outputs out of antiphase. The wider CS cascode and the larger R_cs of revision 3 add most of the delay, so the equaliser shrank from 200 fF. Revision 4 adds more CS-path delay at the cascode source.
   * - 12 mW, 0.2 to 2.1 GHz
     - 22.6 mW, 0.4 to 2.5 GHz
     - The band reaches 2.45 GHz, and the followers and the CS current take the power that the noise rows need.

15. Runs
========

Every figure of this datasheet comes from a run on the revision 4 circuit, with the CG and CS drawn as interdigitated units, the core extracted and HALF high unless the half bench drives it. The exceptions are the figures of revisions 2 and 3 that are named as such for comparison. The runs are the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Figures
   * - ``signoff run signoff/gumbal.toml``
     - sections 6, 7 (lock corners), 8 (DC-block divider into the CS gate), 9 (lock corners and locked mismatch runs), 10.3 and the plots of section 12
   * - ``signoff sim signoff/gumbal.toml half``, lock corners
     - sections 6.1 (half-weight rows) and 9 (half-weight drop)
   * - ``signoff sim signoff/gumbal.toml headroom --corner C --at vdd=1.62,1.98``, each lock corner
     - section 7 (supply ends)
   * - ``make noise-breakdown``
     - section 8 (breakdown)
   * - ``make cs-noise``
     - section 8 (one-device CS noise)
   * - ``signoff sim signoff/gumbal.toml trim --corner tt,ss_cold,ff_hot_rclow --samples 30 --seed 1000``
     - section 9 (second set of seeds)
   * - ``signoff sim scripts/crossings.toml trim --corner ff_cold_rchigh --samples 30``
     - section 9 (mismatch at ff, 1.98 V, -20 C, high R and C)
   * - ``make crossings``, then ``make trim-codes``
     - sections 9 (crossings) and 10.5
   * - ``make model-sweeps``
     - section 10.4
   * - ``signoff run signoff/gumbal_core.toml`` and ``make layout``
     - section 13

Not run: a resistance extraction of the whole LNA (the trim search did not finish in 600 s with it), a periodic noise analysis (ngspice has none, and the circuit is not clocked), and any measurement of silicon.
