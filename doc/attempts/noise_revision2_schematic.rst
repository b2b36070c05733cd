==============================================
Gumbal Noise Attempts on Revision 2, Schematic
==============================================

1. Circuit
==========

Revision 2 cascodes the CG, with the cascode gate at VDD, holds RFIN with a replica in gumbal_bias and raises the CG load. The stack then reads VDD = Vgs(cascode) + Vds(CG) + Vds(sink) + I R_sink, independent of R_cg, and R_cg is bounded only by the cascode's own margin. Attempts 1 to 3 used that room for R_cg and the sink resistor, while the bias core of the first cut (strong-inversion nfets, L = 0.5 um mirror pfets) stayed in place. Each attempt changed the following.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Attempt
     - Change
   * - 1
     - R_cg 320 ohm, CG and cascode 130 um, sink 100 um on 280 ohm, 43 fF equaliser on the CG drain
   * - 2
     - CG and sink 200 um, sink on 200 ohm, R_cg 300 ohm, R_cs 120 ohm, equaliser on the CS drain
   * - 3
     - cascode 120 um, R_cg 240 ohm, R_cs 107 ohm (n = 2.25), R_sink 155 ohm, 200 fF equaliser on the CS drain, 30 ohm degeneration units, doubled trim switches

2. Noise figure
===============

The figures below are NF at 0.9 and 2.45 GHz at code 8 from the noise bench, run after each change on the schematic with estimated wire loads. The limits are 4.5 dB and 5.0 dB. No ss_cold figure is recorded for attempts 1 to 3.

.. list-table::
   :header-rows: 1
   :widths: 12 18 16 18 18 18

   * - Attempt
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - 1
     - 3.88 / 4.76 dB
     - none recorded
     - 4.58 / 5.59 dB
     - 4.76 / 5.73 dB
     - 4.65 / 5.92 dB
   * - 2
     - 4.02 / 4.84 dB
     - none recorded
     - 4.70 / 5.74 dB
     - 4.88 / 5.86 dB
     - 4.73 / 5.99 dB
   * - 3
     - 4.37 / 4.98 dB
     - none recorded
     - 5.14 / 5.88 dB
     - 5.28 / 6.00 dB
     - 5.00 / 6.00 dB

Each attempt meets both rows at tt and misses both at the three hot lock corners. Attempt 1 is the quietest circuit recorded on revision 2.

3. Rows broken on the way
=========================

The figures in this section are from single bench runs on the schematic, as given in design notes sections 4 and 5. Those of attempt 3 come from the version of the design notes in which attempt 3 was the kept circuit (commit 75994ac).

Attempt 1 left a 27 degree phase error at 2.45 GHz, with the cascode drain capacitance and R_cg making the CG path the slower one. The CG sink was 47 mV short of saturation, the CG gate replica pfet kept 0 mV above its Vdsat of 0.154 V at ss_hot_rclow, and code 8 was unbalanced by 2.2 dB.

Moving the 43 fF equaliser to the CS drain, as attempt 2 did, still left 20 degrees of phase error with R_cg at 320 ohm. With R_sink and R_x both at 200 ohm, the sink kept 67 mV at ss_cold and the CG 132 mV at ss_hot_rclow, against 100 mV. R_cs of 120 ohm left the CS cascode 70 mV above Vdsat at ss_hot_rclow, and the 200 um sink at L = 0.25 um put about 100 fF of drain junction and overlap on RFIN. With R_cg at 300 ohm, n at 2.5 and 39 ohm units, the untrimmed imbalance ran from -0.7 dB at ss_cold to +2.2 dB at ff_hot_rclow, more than the trim could reach.

Attempt 3 met every other binding row at every lock corner on the schematic, with the phase error under 1.5 degrees, but at thin margins. The code 8 imbalance ran from -0.74 to +1.25 dB over the lock corners, the smallest device margins were 103 mV (sink at ss_cold, CG at ss_hot_rclow) and the CS cascode kept 155 mV at ss_hot_rclow. With the first bias core, RFIN moved 93 mV at tt from 1.62 to 1.98 V and the CG lost gm at the ff corners (Rin 67 ohm at ff_hot_rchigh), which attempt 4 addressed (doc/attempts/noise_revision2_extracted.rst). Lowering R_sink to 155 ohm cost 0.05 in F - 1.

4. Blocking term
================

The budget at tt and 0.9 GHz for attempt 3 was recomputed from the noise bench's device contributions on the schematic (commit 75994ac), and is compared below with the plan.

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Source
     - Plan budget (F - 1)
     - Attempt 3 (F - 1)
   * - CS device
     - 0.45
     - 0.74
   * - Loads R_cg and R_cs
     - 0.20
     - 0.30
   * - CG sink and its resistor
     - 0.18
     - 0.30
   * - Followers and their sinks
     - 0.19
     - 0.22
   * - Degeneration and switches
     - 0.06
     - 0.10
   * - CG residual and cascode
     - 0.08
     - 0.04
   * - Total
     - 1.16
     - 1.73

The three attempts moved only the resistor terms, and the noise that attempt 1 saved with a 320 ohm R_cg and a 280 ohm sink resistor was taken back by the phase row, the sink and replica headroom and the trim reach. R_cg came down to 240 ohm for phase and balance, and the stack at ss_hot_rclow leaves 155 ohm for R_sink. The CS device, the largest term, was not touched, because a wider CS breaks the S11 row at ff_hot_rchigh and more current breaks the CS headroom at ss_hot_rclow. At 85 C the device noise rises by a factor of about 1.2 while the source stays at 290 K, which leaves attempt 3 at 5.00 to 5.28 dB at 0.9 GHz and 5.88 to 6.00 dB at 2.45 GHz at the hot lock corners.
