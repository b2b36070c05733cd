======================================
Gumbal Noise Attempt 4, Extracted Core
======================================

1. Circuit
==========

Attempt 4 is the kept circuit of revision 2. It changed the following from attempt 3.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change
   * - Bias core
     - constant-gm nfets near weak inversion at L = 8 um, every mirror pfet at L = 2 um
   * - CG current
     - up 9 percent, with the sink and CG copies narrowed to 4.6 um
   * - CG sink
     - 100 um at L = 0.15 um on 155 ohm, half the drain capacitance of the 200 um, 0.25 um sink
   * - Loads
     - n = 2.14, with R_cg of seven and R_cs of fifteen 1.68 kohm units (240 and 112 ohm)
   * - Degeneration
     - 34 ohm units with their contact heads, seven of them in the fixed branch
   * - Followers
     - 2.0 mA each, up from 1.7 mA

The core was drawn in Magic and is simulated extracted. On the noise bench at tt with the core extracted and the followers at 1.7 mA, NF at 2.45 GHz was 5.00 dB. The followers at 2.0 mA brought it to 4.95 dB and the supply power at tt to 22.4 mW. The smaller sink had already taken 0.15 dB off NF at 2.45 GHz at tt on the schematic.

2. Noise figure
===============

The figures below come from ``signoff run signoff/gumbal.toml`` at code 8, with gumbal_core extracted (Magic capacitance extraction, fingers merged and resistor contact heads added by ``make extract``) and gumbal_bias and gumbal_sf as schematics with estimated wire loads. The limits are 4.5 dB at 0.9 GHz and 5.0 dB at 2.45 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Lock corner
     - NF 0.9 GHz
     - NF 2.45 GHz
     - Rows
   * - tt
     - 4.37 dB
     - 4.95 dB
     - met
   * - ss_cold
     - 3.83 dB
     - 4.51 dB
     - met
   * - ss_hot_rclow
     - 5.13 dB
     - 5.88 dB
     - both missed
   * - ff_hot_rclow
     - 5.31 dB
     - 6.08 dB
     - both missed
   * - ff_hot_rchigh
     - 4.95 dB
     - 5.95 dB
     - both missed

Every other binding row is met at every lock corner in the same run. The rows nearest their limits are the following.

.. list-table::
   :header-rows: 1
   :widths: 36 20 18 26

   * - Row
     - Limit
     - Worst
     - Corner
   * - S11, highest 0.4 to 2.5 GHz
     - at most -8 dB
     - -8.39 dB
     - ff_hot_rchigh
   * - Smallest Vds - Vdsat
     - at least 100 mV
     - 108 mV
     - ss_hot_rclow (CG)
   * - Supply power
     - at most 24 mW
     - 22.40 mW
     - tt

The trim search also chooses code 15, the end of the range, at ss_hot_rclow, ff_hot_rclow and ff_hot_rchigh, so the trim range stays pending beside the noise rows.

3. Noise by device group
========================

The shares of F - 1 below are from ``make noise-breakdown`` at tt and code 8, with the core extracted (benches/noise_devices.sp and scripts/noise_breakdown.tcl).

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Group
     - F - 1 at 0.9 GHz
     - F - 1 at 2.45 GHz
   * - CS device
     - 0.763
     - 0.703
   * - Followers
     - 0.195
     - 0.320
   * - R_cg
     - 0.211
     - 0.263
   * - CG device
     - 0.031
     - 0.184
   * - Sink resistor
     - 0.181
     - 0.180
   * - CG sink
     - 0.105
     - 0.109
   * - R_cs
     - 0.084
     - 0.087
   * - Degeneration
     - 0.092
     - 0.086
   * - CG cascode
     - 0.011
     - 0.085
   * - Follower bias, follower sinks, CS cascode, trim switches and the rest
     - 0.062
     - 0.111
   * - Total
     - 1.734
     - 2.127

The CS device gives 44.0 percent of F - 1 at 0.9 GHz and 33.1 percent at 2.45 GHz, against 0.45 in the plan's budget of 1.16. The CG device and follower terms grow at 2.45 GHz, because the CG path's extra delay leaves more of the CG noise in the difference and the drain poles lower the gain ahead of the followers. The same circuit on the schematic gives 0.76 for the CS device and 1.72 in all (design notes section 5).

4. Blocking term
================

The CS device blocks both rows. Its F - 1 is near twice gamma/(gm Rs), with gamma near 1.45 plus flicker noise, at 74 mS. A wider CS breaks the S11 row at ff_hot_rchigh, which has 0.39 dB left, and more CS current breaks the CS headroom at ss_hot_rclow. The sink and its resistor are the second term, because the stack at ss_hot_rclow leaves 155 ohm for R_sink.

A one-device .noise run of the CS at its circuit bias (``make cs-noise``: 7 mA in 320 um, Vds 0.29 V, tt) gives a drain noise of 1.96 times 4kT gm at 0.9 GHz and 1.80 at 2.45 GHz. Of it, 1.68 is white and stays at both frequencies, and the rest is the model's flicker term. At a tenth of the current density the factor is 1.48. The CS term of the budget is that factor over gm Rs (0.53 at 0.9 GHz, with gm at 73.9 mS), divided by the square of the DC-block divider into the CS gate (0.90 at 0.9 GHz), which gives 0.65. The remaining factor of 1.22 to the 0.79 of the revision 3 breakdown below is left to the code 8 weight of the CS path and to Rin against Rs.

The noise figure is taken from .noise as F = 1 + inoise^2/(4 k 290 K Rs), with the source at 290 K at every corner. At 85 C the device noise rises by a factor of about 1.2, which takes NF to 4.95 to 5.31 dB at 0.9 GHz and 5.88 to 6.08 dB at 2.45 GHz at the three hot lock corners. Closing the rows needs a change of architecture or of the power and input-capacitance budgets, for example a CS in moderate inversion behind a lower-capacitance input, which lies outside the widths and currents tried on the first cut (doc/attempts/noise_first_cut.rst) and revision 2 (doc/attempts/noise_revision2_schematic.rst).

5. With the revision 3 trim range
=================================

Revision 3 of the trim range (doc/design_notes.rst, section 6) changed the degeneration, the loads and the CS cascode, and it moved the noise figures. The figures below come from ``signoff run signoff/gumbal.toml`` on that circuit, at code 8 with the core extracted, and they were the best figures of both rows until the CG and CS were interdigitated (section 6).

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Lock corner
     - NF 0.9 GHz
     - NF 2.45 GHz
     - Rows
   * - tt
     - 4.42 dB
     - 4.97 dB
     - met
   * - ss_cold
     - 3.86 dB
     - 4.50 dB
     - met
   * - ss_hot_rclow
     - 5.16 dB
     - 5.89 dB
     - both missed
   * - ff_hot_rclow
     - 5.36 dB
     - 6.11 dB
     - both missed
   * - ff_hot_rchigh
     - 4.99 dB
     - 5.94 dB
     - both missed

NF rose by 0.03 to 0.05 dB at 0.9 GHz and moved by -0.01 to +0.03 dB at 2.45 GHz. At tt and 0.9 GHz the CS device rose from 0.763 to 0.792 of F - 1 and the degeneration, larger at code 8, from 0.092 to 0.117. R_cg stayed at 240 ohm, because a 224 ohm R_cg, tried first, cost a further 0.1 dB at tt. The breakdown at tt from ``make noise-breakdown`` on the same circuit gives the CS device 0.792 of F - 1 at 0.9 GHz and 0.758 at 2.45 GHz, in totals of 1.767 and 2.138, so the blocking term is unchanged.

6. With the CG and CS interdigitated
====================================

The CG and the CS were then drawn as interdigitated ratioed units in one row (doc/design_notes.rst, section 9). The pattern adds about 35 to 40 fF at RFIN, through the CS gate line and the extra source strips of the breaks, and 25 fF at CGMID. The figures below come from ``signoff run signoff/gumbal.toml`` on that circuit, at code 8 with the core extracted, and they are the best figures of both rows.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Lock corner
     - NF 0.9 GHz
     - NF 2.45 GHz
     - Rows
   * - tt
     - 4.44 dB
     - 5.06 dB
     - 2.45 GHz missed
   * - ss_cold
     - 3.88 dB
     - 4.60 dB
     - met
   * - ss_hot_rclow
     - 5.18 dB
     - 6.00 dB
     - both missed
   * - ff_hot_rclow
     - 5.38 dB
     - 6.21 dB
     - both missed
   * - ff_hot_rchigh
     - 5.02 dB
     - 6.05 dB
     - both missed

NF rose by 0.02 to 0.03 dB at 0.9 GHz and by 0.09 to 0.12 dB at 2.45 GHz, so the row at 2.45 GHz is now missed at tt as well, by 0.06 dB. The breakdown at tt from ``make noise-breakdown`` on the same circuit gives the CS device 0.792 of F - 1 at 0.9 GHz and 0.764 at 2.45 GHz, in totals of 1.776 and 2.203. At 2.45 GHz the followers rose from 0.308 to 0.327 and the CG cascode from 0.078 to 0.095, because the gain ahead of them fell by about 0.2 dB. The blocking term is unchanged.

