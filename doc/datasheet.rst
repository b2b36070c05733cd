=========================
Gumbal Balun LNA Datasheet
=========================

1. Description
==============

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A cascoded common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. A 4-bit trim of the CS degeneration balances the outputs. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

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
            Rcg 240 (7 units)                    Rcs 112 (15 units)
                 |                                    |
                 +-- CGOUT --||-- follower -- OUTP    +-- CSOUT --||-- follower -- OUTN
                 |                                    |   (Ceq 200 fF)
      CGCAS --| cascode 120/0.15            CASBIAS --| cascode 240/0.15
                 |                                    |
     CGBIAS --| CG 200/0.15                           |
                 |                                    |
    RFIN --------+-------||------ CSGATE ----------| CS 320/0.15
                 |      5 pF        |                 |
   SINKBIAS --| sink 100/0.15       20k               +-- degeneration, 34 ohm units
                 |                CSBIAS                  (TRIM3..TRIM0)
                155

     gumbal_bias: weak-inversion constant-gm core with start-up, CG gate and
                  input-level replica, sink, CS, cascode and follower replicas,
                  IBIAS mirror, enable inverters, RC filter on every bias line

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
     - RF input, biased inside at 0.36 to 0.50 V over the lock corners, so it must be AC-coupled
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
     - trim word, binary, TRIM3 is the MSB, code 8 is the centre code
   * - VDD
     - supply
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - substrate and return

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

The table below gives every row of the specification at each lock corner, from one whole run of ``signoff run signoff/gumbal.toml`` (mark X, model rows M). Gain, NF and S11 are at code 8, imbalance and phase error at the code that the trim search chooses, and the untrimmed imbalance is printed beside the trimmed one.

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
     - 15.79
     - 15.58
     - 15.60
     - 13.73
     - 13.63
     - met
   * - NF at 0.9 GHz (dB)
     - at most 4.5
     - X
     - 4.37
     - 3.83
     - 5.13
     - 5.31
     - 4.95
     - missed at three corners
   * - NF at 2.45 GHz (dB)
     - at most 5.0
     - X
     - 4.95
     - 4.51
     - 5.88
     - 6.08
     - 5.95
     - missed at three corners
   * - S11, highest 0.4 to 2.5 GHz (dB)
     - at most -8
     - X
     - -9.64
     - -9.27
     - -9.78
     - -9.16
     - -8.39
     - met
   * - Imbalance after trim (dB)
     - at most 1.0
     - X
     - 0.01
     - 0.06
     - 0.04
     - 0.37
     - 0.00
     - met
   * - Imbalance at code 8 (dB)
     - printed
     - X
     - 0.39
     - 0.34
     - 0.44
     - 0.80
     - 0.49
     -
   * - Chosen code
     -
     - X
     - 5
     - 5
     - 15
     - 15
     - 15
     -
   * - Phase error at the chosen code (deg)
     - at most 10
     - X
     - 0.46
     - 0.48
     - 0.65
     - 1.46
     - 0.15
     - met
   * - Supply power (mW)
     - at most 24
     - X
     - 22.40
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
     - 0.014
     - 0.003
     - 0.001
     - met
   * - Transient gain from enable (dB)
     - at least 10
     - X
     - 15.85
     - 15.65
     - 15.67
     - 13.79
     - 13.71
     - met
   * - Lowest real part of port impedances (ohm)
     - at least 0
     - X
     - 2.45
     - 2.30
     - 2.63
     - 2.53
     - 2.26
     - met
   * - Start-up time (us)
     - at most 5
     - X
     - 2.57
     - 2.18
     - 1.92
     - 1.80
     - 2.29
     - met

Supply power is specified at tt only. The model row compares the model's differential gain at 2.45 GHz with the transistors' at every code and gives the largest difference (section 10).

6.2 Mismatch
------------

The mismatch run takes 30 fixed-seed samples at tt, with the trim search run on each sample (mark X). Every sample meets both rows.

.. list-table::
   :header-rows: 1
   :widths: 44 16 20 20

   * - Row
     - Limit
     - Worst of 30
     - Where
   * - Imbalance after trim (dB)
     - at most 1.0
     - 0.09
     - sample 8
   * - Phase error at the chosen code (deg)
     - at most 10
     - 1.20
     - sample 20
   * - Imbalance at code 8 (dB)
     - printed
     - 0.91
     - sample 20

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
     - -10.36
     - -12.53
     - -12.17
     - -9.21
     - -10.14
   * - NF at 0.9 GHz at typical (dB)
     - at most 3.5
     - X
     - 4.37
     -
     -
     -
     -

The compression point is met at every corner. The typical noise figure misses its goal by 0.87 dB.

6.4 Rows not met
----------------

Both noise rows are missed at the three hot lock corners, and signoff/pending carries them. The best figures are the X figures of section 6.1, from the fourth recorded attempt on revision 2 of the input stage (doc/design_notes.rst, section 5). The blocking term is the CS device, which gives 0.76 of F - 1 at tt and 0.9 GHz against 0.45 budgeted (section 8). At 85 C the device noise rises by about 1.2 times while the source stays at 290 K. The CS transconductance cannot grow, because a wider CS breaks the S11 row at ff_hot_rchigh and more current breaks the CS headroom at ss_hot_rclow. Closing the rows needs a change of architecture or of the power and input-capacitance budgets.

Two findings of the design review also stay open in signoff/pending, although every row that they bear on is met. The trim search chooses code 15, the end of the range, at three lock corners and at two crossings, and spans -1.12 dB below the balance point at tt against -1.5 dB (section 9). RFIN moves 38 to 58 mV from 1.62 to 1.98 V, and three recorded attempts to hold it were not kept (doc/design_review.rst, R17).

7. Operating point
==================

The headroom bench (benches/headroom.sp) reads the operating point at the end of a 6 us transient from enable, because a failed operating point can fall back silently to a transient one. The figures below come from ``signoff sim signoff/gumbal.toml headroom`` at each lock corner with the core extracted (mark X, same netlists as the sign-off run). The CG and CS currents are read from probe copies of the core devices driven by their terminal voltages, and the supply power includes the followers and the bias.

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
     - 0.357
     - 0.503
     - 0.504
     - 0.491
   * - CG current (mA)
     - 1.16
     - 0.88
     - 1.46
     - 1.43
     - 1.09
   * - CS current (mA)
     - 6.97
     - 5.37
     - 8.57
     - 8.00
     - 5.95
   * - Current of each follower (mA)
     - 1.97
     - 1.92
     - 1.92
     - 1.91
     - 1.97
   * - Smallest Vds - Vdsat (mV)
     - 161
     - 121
     - 108
     - 157
     - 172
   * - CG gate replica pfet Vds - Vdsat (mV)
     - 475
     - 358
     - 175
     - 247
     - 294
   * - Supply power (mW)
     - 22.40
     - 16.84
     - 23.19
     - 22.23
     - 18.37

The smallest margin and the pfet margin are the project's own rows (at least 100 mV and 150 mV) in signoff/gumbal.toml, and both are met at every corner. The smallest margin is that of the CS device at tt and ff_hot_rclow, of the CG sink at ss_cold and ff_hot_rchigh, and of the CG device at ss_hot_rclow.

8. Noise
========

The noise figure comes from .noise with a noiseless 50 ohm source and F = 1 + inoise^2/(4 k 290 K Rs), which is the noise figure with the source at 290 K at every corner. The breakdown below is from ``make noise-breakdown`` at tt with the core extracted (benches/noise_devices.sp and scripts/noise_breakdown.tcl). It gives each device group's share of F - 1 at code 8, and the shares add up to F - 1 within 1 percent. Extracted core devices are grouped by the nets on their terminals.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Group
     - F - 1 at 0.9 GHz
     - Share
     - F - 1 at 2.45 GHz
     - Share
   * - CS device
     - 0.763
     - 44.0 %
     - 0.703
     - 33.1 %
   * - Followers
     - 0.195
     - 11.2 %
     - 0.320
     - 15.1 %
   * - R_cg
     - 0.211
     - 12.2 %
     - 0.263
     - 12.3 %
   * - CG device
     - 0.031
     - 1.8 %
     - 0.184
     - 8.6 %
   * - Sink resistor
     - 0.181
     - 10.5 %
     - 0.180
     - 8.5 %
   * - CG sink
     - 0.105
     - 6.1 %
     - 0.109
     - 5.1 %
   * - R_cs
     - 0.084
     - 4.9 %
     - 0.087
     - 4.1 %
   * - Degeneration
     - 0.092
     - 5.3 %
     - 0.086
     - 4.0 %
   * - CG cascode
     - 0.011
     - 0.6 %
     - 0.085
     - 4.0 %
   * - Follower bias, follower sinks, CS cascode, trim switches and the rest
     - 0.062
     - 3.5 %
     - 0.111
     - 5.2 %
   * - Total F - 1
     - 1.734
     -
     - 2.127
     -
   * - NF
     - 4.37 dB
     -
     - 4.95 dB
     -

The CG device cancels to 1.8 percent of F - 1 at 0.9 GHz. At 2.45 GHz the CG path's extra delay leaves more of its noise in the difference, and the drain poles lower the gain ahead of the followers, so their share grows. Noise figure against frequency at each corner is in section 12.

9. Trim
=======

The CS degeneration is a fixed branch of seven 34 ohm res_generic_po units in parallel with four binary branches of 1, 2, 4 and 8 units, each in series with an NMOS switch of 60 um per unit. Each unit is 16 ohm of body and 18 ohm of contact heads. A TRIM bit at 1 turns its branch on, so a higher code lowers R_deg and raises the CS-path gain. The CS gate replica carries the code 8 network, so the code moves the CS current only slightly. Each switch gate is fed through 20 kohm with 0.5 pF to VSS.

The trim search (trim/search.py, ``make trim``) steps the word through all 16 codes with ``alter`` on one mismatch draw and chooses the code with the smallest imbalance at 2.45 GHz. The chosen codes are the following, from the sign-off run at the lock corners and in the mismatch run, and from ``make crossings`` at the six crossings of the specification's ranges (``make trim-codes`` prints the same table).

.. list-table::
   :header-rows: 1
   :widths: 30 14 28 28

   * - Runs
     - Codes
     - Largest code 8 imbalance
     - Largest imbalance at the chosen code
   * - Lock corners (X)
     - 5 to 15
     - 0.80 dB (ff_hot_rclow)
     - 0.37 dB (ff_hot_rclow)
   * - 30 mismatch samples at tt (X)
     - 2 to 8
     - 0.91 dB (sample 20)
     - 0.09 dB (sample 8)
   * - Six crossings (X)
     - 4 to 15
     - 1.09 dB (ff, 1.98 V, -20 C, low R and C)
     - 0.56 dB (ff, 1.98 V, -20 C, low R and C)

At tt the balance point is code 5. Codes 15 and 0 give +0.96 dB and -1.12 dB of CS-path gain about it, and the largest step is 0.29 dB (code 0 to 1). Code 15 is chosen at ss_hot_rclow, ff_hot_rclow and ff_hot_rchigh and at both ff, 1.98 V, -20 C crossings, where the CS-path gain falls against the CG path's, so no code stays spare above, and the span below the balance point falls short of the -1.5 dB that the trim range needs. The imbalance row is met everywhere. The corner spread comes from the bias: the constant-gm core holds the CG transconductance near 1/R, while the lightly degenerated CS runs near velocity saturation and its transconductance does not follow. Imbalance against code at each corner is in section 12.

10. Behavioural model
=====================

10.1 Equations
--------------

model/gumbal_lna.sv is a real-number SystemVerilog model for the chip's simulations, with the pins RFIN, OUTP and OUTN (real, small-signal voltages about their bias), EN and TRIM[3:0]. It computes, on a fixed 1 ps step,

::

    u    = X_sat tanh((RFIN + n) / X_sat)
    OUTP = A_p(code) exp(-s tau_p) / ((1 + s / 2 pi fd_p) (1 + s / 2 pi ff_p)) u
    OUTN = A_n(code) exp(-s tau_n) / ((1 + s / 2 pi fd_n) (1 + s / 2 pi ff_n)) u

with a table of the eight path numbers at each of the 16 codes, so the imbalance against code comes from the table. The poles are bilinear first-order sections and the delays are linear interpolation on a sample history. n is white noise from a seeded generator with density sqrt((F - 1) 4 k 290 K Rs) h_in at RFIN, where F is the noise figure at 2.45 GHz, the higher of the two in-band points, and h_in is |V(RFIN)/V(source)| there. EN low gives no output, and an X or Z on EN or TRIM drives NaN onto both outputs. The model stops at time 0 on a missing or garbled parameter file.

10.2 Fit
--------

The model bench (model/bench.tcl, the ``model`` bench of signoff/gumbal.toml) runs at the corner that sign-off gives it, on the same netlists as the other rows, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, with benches/fixture.spice around the IP. One ngspice deck runs AC from 0.4 to 4.0 GHz at every code, .noise at 2.45 GHz and two 900 MHz tones at -30 and -10 dBm of available source power. For each path and code, the two poles come from a least-squares fit of 1/|H|^2 against f^2 over 0.4 to 4.0 GHz, the gain and its sign from the fitted magnitude and the phase at 0.4 GHz, and the delay from the phase left after the poles. Where the magnitude gives no two real poles, the pair is fitted as a double pole. X_sat is chosen so that the tanh limiter gives the gain drop measured between the two tones, with the small tone's own compression included. The bench writes gumbal_lna.par into its run folder and runs the self-checking testbench model/gumbal_lna_tb.sv in Icarus (``iverilog -g2012 -Wall``, which must print nothing). The testbench checks that EN low gives 0, that two runs on one seed give the same noise and that its variance is within 10 percent, that the gain at 2.45 GHz at each code agrees with the row's equations within 0.01 dB, and that no output is NaN after EN rises. It then sweeps the power at 900 MHz in 0.25 dB steps for the 1 dB point.

10.3 Results
------------

The figures below come from the model bench in ``signoff run signoff/gumbal.toml`` (mark M, fitted from the X netlists). The gain error is the largest difference over the 16 codes between the model's differential gain at 2.45 GHz, measured in Icarus, and the transistors' AC gain. The compression fit is the transistors' gain drop from the -30 dBm to the -10 dBm tone.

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
     - 0.0006
     - 0.0016
     - 0.0139
     - 0.0027
     - 0.0012
   * - Code of the largest error
     - 6
     - 0
     - 0
     - 0
     - 0
   * - p1db_dbm (dBm)
     - -10.36
     - -12.53
     - -12.17
     - -9.21
     - -10.14
   * - Transistor gain drop at -10 dBm (dB)
     - 1.24
     - 1.95
     - 1.78
     - 0.93
     - 1.12
   * - Noise figure used (dB)
     - 4.95
     - 4.51
     - 5.88
     - 6.08
     - 5.95

10.4 Records outside CI
-----------------------

``make model-sweeps`` runs the model at every lock corner with the parameters of the last sign-off run and a 0.05 dB power sweep, and prints the 1 dB point and the model's imbalance (OUTP over OUTN) at every code. Its last run, on the parameters of ``signoff sim signoff/gumbal.toml model`` at the five lock corners (``tclsh model/sweeps.tcl build/signoff/gumbal.sim.model/spec/model``), gave the following.

::

    Corner         P1dB (dBm)  Imbalance at codes 0 to 15 (dB, OUTP over OUTN)
    tt                 -10.36  +1.13 +0.84 +0.59 +0.37 +0.18 +0.01 -0.13 -0.27 -0.39 -0.49 -0.59 -0.68 -0.76 -0.84 -0.91 -0.97
    ss_cold            -12.53  +1.17 +0.88 +0.63 +0.42 +0.23 +0.06 -0.09 -0.22 -0.34 -0.45 -0.55 -0.64 -0.72 -0.80 -0.87 -0.93
    ss_hot_rclow       -12.16  +1.62 +1.38 +1.18 +1.01 +0.86 +0.72 +0.61 +0.51 +0.42 +0.34 +0.27 +0.21 +0.15 +0.10 +0.05 +0.01
    ff_hot_rclow        -9.21  +1.91 +1.70 +1.52 +1.36 +1.22 +1.09 +0.98 +0.88 +0.80 +0.72 +0.64 +0.58 +0.52 +0.46 +0.41 +0.36
    ff_hot_rchigh      -10.13  +1.75 +1.51 +1.30 +1.12 +0.97 +0.83 +0.70 +0.59 +0.49 +0.40 +0.32 +0.24 +0.18 +0.11 +0.05 +0.00

The 1 dB points agree with the 0.25 dB sweeps of section 10.3 within 0.01 dB, and the model's imbalance at code 8 lies within 0.02 dB of the trim search's untrimmed figures of section 6.1. The run took 9 min 10 s on one core.

10.5 Model at the crossings
---------------------------

``make crossings`` also runs the model bench at the six crossings of the specification's ranges, on the netlists with the core extracted (mark M, fitted from X). The model's gain stays within 0.011 dB of the transistors at every code, and the 1 dB point stays above the -15 dBm stretch row.

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 18

   * - Crossing
     - gain_err_db (dB)
     - p1db_dbm (dBm)
     - Transistor gain drop at -10 dBm (dB)
   * - ss, 1.62 V, 85 C, high R and C
     - 0.0042
     - -13.30
     - 2.18
   * - ff, 1.98 V, -20 C, low R and C
     - 0.0003
     - -10.06
     - 1.25
   * - ff, 1.98 V, -20 C, high R and C
     - 0.0001
     - -10.47
     - 1.34
   * - ss, 1.62 V, -20 C, low R and C
     - 0.0105
     - -11.59
     - 1.67
   * - tt, 1.62 V, 85 C
     - 0.0031
     - -12.00
     - 1.69
   * - tt, 1.98 V, -20 C
     - 0.0004
     - -10.45
     - 1.30

11. Logic
=========

The IP holds no logic. EN and TRIM are static pins, the IP holds no state and has no clock, and the enable inverters belong to the bias cell, where they are transistors simulated with the rest of the circuit. The specification's logic checks, a self-checking bench around a logic model, a reset test and a place-and-route run, therefore have nothing to judge and are not run, and no planted logic fault is made. The sign-off configuration is of kind models with no Liberty, so its logic, liberty, arcs and reference checks report not applicable.

12. Plots
=========

The plots below are made by ``make plots`` (scripts/plots.py) from the whole sign-off run, with the core extracted (mark X). The layout picture is made by ``make layout-png`` (scripts/layout_png.py).

.. figure:: plot_gain.png

   Differential gain at code 8 against frequency at each lock corner.

.. figure:: plot_nf.png

   Noise figure at code 8 against frequency at each lock corner.

.. figure:: plot_s11.png

   S11 at code 8 against frequency at each lock corner.

.. figure:: plot_trim.png

   Imbalance at 2.45 GHz against trim code at each lock corner, with the chosen code circled.

.. figure:: plot_mismatch.png

   Trimmed imbalance over the 30 mismatch samples at tt.

.. figure:: gumbal_core_layout.png

   The drawn core, 164.1 x 136.1 um.

13. Layout
==========

gumbal_core is drawn by layout/gumbal_core.tcl in Magic from the kit's device generators, without a router, and is built by ``make layout``. ``signoff run signoff/gumbal_core.toml`` gives it zero DRC errors, an LVS match and its extraction, and a core gain of 14.9 to 17.3 dB at 2.45 GHz on ideal bias lines over the lock corners (benches/core.sp). The CG and its cascode are placed side by side rather than interdigitated, and the CGOUT and CSOUT routes are equal but about 60 um long. The extracted view holds capacitance only, plus the resistor contact heads that layout/extracted.tcl adds by rule, so no other wire or contact resistance is simulated. gumbal_bias and gumbal_sf are not drawn.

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
     - 4-bit binary trim of 34 ohm poly units in parallel with a fixed branch
     - The balance point moves with the corners and with mismatch, so a fixed resistor cannot hold the imbalance row everywhere.
   * - CG of 120 um at 2.07 mA with a 200 ohm load
     - CG 200 um at 1.16 mA with a 120 um cascode and 240 ohm of load (revision 2)
     - The cascode takes R_cg out of the input resistance (Rin = (R_cg + ro)/(1 + (gm + gmb) ro) gave 66 ohm with 400 ohm of R_cg), so the load can grow for gain without spoiling the match at the fast, hot corners.
   * - CS of 315 um at 4.67 mA with a 150 ohm load
     - CS 320 um at 6.97 mA with a 240 um cascode and 112 ohm of load
     - The CS cancels the CG noise only with enough transconductance, and the cascode cuts the Miller capacitance that it adds to the input.
   * - Gate bias voltages from ideal sources (510 and 550 mV)
     - Constant-gm bias, replicas, start-up, enable and an RC filter on every bias line
     - The CG transconductance must follow 1/R to hold the match, the input node is held by a replica at the sink's needs (revision 2), and no ideal source may stand in the IP.
   * - CG gate at a DC bias
     - CG gate on 5 pF of MOS decoupling, cascode gate at VDD through 120 kohm
     - With 2 pF the gate carried about 20 percent of the input and cut the CG gm by a fifth. The feedthrough is now 4.3 to 4.5 percent.
   * - Outputs at the drains
     - AC-coupled source followers at 2 mA each, a 200 fF equaliser on the CS drain
     - The mixer inputs are 200 fF each, and the CG path's cascode delay would otherwise leave the outputs more than 10 degrees out of antiphase.
   * - 12 mW, 0.2 to 2.1 GHz
     - 22.4 mW, 0.4 to 2.5 GHz
     - The band reaches 2.45 GHz, and the followers and the CS current take the power that the noise rows need.

15. Runs
========

The runs that made the figures of this datasheet are the following.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Command
     - Figures
   * - ``signoff run signoff/gumbal.toml``
     - sections 6, 9 (lock corners and mismatch), 10.3 and the plots of section 12
   * - ``signoff sim signoff/gumbal.toml headroom``, each lock corner
     - section 7
   * - ``make noise-breakdown``
     - section 8
   * - ``make crossings``, then ``make trim-codes``
     - sections 9 (crossings) and 10.5
   * - ``tclsh model/sweeps.tcl build/signoff/gumbal.sim.model/spec/model``
     - section 10.4
   * - ``signoff run signoff/gumbal_core.toml``
     - section 13

Not run: a resistance extraction of the whole LNA (the trim search did not finish in 600 s with it), a periodic noise analysis (ngspice has none, and the circuit is not clocked), and any measurement of silicon.
