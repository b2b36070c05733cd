===================
Gumbal Design Notes
===================

1. Scope
========

Each note below is a design failure met while the LNA was built, with its cause and the fix. Sections 2 and 3 cover the first cut, sections 4 and 5 revision 2 of the input stage, section 6 revision 3 of the trim range, section 7 the crossings, section 8 the behavioural model, section 9 the interdigitated core, section 10 the calibration front end and section 11 revision 4 of the trim, phase and range together. Figures are from the schematic at the corner named, from single bench runs, unless a sign-off run or the extracted core is named. Sections 5 to 7 name the run of each table.

2. First cut failures and fixes
===============================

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

3. First cut noise figure at the hot corners
============================================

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

The remaining gap is about 0.4 dB at both frequencies. Rcg and Rcs cannot grow, because the CG and cascode headroom at ss_hot_rclow sets their drops, and the CS cannot grow without breaking the 0.9 pF input budget. The power limit leaves 1.4 mW at tt. Both rows stay pending with these best figures. The first cut's noise attempts, its sign-off figures at the earlier corner set and the two lock corners that have no first-cut figure are collected in doc/attempts/noise_first_cut.rst.

4. Revision 2 failures and fixes
================================

Revision 2 cascodes the CG, holds RFIN with a replica in gumbal_bias and raises the CG load. The notes below were met on the way to the sized circuit, in the order they were found.

4.1 Cascode gate at VDD sets the stack
--------------------------------------

A cascode gate above the CG gate replica needs more than VDD at 1.62 V, because the cascode carries its threshold plus body effect (0.84 to 0.90 V). The cascode gate is therefore driven to VDD through the enable buffer and a 120 kohm filter. The stack then reads VDD = Vgs(cascode) + Vds(CG) + Vds(sink) + I R_sink, independent of R_cg, and R_cg is bounded only by the cascode's own margin, Vgs(cascode) - I R_cg.

4.2 CG gate replica pfet without headroom
-----------------------------------------

The first replica fed the one-finger CG copy from a pfet of the constant-gm mirror. At ss_hot_rclow the CG gate sat at 1.45 V and that pfet kept 0 mV above Vdsat (0.154 V at the mirror density). The pfet now copies a second pfet diode that runs at a quarter of the mirror density (XMlowp, fed by a core copy XMlown). Its margin at ss_hot_rclow is now 175 mV, against the 150 mV bound.

4.3 Sink margin against CG margin
---------------------------------

RFREF is I (R_sink + R_x) on one resistor, so the sink's Vds above its resistor drop scales with I R, while the 0.1 V margin does not. With R_sink = 200 ohm and R_x = 200 ohm the sink kept 67 mV at ss_cold and the CG 132 mV at ss_hot_rclow, and raising R_x moves both together. R_sink was lowered to 155 ohm with RFREF unchanged, which gives the sink 35 mV more at ss_cold and leaves the CG as it was, at a cost of 0.05 in F - 1 from the sink.

4.4 CG path slower than the CS path
-----------------------------------

With the cascode and a 320 ohm R_cg, the CG path lagged the CS path by 27 degrees at 2.45 GHz, and moving the 43 fF equaliser from the CG drain to the CS drain still left 20 degrees. The cascode drain capacitance and R_cg set most of the CG path delay. The cascode was narrowed from 200 to 120 um, R_cg lowered to 240 ohm and the equaliser on the CS drain raised to 200 fF. The phase error at the chosen code is now 2.0 degrees or less at every lock corner.

4.5 Balance spread over the corners
-----------------------------------

The constant-gm bias holds the CG gm near 1/R, so the CG gm rises about 14 percent at low R. The CS runs in strong inversion near velocity saturation and its degenerated gm hardly follows, so the untrimmed imbalance moved from -0.7 dB at ss_cold to +2.2 dB at ff_hot_rclow, more than the trim could reach. Four changes brought the code 8 imbalance to within 0.80 dB at the lock corners on the extracted core: R_cg lowered from 300 to 240 ohm, n lowered from 2.5 to 2.14 (seven and fifteen 1.68 kohm units), the degeneration unit lowered from 39 ohm to 34 ohm with its contact heads (section 4.9) with seven of them in the fixed branch (section 4.13), and the trim switches doubled, so that their on-resistance stays near a quarter of each branch at 85 C and the trim keeps its reach.

4.6 CS headroom with a larger R_cs
----------------------------------

R_cs of 120 ohm left the CS cascode 70 mV above Vdsat at ss_hot_rclow with the first bias core. At 112 ohm, after the bias change of 4.7, it keeps 190 mV there. A longer CS cascode (L = 0.25 um) was tried for output resistance and raised the cascode's Vgs, which lost more at ss_hot_rclow than it gained at ff_hot_rclow, so it was not kept.

4.7 Bias current against supply and process
-------------------------------------------

The constant-gm core of the first cut ran its nfets in strong inversion and its mirror pfets at L = 0.5 um. RFIN then moved 93 mV at tt from 1.62 to 1.98 V, because every pfet copy and the core's own mirror changed their ratios through channel-length modulation, and the CG, which runs near weak inversion, lost gm at the ff corners, where the core's strong-inversion current falls with mobility (Rin 67 ohm at ff_hot_rchigh). The core nfets now run near weak inversion at L = 8 um (drain-induced threshold shift would otherwise move the 55 mV across Rcore), every mirror pfet is L = 2 um, and the start-up sense device is ten times wider, because with NBIAS near the threshold the old one left the kick on (KICK at 0.66 V). RFIN now moves 44 mV at tt over the supply range. The CG current was then raised 9 percent, with the sink and CG copies narrowed to 4.6 um, which took S11 at ff_hot_rchigh from -8.08 to -8.40 dB and left the CG 108 mV above Vdsat at ss_hot_rclow with the core extracted.

4.8 Sink capacitance at RFIN
----------------------------

The 200 um, 0.25 um sink put about 100 fF of drain junction and overlap on RFIN. A 100 um sink at L = 0.15 um has the same W/L, so the same Vdsat, from half the capacitance, and its 155 ohm source resistor keeps its output resistance near 3 kohm. S11 at ff_hot_rchigh rose from -8.40 to -8.74 dB on the schematic, and NF at 2.45 GHz fell by 0.15 dB at tt.

4.9 Poly resistor contact heads
-------------------------------

The kit's res_generic_po model holds the body alone, and Magic's capacitance extraction keeps the drawn body, so neither view saw the 152 ohm poly contacts at each end. Magic's resistance extraction of the drawn core showed 9 ohm at each end of a 6 um degeneration unit, 38 ohm at each end of a 1.5 um load unit and, with the sink resistor first drawn as four parts in series, 110 ohm of heads on a 155 ohm resistor. With the heads added to the schematic, the code 8 degeneration rose by 70 percent and the imbalance at ff_hot_rclow came to 1.03 dB at code 15. Every res_generic_po now carries its two heads in the model's r parameter, 152 ohm a contact and floor(w/0.34) contacts an end, with l cut to keep each total. The degeneration unit is 16 ohm of body and 18 ohm of heads, the sink resistor is drawn as one part, and layout/extracted.tcl adds the same heads to the extracted netlist. A whole-LNA run on Magic's resistance extraction was tried instead and did not finish the trim search within 600 s.

4.10 Extracted fingers
----------------------

Magic writes each transistor finger as its own instance, 490 in the core, and the transient bench then took over 13 CPU minutes a corner without finishing. layout/extracted.tcl merges the fingers of each device into one instance with nf fingers and the summed junction areas, and keeps every wiring capacitance, so that the whole extracted run takes about 4 minutes.

4.11 Followers at 2 mA
----------------------

With the core extracted, NF at 2.45 GHz at tt came to 5.00 dB against the 5.0 dB limit. The followers add a third as much as the CS device at 2.45 GHz, so their current was raised from 1.7 to 2.0 mA each (gm from 20 to 24 mS), above the plan's 1.7 mA. NF at 2.45 GHz at tt fell to 4.95 dB and the power at tt rose to 22.4 mW, against 24 mW.

4.12 Stale probe in the headroom bench
--------------------------------------

The headroom bench reads the core devices from probe copies, because their names change when the core is extracted. After the sink change of 4.8 the sink probe still had the 200 um, 0.25 um sizes, and a sign-off run reported 106 mV for the sink at ss_cold from the wrong device. tests/test_headroom.py compares every probe with lna/gumbal_core.spice and failed on it. The probe was corrected and the headroom figures in this document and in README.md come from the corrected bench (121 mV for the sink at ss_cold).

4.13 Trim steps at the low codes
--------------------------------

With six fixed units of 34 ohm, the step from code 0 to 1 came to 0.37 dB at tt with the core extracted, over the 0.35 dB bound. A seventh fixed unit brings it to 0.29 dB and moves 0.1 dB of CS-path gain up at code 8, which the hot corners need. It also moves the balance point at tt from code 6 to code 5 and shortens the span below it (section 6).

4.14 Cascoded copy in the input-level replica
---------------------------------------------

RFIN moves 44 mV at tt from 1.62 to 1.98 V, more than the 4.6 percent that the bias current moves, because the core CG sees its drain follow VDD through the cascode while the diode-connected copy in the replica does not. A cascode copy with its gate at VDD was placed on the replica's CG copy, so that both see the same drain voltage, and RFIN then moved 27 mV. At 1.98 V, however, that cascode copy has its drain at the CG gate (about 1.3 V) and its source near VDD less its Vgs, and it kept -17 mV above Vdsat at ff, 1.98 V, -20 C, high R and C and 18 mV at the same corner with low R and C. The change was taken back, and RFIN's supply dependence stays listed in signoff/pending (bias_supply). A later run by hand at tt with the core extracted split the 44 mV. From 1.62 to 1.98 V the constant-gm core copy moved from 9.44 to 9.91 uA (5.0 percent) and the replica pfet from 27.9 to 29.6 uA, which moved RFREF by 26 mV, and the CG's drain-induced threshold shift gave the remaining 18 mV. Part of that 5.0 percent comes from the core itself, whose resistor-side nfets see their drain-source voltage follow VDD, where a 2 mV threshold shift is 3 to 4 percent of the 55 mV across Rcore, and part from the copy's own drain (note 4.16). Cascoding the core would take most of the 26 mV and leave the CG's 18 mV, which note 4.15 tried.

4.15 Cascoded constant-gm core, not kept
----------------------------------------

The core nfets and their copy XMlown were put under nfet cascodes whose gate came from a pfet mirror of PBIAS into a diode and a resistor, so that their drains stayed near 0.25 V whatever VDD. The runs were made by hand and with ``signoff sim`` (headroom with ``--at vdd=1.62,1.98``, startup) with the core extracted, and one whole sign-off run. The core current then moved 0.9 percent at tt over the supply range, and RFIN moved 19 to 41 mV (26 mV at tt) against 38 to 58 mV, with the rest from the CG's drain-induced threshold shift. A cascode on the mirror pfet that feeds NBIAS as well held the core within 0.3 percent, but its gate needed more than the 0.43 V that PBIAS leaves at ss_cold and 1.62 V. Three failures followed. With the gate diode at the cascode's density, the supply ramp left the K-side nfets in triode and start-up took 5.8 to 9.9 us at the lock corners. A diode at ten times the density fixed that, but the 20 pF of gate on three L = 8 cascodes slowed start-up to 3.2 us at ss, 1.62 V, 85 C, high R and C. With L = 1 cascodes start-up came back to 1.8 to 2.5 us, but the core nfets and the K-side cascode share the 0.43 V under PBIAS, and no resistor value left both 100 mV at ss_cold and at ss, 1.62 V, -20 C, low R and C (98 mV for XMcore2 at ss_cold at the last value tried). The change was taken back. Making it work needs more room under PBIAS at 1.62 V, for example core pfets at a lower density, which changes every mirror of the bias cell.

4.16 Supply dependence of the replica chain
-------------------------------------------

The split of note 4.14 was refined by hand at tt with ``signoff sim ... headroom --at vdd=1.62,1.98`` (core extracted) and the branch currents of the bias cell printed. From 1.62 to 1.98 V the core's diode side moved 3.0 percent and its resistor side 2.6 percent, the copy XMlown 5.0 percent, because its drain follows VDD through PBLOW, and the replica pfet XMcgp 5.8 percent. Of the 26 mV on RFREF, the core therefore gives about 13 mV, XMlown's own drain about 9 mV and XMcgp about 4 mV. Longer devices did not help. Core pfets at L = 8 um moved RFREF 34 mV, and core nfets with XMlown at L = 16 um moved it 38 mV.

A cascode on XMlown alone, with its gate on CASREF, was the third attempt. At 20 um and L = 1 um it put XMlown's drain at 0.44 to 0.48 V, but PBLOW is only 0.50 V at ss_cold and 1.62 V, which left the cascode 6 mV above Vdsat. At 1 um and L = 2 um the drain came down to 0.18 V, RFREF then moved 18 mV and RFIN 35 mV at tt, but the smallest margin at 1.62 V fell to 54 mV at tt, 40 mV at ss_cold, 56 mV at ff_hot_rclow and 11 mV at ss_hot_rclow, against 100 mV. The change was not kept.

Every remedy that takes most of the 44 mV cascodes the core and its copies, and needs room under PBIAS and PBLOW at 1.62 V. With every mirror pfet on PBIAS at four times its width, PBIAS at ss_cold rose only from 0.43 to 0.50 V. The same mirrors as pfet_01v8_lvt put it at 0.88 V, but the plan keeps pfet_01v8 in the bias mirrors. The CG's own 18 mV would stay with either, because the replica's CG copy cannot share the CG's drain voltage at 1.98 V (note 4.14). RFIN's supply dependence was listed in signoff/pending after these three attempts (notes 4.14 to 4.16). It was closed with revision 3, because the headroom rows hold at both supply ends at every lock corner and crossing (doc/design_review.rst, R17).

5. Revision 2 noise figure attempts
===================================

The noise rows were run at every lock corner after each change, attempts 1 to 3 on the schematic with estimated wire loads and attempt 4 with the core extracted (``signoff run signoff/gumbal.toml``). The table gives NF at 0.9 and 2.45 GHz from the noise bench at code 8.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Attempt
     - tt
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - 1. R_cg 320 ohm, CG and cascode 130 um, sink 100 um on 280 ohm, equaliser on the CG drain
     - 3.88 / 4.76 dB
     - 4.58 / 5.59 dB
     - 4.76 / 5.73 dB
     - 4.65 / 5.92 dB
   * - 2. CG and sink 200 um, sink on 200 ohm, R_cg 300 ohm, R_cs 120 ohm, equaliser on the CS drain
     - 4.02 / 4.84 dB
     - 4.70 / 5.74 dB
     - 4.88 / 5.86 dB
     - 4.73 / 5.99 dB
   * - 3. Cascode 120 um, R_cg 240 ohm, R_cs 107 ohm, R_sink 155 ohm, 30 ohm degeneration units, doubled switches
     - 4.37 / 4.98 dB
     - 5.14 / 5.88 dB
     - 5.28 / 6.00 dB
     - 5.00 / 6.00 dB
   * - 4. Kept, extracted: weak-inversion bias core, L = 2 um mirrors, CG current up 9 percent, sink 100 um at L = 0.15 um, n = 2.14, 34 ohm units with heads, seven fixed units, followers at 2 mA
     - 4.37 / 4.95 dB
     - 5.13 / 5.88 dB
     - 5.31 / 6.08 dB
     - 4.95 / 5.95 dB

Attempt 1 had the lowest noise, with a 27 degree phase error, the CG sink 47 mV short of saturation, the CG replica pfet 0 mV above Vdsat at ss_hot_rclow, and code 8 unbalanced by 2.2 dB. Attempts 2 to 4 traded noise for headroom, phase, balance and match, and attempt 4 meets every other binding row at every lock corner with the core extracted. The budget at tt and 0.9 GHz, recomputed from the noise bench's device contributions of attempt 4 on the schematic, is the following.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Source
     - Budget (F - 1)
     - Attempt 4 (F - 1)
   * - CS device
     - 0.45
     - 0.76
   * - Loads R_cg and R_cs
     - 0.20
     - 0.30
   * - CG sink and its resistor
     - 0.18
     - 0.29
   * - Followers and their sinks
     - 0.19
     - 0.21
   * - Degeneration and switches
     - 0.06
     - 0.11
   * - CG residual and cascodes
     - 0.08
     - 0.05
   * - Total
     - 1.16
     - 1.72

The term that blocks the rows is the CS device. Its F - 1 is near twice gamma/(gm Rs), with gamma near 1.45 plus flicker, at 74 mS, and gm cannot grow, because a wider CS breaks the S11 row at ff_hot_rchigh (-8.39 dB extracted) and more current breaks the CS headroom at ss_hot_rclow. The sink and its resistor are the second term, because the stack at ss_hot_rclow leaves 155 ohm for R_sink. At 85 C device noise rises by about 1.2 while the source stays at 290 K, which takes NF to 4.95 to 5.31 dB at 0.9 GHz and 5.88 to 6.08 dB at 2.45 GHz at the hot lock corners. Both noise rows stay pending with these figures. Closing them needs a change of architecture or of the power and input-capacitance budgets, for example a CS in moderate inversion behind a lower-capacitance input, which is outside the widths and currents tried here. Attempts 1 to 3 are recorded in doc/attempts/noise_revision2_schematic.rst, and attempt 4, with its figures at the five lock corners, the F - 1 breakdown of the extracted core and the figures after revision 3 of the trim range, in doc/attempts/noise_revision2_extracted.rst.

6. Trim range
=============

Revision 2 chose code 5 at tt and code 15, the end of the range, at ss_hot_rclow, ff_hot_rclow, ff_hot_rchigh and at both ff, 1.98 V, -20 C crossings, and at ff_hot_rclow every one of 30 mismatch samples chose code 15 (worst 0.66 dB after trim). Revision 3 sizes the range at the worst corner. The notes below were met on the way, in the order they were found, and the figures are from the trim search with the core extracted unless the schematic is named.

6.1 CS current over the codes
-----------------------------

The CS replica of revision 2 carried the code 8 network, so the CS current followed the code. On the schematic it moved by 15 to 19 percent over the codes at the lock corners, against the 10 percent that the range may move it, before any widening. The replica now copies the whole degeneration at 1:40 with its own switches on the TRIM pins, so the CS gate follows the code and the current does not. The headroom bench reads the CS current at codes 8, 0 and 15, and the project's row cs_current_codes holds the spread to 10 percent (2.7 percent at worst at the lock corners, 8.3 percent at ff, 1.98 V, -20 C, low R and C). With the current held, the trim lost the gain that the current had added, and the span at tt fell from 2.1 to 1.6 dB on the schematic.

6.2 Reach of the high codes
---------------------------

A conductance-binary trim changes the CS-path gain as 1/(A + R(code)), where A is 1/(gm + gmb) and the network R falls as 1/(G0 + code Gu). From code 8 to code 14.5 the conductance grows at most by 14.5/8, so with R near 2.5 ohm against A near 10 ohm the high codes reach only 0.4 to 0.8 dB above code 8, whatever the sizes. A grid of unit values (12 to 44 ohm), fixed branches of two to seven units and switches of 60 to 360 um a unit weight, run on the schematic, found no point that reached both the tt mismatch samples below and the ff_hot_rclow samples above with steps under 0.75 dB. Four fixed units of the same 34 ohm resistor and switches of 120 um a unit weight came closest. The step from code 0 to 1 is then 0.63 dB at tt, under the 0.75 dB bound, and the doubled switches halve their share of each branch resistance. The remaining reach came from the notes below.

6.3 Load ratio and noise
------------------------

Lowering n moves the balance points of the fast corners down into the range. R_cs at fourteen 1.68 kohm units (120 ohm) was the most that the CS cascode allows at ss_hot_rclow (111 mV). A lower R_cg of 224 ohm, tried next, gave the range what it needed, but raised NF at tt by 0.10 dB on the extracted core (4.52 dB at 0.9 GHz), so it was not kept. The loads are now half-width 3.36 kohm units, fourteen for R_cg (240 ohm) and twenty-eight for R_cs (120 ohm), which keeps R_cg and lets n move in steps of a twenty-eighth.

6.4 Phase error at the low codes
--------------------------------

With the equaliser cut from 10 by 10 um (200 fF) to 5 by 5 um to raise the CS gain at 2.45 GHz, the phase error at the chosen code reached 10.3 deg at tt and 12.5 deg at ss_cold. At the low codes the junction and overlap capacitance of the off switches (an estimated 0.6 pF on the weight-8 segment) bypasses part of the degeneration at 2.45 GHz, so the CS path leads. The 200 fF equaliser took the phase error back under 2.5 deg but put ff_hot_rclow and ff, 1.98 V, -20 C, low R and C at code 15 again. The CS cascode now has the width of the CS (320 um). At the fast corners the CS output resistance falls to about 65 ohm (ff, 1.98 V, -20 C, low R and C, schematic operating point), against about 13 ohm into the 240 um cascode's source, so the CS lost an estimated 17 percent of its signal current there against 8 percent at tt. The wider cascode raises the CS gain most where the range needs it. With it the equaliser is 6 by 6 um (about 80 fF), and the phase error is 7.2 deg at worst at the lock corners and 6.9 deg in the mismatch runs. A 400 um cascode lowered the CS gain at 2.45 GHz and was not kept.

6.5 Sink replica mismatch
-------------------------

With R_cg at 224 ohm and an 8.5 by 8.5 um equaliser, the mismatch samples at ff_hot_rclow spread over codes 5 to 15, and a sample chose code 15. With an 8 by 8 um equaliser, where they spread over codes 5 to 12, a sink replica of four times the width and current narrowed the spread to codes 4 to 7, and a CS replica of four times its size left it at codes 5 to 12, so the one-finger 2.2 um copy of the CG sink set most of the sample spread. It also sat at another threshold than the sink's 5 um fingers, so the CG current drifted against the CS over the corners. The replica is now two 5 um fingers (1:10 of the sink) at 120 uA on 1.82 kohm, which keeps the sink near 1.15 mA at tt. At the same sizes the samples at ff_hot_rclow then chose codes 5 to 9, and ff, 1.98 V, -20 C, low R and C moved from code 11 to code 6. The replica adds 0.15 mW at tt. Start-up takes 3.26 us at worst (ss_cold) against 2.57 us in revision 2, inside the 5 us row and above the 3 us aim of the plan.

6.6 Codes and steps
-------------------

The trim search chose the codes below in ``signoff run signoff/gumbal.toml`` at the lock corners and in both locked mismatch runs, and in ``make crossings`` at the six crossings, all with the core extracted. ``make trim-codes`` prints the same table from those runs.

.. list-table::
   :header-rows: 1
   :widths: 34 12 16 20 18

   * - Runs
     - Codes
     - Spare codes below and above
     - Code 8 imbalance, largest
     - Imbalance at the chosen code, largest
   * - Lock corners
     - 2 to 10
     - 2, 5
     - 1.39 dB (ss_cold)
     - 0.08 dB (tt)
   * - 30 mismatch samples at tt
     - 2 to 4
     - 2, 11
     - 1.50 dB
     - 0.18 dB
   * - 30 mismatch samples at ff_hot_rclow
     - 7 to 13
     - 7, 2
     - 0.43 dB
     - 0.06 dB
   * - Six crossings
     - 2 to 7
     - 2, 8
     - 1.47 dB (tt, 1.98 V, -20 C)
     - 0.09 dB (ss, 1.62 V, 85 C, high R and C)

Over all 71 runs the lowest code is 2 and the highest 13, so two codes stay spare at each end. The largest step between neighbouring codes is 0.63 dB at tt and 0.56 dB at ff_hot_rclow (trim_step row), 0.69 dB at ff, 1.98 V, -20 C, high R and C, and 0.71 dB in one tt mismatch sample. The steps fall from about 0.63 dB at code 0 to 0.06 dB at code 15, so the middle of the chosen codes (7.5) lies at code 8 while, in dB, code 8 sits 0.6 dB above the middle of the code 8 imbalances of the corners (-1.47 to +0.20 dB, OUTP over OUTN). The mismatch spread covers few codes at the low end and many at the high end for the same reason. The CS current moves by 2.7 percent at worst over the codes at the lock corners, and the headroom rows hold at codes 0 and 15 at every lock corner (106 mV at worst, the CS at code 0 at ss_cold, and 107 mV for the CG at ss_hot_rclow).

7. Crossings
============

The ac, noise, trim, startup and headroom benches were run once at the six crossings with the core extracted, by ``make crossings`` (scripts/crossings.toml, which signoff runs with ngbehavior=hsa in its .spiceinit). The table gives the figures. NF is at code 8, imbalance and phase error at the chosen code, and the margins are the smallest device margin and that of the CG gate replica pfet.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 12 12 14 12 11 14

   * - Crossing
     - Gain (dB)
     - S11 (dB)
     - NF 0.9 GHz (dB)
     - NF 2.45 GHz (dB)
     - Code, imbalance
     - Phase error (deg)
     - Start-up (us)
     - Margins (mV)
   * - ss, 1.62 V, 85 C, high R and C
     - 15.45
     - -9.00
     - 4.82
     - 5.84
     - 4, 0.01 dB
     - 6.0
     - 3.30
     - 126, 221
   * - ff, 1.98 V, -20 C, low R and C
     - 15.83
     - -9.79
     - 4.10
     - 4.32
     - 6, 0.09 dB
     - 8.2
     - 2.34
     - 128, 739
   * - ff, 1.98 V, -20 C, high R and C
     - 15.98
     - -9.45
     - 3.72
     - 4.09
     - 3, 0.10 dB
     - 9.4
     - 3.21
     - 132, 774
   * - ss, 1.62 V, -20 C, low R and C
     - 15.62
     - -9.58
     - 4.23
     - 4.77
     - 5, 0.03 dB
     - 6.7
     - 2.34
     - 101, 321
   * - tt, 1.62 V, 85 C
     - 15.35
     - -9.24
     - 4.95
     - 5.78
     - 4, 0.05 dB
     - 5.3
     - 2.80
     - 122, 230
   * - tt, 1.98 V, -20 C
     - 16.11
     - -9.48
     - 3.95
     - 4.39
     - 2, 0.02 dB
     - 7.8
     - 2.82
     - 116, 701

The table comes from ``make crossings`` on the revision 3 circuit with the CG and CS drawn as interdigitated units (section 9), which also runs the model bench (datasheet, section 10.5). The noise rows are missed at ss, 1.62 V, 85 C, high R and C (4.82 and 5.84 dB) and at tt, 1.62 V, 85 C (4.95 and 5.78 dB), for the reasons of section 5. The chosen codes run from 2 to 6 and every step is 0.70 dB or less (section 6). The phase error is 9.4 deg at ff, 1.98 V, -20 C, high R and C, within its 10 deg row but 1.6 deg above the two-row core, because the CG path carries the extra CGMID capacitance of section 9.2. The smallest device margin is 101 mV (ss, 1.62 V, -20 C, low R and C), and the CS current moves by 8.3 percent over the codes at ff, 1.98 V, -20 C, low R and C. Every other row is met at every crossing.

8. Model
========

The notes below were met while the behavioural model and its bench were built. Figures are from the model bench at tt with the core extracted, run by ``signoff sim signoff/gumbal.toml model`` or by model/bench.tcl on the same netlists.

8.1 Complex pole pair on the OUTP path
--------------------------------------

A first fit of two poles and a zero over 0.3 to 6 GHz gave the OUTP path a complex pole pair near 4.4 GHz, which the model's drain and follower poles cannot hold, and a one-pole fit of the drain and of the follower apart left 4.4 degrees of phase error at 2.5 GHz. Below 0.4 GHz the follower coupling adds phase lead. The fit band is now 0.4 to 4.0 GHz, the poles come from the magnitude, the delay from the phase left after them, and a pair whose magnitude gives no two real poles is fitted as a double pole. On OUTP at tt, codes 0 to 5 take the double pole (4.74 to 4.77 GHz) and codes 6 to 15 two real poles. The gain error at 2.45 GHz is 0.0006 dB at tt and 0.014 dB at worst (ss_hot_rclow, code 0).

8.2 Noise plot of a one-point analysis
--------------------------------------

The model bench runs .noise after sixteen AC analyses in one deck, and ``setplot noise1`` then failed, because ngspice numbers the plots on from the earlier analyses (noise16 here). With one frequency point no integrated-noise plot is made, so the spectral plot stays current. The bench now reads the current plot and checks that its name is "Noise Spectral Density Curves", as it checks each AC plot.

8.3 Sweep script and Icarus's last line
---------------------------------------

The first ``make model-sweeps`` failed at every corner, because it took the last line of vvp's output as the testbench verdict, and Icarus prints a "$finish called" line after "tb: PASS". The script now looks for the PASS line among the others and still fails when it is missing.

8.4 Planted fault on R_cg
-------------------------

tests/faults/rcg_units.patch draws and netlists R_cg with six units instead of seven, so LVS still passes. A first choice swapped the CS gate and CS cascode bias lines at the core instance, which dropped the CS-path gain at 2.45 GHz from 12.6 to -16.0 dB at tt. That failed the gain row at ff_hot_rclow (8.62 dB) but left the OUTN path with no low-pass response, so the model bench stopped instead of fitting it, and the fault did not move a model figure. R_cs with seventeen units instead of fifteen was tried next and left the trimmed imbalance at 0.87 dB at ff_hot_rclow, inside the row. With six R_cg units the trim search leaves 1.20 dB at ff_hot_rclow, so the imbalance row fails, and at tt the model's OUTP gain at code 8 moves from +3.854 to +4.464 (+1.27 dB), its drain pole from 4.58 to 3.67 GHz and its 1 dB point from -10.36 to -10.61 dBm.

The wider range of revision 3 balances a one-unit slip of R_cg, so the fault was redrawn for the half-width units of section 6.3 as the slip that they invite: R_cg keeps the seven units of revision 2, 480 ohm in place of 240 ohm. On a patched copy at tt the trim search then ends at code 15 with 1.22 dB left, and the model's OUTP gain at code 8 moves from +3.84 to +7.34, its drain pole from 4.10 to 1.98 GHz and its 1 dB point from -10.46 to -13.38 dBm (``signoff sim`` of the trim and model benches on the copy, core extracted).

9. Interdigitated CG and CS
===========================

The CG and the CS were first drawn as two rows side by side, each with its cascode above it, so a gradient across the core moved gm_cs against gm_cg. They now share one row of 40 um units in eight 5 um fingers, five CG units and eight CS units in the order S G S G SS G SS G S G S, with a diffusion break between the units of different devices and a dummy at each end. The cascodes share the row above in the same order. The figures below come from ``signoff sim`` and ``signoff run signoff/gumbal.toml`` with the core extracted, against the last run of the two-row core.

9.1 CG cascode in 3 um fingers
------------------------------

The first cut gave each CG cascode unit eight 3 um fingers (120 um over five units), so that its gate straps fell where those of the CG unit below lie. The 3 um fingers fall in another model bin than the 5 um ones. At ss_cold the phase error rose from 7.22 to 9.32 deg against a limit of 10, and with the old 5 um device put back into the same extracted netlist it was 7.71 deg, with 0.2 dB more CG-path gain at 2.45 GHz and code 8. Each CG cascode unit is now six 4 um fingers with its straps on the end fingers (layout/gumbal_core.tcl, straps "outer"), which keeps the strap positions of the unit below and gave 8.64 deg at ss_cold.

9.2 What the pattern costs
--------------------------

Every locked row still holds, apart from the two noise rows that were already out of reach. The figures move as follows (X, code 8 unless the chosen code is named).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure, two rows then one row
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - Gain (dB)
     - 15.96, 15.74
     - 15.84, 15.58
     - 15.71, 15.47
     - 13.70, 13.57
     - 13.73, 13.54
   * - NF at 0.9 GHz (dB)
     - 4.42, 4.44
     - 3.86, 3.88
     - 5.16, 5.18
     - 5.36, 5.38
     - 4.99, 5.02
   * - NF at 2.45 GHz (dB)
     - 4.97, 5.06
     - 4.50, 4.60
     - 5.89, 6.00
     - 6.11, 6.21
     - 5.94, 6.05
   * - S11 (dB)
     - -9.67, -9.37
     - -9.27, -8.96
     - -9.82, -9.51
     - -9.17, -8.96
     - -8.36, -8.18
   * - Imbalance at code 8, OUTP over OUTN (dB)
     - -1.17, -1.22
     - -1.39, -1.50
     - +0.20, +0.15
     - +0.11, +0.23
     - -0.65, -0.57
   * - Phase error at the chosen code (deg)
     - 5.70, 6.67
     - 7.22, 8.66
     - 2.79, 3.88
     - 4.32, 4.69
     - 4.65, 5.11
   * - Chosen code
     - 3, 3
     - 2, 2
     - 10, 9
     - 9, 10
     - 4, 5

Gain falls by 0.13 to 0.26 dB, S11 rises by 0.18 to 0.31 dB and NF at 2.45 GHz by 0.09 to 0.12 dB. The cause is capacitance that the interleaving adds, read from the extracted netlist. Every line that joins the units of one device crosses the units of the other, and every unit carries its own gate straps and drops. The wiring capacitance rises by 25 fF at CGMID (79 to 104 fF), 37 fF at CASSRC, 22 fF at CSGATE, 11 fF at CSOUT, 9 fF at RFIN and 5 fF at CGOUT. The breaks give each device one source strip more for each run, so the CG source junction at RFIN grows from 34.5 to 40.3 um2 (perimeter 224 to 266 um) and the CS source junction at CSSRC from 54.3 to 61.5 um2. CSGATE loads RFIN through the 5 pF block, so RFIN carries about 35 to 40 fF more in all, which sets the S11 and noise moves. CGMID sits at about 40 ohm, the CG cascode's 1/gm, so its 25 fF delays the CG path and the phase error rises by 0.4 to 1.4 deg, most at the slow corners. The code 8 imbalance moves by -0.11 to +0.12 dB because the two paths lose different amounts at each corner, and the chosen codes move by one at the three hot corners. At ff_hot_rclow the mismatch samples now choose codes 7 to 14, so one code stays spare at the top, as the trim_spare_mc row asks.

Narrower join lines (0.3 um, 0.94 um apart) took 4 fF off CGMID, and narrower gate and RFIN lines (0.4 and 0.6 um) 2 fF off RFIN. The rest comes with the crossings and straps of the pattern. The equaliser was not resized and no run was made with a larger one. The phase error stays within its row, and more CSOUT capacitance lowers the CS-path gain, which moves the balance point to higher codes, where the ff_hot_rclow samples already reach code 14.

9.3 Noise breakdown after the redraw
------------------------------------

The first ``make noise-breakdown`` on the interdigitated core put the CG device under "core, other", because Magic now names the RFIN end of its channel as the drain and scripts/noise_breakdown.tcl matched the CG and its cascode by terminal order. The script now matches both orders, and the CG device gives 0.026 of F - 1 at 0.9 GHz and 0.148 at 2.45 GHz at tt (datasheet, section 8).

9.4 Typical job and the tt noise miss
-------------------------------------

With NF at 2.45 GHz at 5.06 dB at tt, ``make`` stopped at the noise bench, because ``signoff sim`` exits 1 on any missed row and the typical job treated that as a failure. The job now runs every bench, and scripts/results.tcl fails on any other exit, on a failed bench without a missed row and on a missed row that is not on signoff/pending, and marks pending and stretch misses in the table.

9.5 Probe copies after the redraw
---------------------------------

tests/test_headroom.py failed on the first CI run of the redraw, because the headroom bench's probe copies of the CG and CS devices kept the two-row junction areas and the CG cascode probe kept its 5 um fingers, so its margin was read on another device. The probes and the lone CS copy of benches/cs_noise.sp now carry the sizes of lna/gumbal_core.spice. ``make cs-noise`` gives the same factors as before (1.96 and 1.80 at 27 C).

10. Calibration front end
=========================

The detector, gain stage, samples and comparator of the balance calibration (lna/gumbal_det.spice, lna/gumbal_cmp.spice) and the logic that drives them (rtl/gumbal_cal.sv) were built as the plan's section 11 describes, with the LNA's extracted core around them. The notes below were met on the way. The figures are from the front-end benches (benches/det_slope.sp, det_load.sp, det_settle.sp and cmp_offset.sp) on the schematic of the front end, at the corner named.

10.1 Selector rectification
---------------------------

The first cut biased both the coupling nodes and the detector gate through 41 kohm each to VB, with a 1 um selector between them. At ss_cold the selector, whose gate overdrive is lowest there, rectified the tone across its own resistance. The rectified current flowed round through the two bias resistors and held the detector gate 1.3 mV below VB, which took back most of the 4 percent rise of the detector current, and the detector's change at -25 dBm fell from about 25 to 2 mV. The detector gate now takes its bias through the selected switch alone, so no DC current can flow through the switch, and it holds its level in the clock between the two selections. A 3 um switch and a clamp to ground while disabled complete it.

10.2 Load on the outputs
------------------------

A 45 fF coupling capacitor, a 6 um selector and the bias resistor on the detector gate put 23.8 fF on the selected output at tt, over the 20 fF budget. A 32 fF capacitor and a 3 um selector with no gate resistor bring the load to 18.4 fF at tt and 19.3 fF at ff_hot_rchigh, and the smaller gate capacitance passes a larger share of each output, so the slope at ff_hot_rclow rose from 22 to 31 mV/dB on the bench of that time.

10.3 Replica mismatch
---------------------

The first gain stage compared the detector with a replica detector that saw no tone. The detector runs in weak inversion with about 0.7 V across its load, so a threshold difference of a few millivolts between the two moves the current by about ten percent and the output by about 70 mV, more than the tone does. In four mismatch samples at tt the samples ranged from 0.62 to 1.42 V and the slope from 13.5 to 92 mV/dB. The replica is gone. The logic's start-up wait is now a zero phase (ZERO high), in which the detector gate sits at VB with both selectors open and the filtered detector output is held on 0.2 pF as the gain stage's reference. Every offset of the detector, its load and its bias is then inside the reference, and the same four samples gave 39 to 56 mV/dB. The first pair moved to L = 1, whose own offset of about 1 mV a sigma is the largest left ahead of the samples, and it is common to both.

10.4 Comparator input coupling
------------------------------

An input pair large enough for the offset budget carries about 240 fF a gate, and through the shared tail a move of one input reaches the other. On 0.2 pF samples a held input followed the other by 35 percent. With the first sequence, OUTP sampled and then OUTN, a held VSP was pulled by how far VSN moved from the previous trial's OUTN, which no offset bench shows, and one transient read +16 mV for a true -20 mV. The sequence now tracks OUTP on both samples, then moves VSN alone to OUTN, so the pull is a fixed share of the difference, with its sign, and carries no history. The samples grew to 1 pF, which brings the share to about a tenth, and the second gain pair to 20 uA a side with 37 kohm loads, so that it still drives them quickly. With the comparator attached the slope at ff_hot_rclow was 17 mV/dB on 0.2 pF and 22 mV/dB on 1 pF, and a first pair with a gain near 7 in place of 6 brought it to 27 mV/dB (25.5 mV/dB with the bias of 10.7). The logic's model carries the coupling as a parameter, and its testbench expects the held code from the share that it leaves.

10.5 Bias tail after a code step
--------------------------------

The CS gate takes its bias through 20 kohm from the CS replica, which the code switches, into the 5 pF DC block, so a code step moves the CS current with a time constant near 120 ns, after the 35 ns of the trim gate filters. At ss_hot_rclow a sample on OUTN came within 0.1 dB of its final value 693 ns after a step from code 8 to 0, and at ss_cold 660 ns after it. A selector change settles in 237 ns at ss_cold with the comparator and 1 pF on the samples. The logic waits 44 clocks after a code change and 14 after the selector moves, 880 and 280 ns at 50 MHz, and the det_settle rows hold the bench to those waits at ss_cold and ss_hot_rclow.

10.6 Gain against range
-----------------------

The detector's change at -25 dBm runs from about 14 mV at ff_hot_rclow to about 50 mV at ss_cold, because the tone is smaller and the thermal voltage larger at the hot corners, so a gain that gives 20 mV/dB at ff_hot_rclow would drive the cold corners out of range. The gain stage is therefore two degenerated pairs whose second saturates softly. At the cold corners the samples sit up to about 0.4 V above their rest level, where the second pair compresses, and the slope there stays above 30 mV/dB. Of the gain splits run at five corners, the one kept gave the highest slope at the worst corner. A second pair with a larger drop left its output device in triode and lost half the slope.

10.7 Supply in the bias
-----------------------

The first bias took its 20 uA references through resistors from VDD, so every current of the chain rose by about a third from 1.62 to 1.98 V, the detector's load drop with it and each pair's gain with its current. At the crossings at 1.98 V and -20 C the samples went into the second pair's compression, and the slope at ff, 1.98 V, -20 C, low R and C fell to 17.7 mV/dB, under the 20 mV/dB budget. The references now mirror the LNA's IBIAS diode, 1:1, through a pfet mirror, with a switch on DET_EN in the nfet leg so that nothing flows while disabled. The same crossing then gave 55.7 mV/dB, and the lowest slope over the lock corners and crossings was 25.5 mV/dB at ff_hot_rclow, where the fixed current meets the low poly.

11. Phase and range together
============================

Revision 3 left the phase error at the chosen code at 8.66 deg at ss_cold, and the project's own trim search over its 30 fixed seeds there gave 7.0 to 10.71 deg, three samples over the 10 deg row. The CG path lags the CS path at every corner, so the fix adds delay on the CS side and returns the CS-path gain that the delay costs. Revision 4 puts 180 fF from the CS cascode source (CASSRC) to VSS and raises the CS DC block from 5 to 6.5 pF, and adds the half-weight segment. The attempts below were made in this order. Figures marked copy come from copies of the revision 3 extracted core with the netlist edited, run by the project's trim search and ac and noise decks outside the sign-off. Figures marked drawn come from the drawn and extracted core of each attempt, DRC and LVS clean, through ``signoff sim`` with 30 samples at tt, ss_cold and ff_hot_rclow.

11.1 Cascode source and DC block
--------------------------------

The first attempt took the direction of the plan, about 160 fF at CASSRC and a 6 pF block, on a copy with the half-weight segment. The phase error fell to 5.60 deg at ss_cold (6.75 deg at worst over 30 samples), but the ff_hot_rclow samples spread over codes 8 to 15, and one chose code 15. Each sample's distance to the code 0 and code 15 decisions, in dB of CS-path gain, showed why: the corner and mismatch spread left about 0.6 dB of the range unused in all, nearly all of it at the bottom (0.62 dB from code 0 at ss_cold, -0.07 dB from code 15 at ff_hot_rclow). A larger block moves every balance point down by the same number of dB. A copy with about 190 fF and a 9.9 pF block put 0.40 dB at the bottom and 0.26 dB at the top, with the phase error at 5.10 deg at ss_cold and 6.71 deg at worst, and S11 at ff_hot_rchigh at -8.12 dB.

11.2 Bottom plate of the large block
------------------------------------

Drawn, the 10 pF block with 240 fF at CASSRC gave S11 of -7.88 dB at ff_hot_rchigh, a miss of the s11 row. The copy had kept the 5 pF block's parasitics. The larger bottom plate raised the extracted capacitance from CSGATE to VSS from 62 to 98 fF, and Magic's fringe between the plates from RFIN to CSGATE from 218 to 430 fF. With the CSGATE parasitic set back to 62 fF in that netlist, S11 came to -8.11 dB, so the bottom plate set the loss. S11 at ff_hot_rchigh therefore bounds the block, and with it how far the spread can be moved down.

11.3 Drawn attempts
-------------------

The table below gives the drawn attempts at the corners that bound each figure, against revision 3 with the same benches.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Block, CASSRC capacitor
     - S11 ff_hot_rchigh
     - Gain ff_hot_rchigh
     - Phase ss_cold, nominal
     - Phase, 90 samples, worst
     - Codes, 90 samples
     - Margin to code 15, ff_hot_rclow
   * - 5 pF, none (revision 3)
     - -8.18 dB
     - 13.54 dB
     - 8.66 deg
     - 10.71 deg
     - 1 to 14
     - 0.06 dB
   * - 10 pF, 240 fF
     - -7.88 dB
     - 13.46 dB
     - 3.79 deg
     - not run
     - not run
     - not run
   * - 6 pF, 240 fF
     - -8.16 dB
     - 13.35 dB
     - 3.76 deg
     - 5.89 deg
     - 1 to 15
     - -0.09 dB
   * - 6 pF, 120 fF
     - -8.12 dB
     - 13.47 dB
     - 6.06 deg
     - 8.10 deg
     - 1 to 14
     - 0.05 dB
   * - 6 pF, 150 fF
     - -8.13 dB
     - 13.44 dB
     - 5.49 deg
     - 7.53 deg
     - 1 to 14
     - 0.03 dB
   * - 6.5 pF, 180 fF (kept)
     - -8.10 dB
     - 13.43 dB
     - 4.93 deg
     - 6.68 deg
     - 1 to 13
     - 0.07 dB

The capacitor at CASSRC lowers the CS Miller capacitance at 2.5 GHz, so it improves S11, while it costs CS-path gain at 2.45 GHz and moves the hot corners up. The block returns that gain and costs S11 through its bottom plate. The kept point holds about 3.3 deg of the phase row under mismatch at ss_cold and keeps a spare code at both ends, at a cost of 0.08 dB of S11 and 0.11 dB of gain at ff_hot_rchigh. The margin to code 15 at ff_hot_rclow stays near that of revision 3, so the re-centring that the plan asked for is not reached within the S11 row.

11.4 Layout of the capacitor and the series pairs
-------------------------------------------------

CASSRC joins the CS and its cascode through the metal3 links of each unit, and a capacitor at the end of the 0.3 um join line would have seen the node through about 25 ohm of metal2, against the cascode's 12 ohm. The capacitor therefore sits left of the rows and takes CASSRC from a 1.2 um metal4 strap along the join band, with a cut onto every CS link. The first drawing ran that strap into the capacitor across its right side, where the generator brings the bottom plate up to metal4, and LVS found CASSRC on VSS. The strap now enters the top plate from below.

The two-unit series pairs of the fixed branch and of the half-weight segment were first placed at the left end of the degeneration row, where the CS source drops reach down from the rows above, and DRC found the half-weight switch's drain drops against the CSSRC drops. Both pairs now close the right end, where no drop lands, with the b unit of each beyond the CSSRC strap.

11.5 Half-weight switch
-----------------------

With HALF high, the three fixed units, the fixed series pair and the half-weight pair must hold the conductance of revision 3's four fixed units. On copies of the revision 3 extracted core at tt, the CS-path gain with HALF high fell short of revision 3 by the following fractions of the step to the next code (to code 15 from code 14).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Half-weight switch
     - Code 0
     - Code 8
     - Code 15
   * - 60 um, the share of a weight-1 switch
     - 0.112
     - 0.099
     - 0.087
   * - 120 um (kept)
     - 0.060
     - 0.054
     - 0.048
   * - 240 um
     - 0.031
     - 0.028
     - 0.025

A switch of half the weight-1 width leaves the held level more than a tenth of a step low at code 0, because the fixed unit that the pair replaces has no switch. The kept switch is that of weight 1. The half bench (benches/half.sp) reads the drop from HALF high to HALF low in steps of the held level at codes 0, 8 and 15 at every lock corner, 0.53 to 0.69 of a step. The drop is above half a step at the low codes because the conductance falls from four units to three and a half, a larger share there than a step from four units to five.

11.6 Kept point
---------------

The table below gives the kept point from ``signoff run signoff/gumbal.toml`` with the core extracted, against revision 3 from the same configuration, with the half-weight segment on.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - Figure
     - tt
     - ss_cold
     - ss_hot_rclow
     - ff_hot_rclow
     - ff_hot_rchigh
   * - Chosen code
     - 3
     - 2
     - 9
     - 10
     - 5
   * - Phase error at the chosen code, deg (revision 3)
     - 3.30 (6.67)
     - 4.93 (8.66)
     - 0.71 (3.88)
     - 1.35 (4.69)
     - 0.61 (5.11)
   * - Imbalance at the chosen code, dB
     - 0.10
     - 0.02
     - 0.00
     - 0.01
     - 0.05
   * - S11, dB (revision 3)
     - -9.21 (-9.37)
     - -8.83 (-8.96)
     - -9.35 (-9.51)
     - -8.82 (-8.96)
     - -8.10 (-8.18)
   * - Gain, lowest, dB (revision 3)
     - 15.71 (15.74)
     - 15.53 (15.58)
     - 15.45 (15.47)
     - 13.55 (13.57)
     - 13.43 (13.54)
   * - NF at 0.9 GHz, dB (revision 3)
     - 4.41 (4.44)
     - 3.86 (3.88)
     - 5.15 (5.18)
     - 5.34 (5.38)
     - 4.99 (5.02)
   * - NF at 2.45 GHz, dB (revision 3)
     - 5.09 (5.06)
     - 4.65 (4.60)
     - 6.05 (6.00)
     - 6.25 (6.21)
     - 6.14 (6.05)
   * - Start-up, us (revision 3)
     - 3.08 (2.87)
     - 3.49 (3.26)
     - 2.40 (2.22)
     - 2.39 (2.22)
     - 3.42 (3.22)

Over the locked mismatch runs the phase error is 4.56 deg at worst at tt, 6.68 deg at ss_cold and 2.24 deg at ff_hot_rclow, the imbalance 0.17, 0.23 and 0.05 dB, and the codes 2 to 4, 1 to 3 and 7 to 13. The larger block slows the CS gate bias (20 kohm into it), so the start-up time rose by about 0.2 us and the calibration's settling after a code step to 744 ns at ss_hot_rclow (693 ns before), inside the 880 ns wait. The CS cascode keeps 118 mV above its saturation voltage at ss_hot_rclow, the least of the lock corners (headroom bench, margin_cs_cascode_mv).

The records below were run outside CI on the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Run
     - Result
   * - Second set of 30 seeds, ``signoff sim signoff/gumbal.toml trim --corner tt,ss_cold,ff_hot_rclow --samples 30 --seed 1000``
     - codes 2 to 4, 1 to 3 and 7 to 13; phase error 2.23 to 4.31, 3.35 to 6.59 and 0.37 to 2.23 deg; imbalance 0.21, 0.19 and 0.07 dB at worst
   * - 30 samples at ff, 1.98 V, -20 C, high R and C, ``signoff sim scripts/crossings.toml trim --corner ff_cold_rchigh --samples 30``
     - code 3 at nominal with 6.06 deg (9.4 deg in revision 3); samples at codes 2 to 4, phase error 5.22 to 7.32 deg, imbalance 0.19 dB at worst; the largest step (code 0 to 1) is 0.71 dB at nominal and over 0.75 dB in 8 of 30 samples, 0.78 dB at most, where the trim_step row, judged without mismatch at tt, ss_cold and ff_hot_rclow, does not reach
   * - S11 at ff_hot_rchigh over 30 samples, the ac bench with mismatch on (seeds 1 to 30)
     - -8.23 to -7.87 dB, five samples above -8 dB, mean -8.07 dB; revision 3 with the same seeds gave -8.35 to -7.93 dB, two samples above -8 dB

``make crossings`` gave the following at the six crossings, with the core extracted. The noise rows miss at the hot crossings as at the hot lock corners, and every other row is met. At ff, 1.98 V, -20 C (low R and C) and at ss, 1.62 V, -20 C, low R and C, the det_ripple row was reported as not measured, because signoff takes a ripple of 0.025 mV for a figure in the wrong unit. The bench prints it in mV, and it is that small there.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Crossing
     - Code
     - Phase error, deg
     - S11, dB
     - NF 0.9 / 2.45 GHz, dB
     - CS cascode margin, mV
     - Slope, mV/dB
   * - ss, 1.62 V, 85 C, high R and C
     - 4
     - 1.97
     - -8.88
     - 4.81 / 5.92
     - 169
     - 52.0
   * - ff, 1.98 V, -20 C, low R and C
     - 6
     - 5.74
     - -9.61
     - 4.07 / 4.32
     - 693
     - 55.0
   * - ff, 1.98 V, -20 C, high R and C
     - 3
     - 6.06
     - -9.30
     - 3.69 / 4.11
     - 728
     - 26.7
   * - ss, 1.62 V, -20 C, low R and C
     - 5
     - 3.95
     - -9.41
     - 4.20 / 4.80
     - 470
     - 34.6
   * - tt, 1.62 V, 85 C
     - 4
     - 1.63
     - -9.10
     - 4.92 / 5.84
     - 189
     - 43.1
   * - tt, 1.98 V, -20 C
     - 2
     - 4.65
     - -9.31
     - 3.92 / 4.42
     - 806
     - 27.0

Over the 101 runs of ``make trim-codes`` (lock corners, the three locked mismatch runs and the crossings) the codes run from 1 to 13. The CS cascode margins at the crossings come from ``signoff sim scripts/crossings.toml headroom`` on the same netlists.

S11 is judged at the corners only, where it is met, but the mismatch spread at ff_hot_rchigh now crosses -8 dB in one sample of six. A change that lowers the input capacitance or Rin at ff_hot_rchigh would win it back.

11.7 Headroom under mismatch at the cold, low-R crossing
--------------------------------------------------------

The smallest saturation margin is thinnest at the ss, 1.62 V, -20 C, low R and C crossing, 100.3 mV at nominal (100.6 mV in revision 3), on the CS at code 0, where the degeneration and so the CS source sit highest. The headroom bench run there with mismatch on (seeds 1 to 30, by hand outside CI) gave 80.0 to 123.9 mV, with 16 of 30 samples under the 100 mV of the headroom row, most of them on the CS at code 0. Revision 3 with the same seeds, which draw other values on its netlist, gave 84.6 to 122.1 mV with 9 under 100 mV, so the shortfall predates revision 4, which moves no DC level by design. The row is judged at the lock corners, where it is met (105 mV at worst, ss_cold), and signoff/pending lists the crossing under mismatch as open.
