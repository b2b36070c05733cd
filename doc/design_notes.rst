===================
Gumbal Design Notes
===================

1. First cut
============

Each note below is a design failure met while the first cut was built, with its cause and the fix. Figures are from the schematic at the corner named, from single bench runs unless a sign-off run is named.

2. Failures and fixes
=====================

2.1 CS replica off by a third
-----------------------------

A diode-connected CS replica gave 4.5 mA in the CS instead of 6.2 mA at tt. The L = 0.15 um device has an output resistance near 200 ohm at 7 mA, and the replica ran at 0.85 V of drain-source voltage against 0.33 V in the core. The replica is now cascoded by a copy of the cascode with its drain tied to the CS copy gate, so that both devices see the same drain voltage. The CS current is 7.03 mA at tt.

2.2 Input capacitance over budget
---------------------------------

With a 400 um CS, a 120 um CG and a 100 um sink, the capacitance at RFIN came to 1.02 pF including the pad and S11 to -8.4 dB at 2.5 GHz at tt. The CS gate-drain overlap, multiplied by the gain to the cascode source, was most of the excess. The CS was cut to 320 um and the CG to 90 um, and Rcs was lowered to 85 ohm to keep the balance. The input now holds 0.85 pF and S11 is -9.1 dB at tt.

2.3 CG gate replica without headroom
------------------------------------

A replica that sets the input node near 0.5 V needs a current source feeding the CG gate copy at about 1.5 V, which leaves a pfet 0.12 V at 1.62 V and ss_cold. The CG gate now sits at VDD, driven from the enable buffer through 60 kohm into the 2 pF gate decoupling, and the input node settles at VDD less the CG gate-source voltage (0.67 V at ss_cold to 1.1 V at ff_cold). The CG drain-source voltage is then near the threshold less the drop on Rcg, which limits Rcg to 250 ohm.

2.4 Sink gates too high at 1.62 V
---------------------------------

The first CG sink (60 um, L = 0.25 um, 240 ohm) needed 1.49 V on its gate at ss_hot_rclow, which left the replica's pfet source in triode and the sink itself 20 mV short of saturation. The follower sinks (L = 0.5 um, 240 ohm) needed 1.46 V at ss_cold. The CG sink is now 100 um on 200 ohm (gate 1.38 V at ss_hot_rclow, where the constant-gm bias raises its current to 2.2 mA) and each follower sink 80 um at L = 0.25 um on 180 ohm (gate 1.28 V at ss_cold).

2.5 CG sink margin at ss_hot_rclow
----------------------------------

The constant-gm bias raises the CG current to 2.2 mA at ss_hot_rclow, which lowers the input node to 0.6 V and leaves the CG sink 43 mV above its saturation voltage, short of the 100 mV target. Its replica pfet keeps 85 mV. A 140 um sink gained nothing, because the current rose with it, and a 180 ohm source resistor with a 120 um CG took S11 at ff_cold to -8.3 dB and added 0.03 to 0.05 dB of noise. The sink stays as it is, in saturation at every corner, and the shortfall is listed in signoff/pending.

2.6 Transient gain read high
----------------------------

The first tran bench read 16.5 dB at 868 MHz where the AC run gave 15.7 dB. The RF node carries 0.86 V of DC, and the correlation window, given to six digits, let that DC leak into the result. Each window's mean is now removed before the correlation, and the two tones run as separate bursts that end on a zero crossing. The tran and AC gains now agree within 0.02 dB at tt.

2.7 Short-channel noise above the budget
----------------------------------------

The plan's noise budget assumed a channel noise factor near 1. The nfet_01v8 at L = 0.15 um gives about 1.45, with flicker noise adding 0.24 more at 1 GHz, and both rise with L. At tt the CS adds 0.56 to F - 1 against 0.35 budgeted, and the followers 0.32 against 0.15. The plan's 3.6 dB at tt became 4.1 dB.

3. Noise figure at the hot corners
==================================

The noise rows are missed at ss_hot and ss_hot_rclow. Device noise scales with absolute temperature while the source stays at 290 K, which costs about 1.19 in F - 1 at 85 C, and at ss_hot_rclow the low resistors raise the load and follower terms by a further 20 to 50 percent. The figures below are from the noise bench with the real bias, before and after each attempt.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Attempt
     - NF 0.9 GHz, ss_hot_rclow
     - NF 2.45 GHz, ss_hot_rclow
     - Outcome
   * - Starting point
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
     - dropped: the wider device loses at 2.45 GHz, and the current costs 0.5 mW at tt
   * - 3. CS 400 um with a 400 um cascode, or CS current up 6 percent, or a 220 ohm sink resistor
     - 4.86 to 4.91 dB
     - 5.39 to 5.48 dB
     - dropped: S11 falls to -8.2 dB at ff_cold with the wider CS, and the other two gain under 0.03 dB

The remaining gap is about 0.4 dB at both frequencies. Rcg and Rcs cannot grow, because the CG and cascode headroom at ss_hot_rclow sets their drops, and the CS cannot grow without breaking the 0.9 pF input budget. The power limit leaves 1.4 mW at tt. Both rows stay pending with these best figures.
