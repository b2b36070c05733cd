======================================
Gumbal Noise Attempts on the First Cut
======================================

1. Circuit
==========

The first cut has an uncascoded 90 um CG with its gate at VDD, driven from the enable buffer through 60 kohm into 2 pF of decoupling. The input node therefore settles at VDD less the CG gate-source voltage (0.87 V at typical), and R_cg is 250 ohm. The CS is 320 um with a 240 um cascode on an 85 ohm R_cs, the CG sink is 100 um on 200 ohm and each output has a 100 um source follower behind its coupling capacitor. The input holds 0.85 pF with the pad, against a budget of 0.9 pF.

The plan's noise budget assumed a channel noise factor near 1. On the noise bench at tt (schematic), nfet_01v8 at L = 0.15 um gave about 1.45, with flicker noise adding 0.24 at 1 GHz. The CS added 0.56 to F - 1 against 0.35 budgeted and the followers 0.32 against 0.15, and NF at tt came to 4.1 dB against the plan's 3.6 dB.

2. Attempts at ss_hot_rclow
===========================

The three attempts below were judged at ss_hot_rclow, the worst corner of the first cut. The figures are from the noise bench with the real bias, on the schematic with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Attempt
     - NF 0.9 GHz
     - NF 2.45 GHz
     - Outcome
   * - Starting point, 0.5 pF follower coupling
     - 5.12 dB
     - 5.60 dB
     -
   * - 1. Follower coupling 0.5 pF to 1 pF
     - 4.92 dB
     - 5.41 dB
     - kept
   * - 2. Follower width 100 to 160 um, then follower current up 9 percent
     - 4.88 dB
     - 5.45 dB
     - dropped
   * - 3. CS 400 um with a 400 um cascode, or CS current up 6 percent, or a 220 ohm sink resistor
     - 4.86 to 4.91 dB
     - 5.39 to 5.48 dB
     - dropped

The wider follower of attempt 2 loses at 2.45 GHz, and its extra current cost 0.5 mW at tt, where the power row left 1.4 mW. In attempt 3 the wider CS took S11 at ff_cold to -8.2 dB, against the -8 dB limit, and the other two changes gained under 0.03 dB.

3. Figures at the corners
=========================

The first cut was signed off at an earlier corner set (tt, ss_hot, ss_cold, ss_hot_rclow and ff_cold). The table gives NF at code 8 from ``signoff run signoff/gumbal.toml`` on the schematic, with attempt 1 in place. The limits are 4.5 dB at 0.9 GHz and 5.0 dB at 2.45 GHz.

.. list-table::
   :header-rows: 1
   :widths: 18 34 16 16 16

   * - Corner
     - Conditions
     - Lock corner now
     - NF 0.9 GHz
     - NF 2.45 GHz
   * - tt
     - tt, 1.80 V, 27 C
     - yes
     - 4.12 dB
     - 4.52 dB
   * - ss_cold
     - ss, 1.62 V, -20 C, high R and C
     - yes
     - 3.70 dB
     - 4.18 dB
   * - ss_hot_rclow
     - ss, 1.62 V, 85 C, low R and C
     - yes
     - 4.92 dB
     - 5.42 dB
   * - ss_hot
     - ss, 1.62 V, 85 C, high R and C
     - no
     - 4.61 dB
     - 5.30 dB
   * - ff_cold
     - ff, 1.98 V, -20 C, low R and C
     - no
     - 3.75 dB
     - 3.86 dB
   * - ff_hot_rclow
     - ff, 1.62 V, 85 C, low R and C
     - yes
     - none recorded
     - none recorded
   * - ff_hot_rchigh
     - ff, 1.62 V, 85 C, high R and C
     - yes
     - none recorded
     - none recorded

Both rows were missed at ss_hot and ss_hot_rclow, by about 0.4 dB at ss_hot_rclow. No first-cut noise figure from a named run exists at ff_hot_rclow or ff_hot_rchigh, which entered the lock after these runs. In the same run S11 was -9.11 dB at tt and -8.72 dB at ff_cold, and the supply power was 22.6 mW at tt.

4. Blocking term
================

With the CG gate at VDD, the CG drain-source voltage is near the threshold less the drop on R_cg, which holds R_cg at 250 ohm. The CG and cascode headroom at ss_hot_rclow sets the drops on R_cg and R_cs, and neither load can grow. The CS and the followers then carry the largest terms of F - 1, and the CS cannot grow either, because a 400 um CS with a 120 um CG had taken the input to 1.02 pF and S11 to -8.4 dB at 2.5 GHz at tt, over the 0.9 pF budget. At 85 C the device terms of F - 1 rise by a factor of about 1.19 while the source stays at 290 K, and at ss_hot_rclow the low resistors raise the load and follower terms by a further 20 to 50 percent. Both rows stayed pending with the figures above, and revision 2 cascoded the CG and took its gate from a replica that holds RFIN (doc/attempts/noise_revision2_schematic.rst).
