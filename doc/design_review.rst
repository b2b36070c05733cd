==========================
Gumbal Design Review Table
==========================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. Figures come from the sign-off run ``signoff run signoff/gumbal.toml`` with the core extracted and the bias and followers as schematic, unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - RFIN sits at a DC level inside the IP. A source with a DC path to ground draws about 11 mA and pushes the CG device and its sink into triode.
     - medium
     - RFIN is AC-coupled. The pin table says so, and every testbench places 1 nF between the 50 ohm source and the pad (benches/fixture.spice).
     - Every bench. The RFIN level (0.45 V at tt, 0.36 to 0.50 V over the lock corners, from the headroom bench) is in the README pin table, and the operating-point table of doc/datasheet.rst, section 7, gives it at each lock corner with the branch currents and margins.
   * - R2
     - The centre code sat off the balance point because the DC-block divider, the CS body effect and the followers were left out, so a mismatch sample could break the 1.0 dB row.
     - high
     - The CS DC block is 5 pF, 20 times the CS input. R_cs (120 ohm) was set on the simulated balance over the corners, so that code 8 lies at the middle of the codes chosen over every corner, crossing and mismatch sample (doc/design_notes.rst, section 6).
     - Trim bench: the untrimmed imbalance at code 8 is 1.17 dB at tt, where code 3 is chosen, and imbalance_mc is 0.18 dB at worst over 30 samples at tt and 0.06 dB over 30 at ff_hot_rclow. The ac bench prints the DC-block divider into the CS gate (0.90 at 0.9 GHz at tt).
   * - R3
     - With binary conductance branches the trim could not reach both +0.6 dB and -1.5 dB with steps of 0.35 dB or less, and a fixed CS replica let the current move with the code.
     - high
     - Revision 3 of the plan (Gumbal Balun LNA Architecture, section 5.1, and R23 below): four fixed units and branches of 1, 2, 4 and 8 units of 34 ohm, contact heads included, with steps of at most 0.75 dB in place of 0.35 dB. The CS replica copies the whole network and the trim word.
     - The trim_step row (0.63 dB at tt, 0.56 dB at ff_hot_rclow), the trim_spare rows and the code table of doc/design_notes.rst, section 6. Imbalance against code at each lock corner is plotted in doc/datasheet.rst, section 12 (doc/plot_trim.png).
   * - R4
     - The noise budget left out the followers, which give about 0.3 gamma in F - 1.
     - high
     - Degenerated follower sinks, 2.0 mA a follower (doc/design_notes.rst, 4.11), and 1 pF coupling capacitors. The followers add 0.21 to F - 1 at tt.
     - Noise bench at every corner. Both noise rows are missed at the three hot lock corners and are pending (doc/design_notes.rst, section 5).
   * - R5
     - The cascode source pole and the CS Cgd feedforward add 7 to 10 degrees that the plan did not budget.
     - high
     - The total path delays are matched. Since revision 2 the cascoded CG path is the slower one, so an equaliser sits on the CS drain (doc/design_notes.rst, 4.4). Revision 3 widened the CS cascode to 320 um and cut the equaliser to about 80 fF (doc/design_notes.rst, 6.4).
     - phase_error: 5.70 deg at tt and 7.22 deg at worst (ss_cold); phase_error_mc: 6.95 deg at worst (tt). The low codes carry the most phase error, because the off switches bypass part of the degeneration.
   * - R6
     - Headroom was budgeted at a benign corner, and the CG gate replica needed a saturated pfet above 1.4 V at 1.62 V.
     - high
     - The ss_hot_rclow corner runs in CI. Since revision 2 the CG gate comes from a replica whose pfet runs at a quarter of the mirror density, so its Vdsat stays near 0.09 V under a 1.45 V gate.
     - The headroom and headroom_cg_pfet rows of signoff/gumbal.toml at every lock corner and at trim codes 8, 0 and 15 (106 mV and 175 mV at worst), and the operating-point table of doc/datasheet.rst, section 7.
   * - R7
     - DC-coupled followers left their sinks with under 0.3 V at ss_cold.
     - high
     - The followers are AC-coupled, with their gates at VDD through 20 kohm.
     - The function row at every corner (13.76 dB at worst, ff_hot_rclow).
   * - R8
     - The input capacitance came to 0.85 to 1.1 pF, not 0.7 pF.
     - high
     - A budget of 0.9 pF. The CS is 320 um, the CG 200 um, its cascode 120 um and the sink 100 um at L = 0.15 um (doc/design_notes.rst, 4.8).
     - The s11 row at every corner with the core extracted (-8.36 dB at worst, ff_hot_rchigh).
   * - R9
     - A failed analysis inside the trim loop leaves the previous plot in place while ngspice exits 0.
     - medium
     - The search steps the TRIM sources with ``alter``, requires a new AC plot for each code and fails on any error line.
     - tests/test_trim_search.py: code 8 twice in one deck (stand-in and real circuit), and an analysis that fails at code 12.
   * - R10
     - Bias filters of 0.3 MHz made start-up take 5 to 5.5 us.
     - low
     - Every bias line of the first cut has its filter corner between 0.88 and 1.04 MHz at ss_cold, from an AC run of each line with its loads (outside CI). The two filters that revision 2 added, 32 kohm into the 5 pF CG gate decoupling and 120 kohm into the 1.3 pF cascode gate decoupling, give 0.92 and 0.90 MHz at ss_cold in the same kind of AC run, on the schematic.
     - The startup row: 3.26 us at worst (ss_cold), above the 3 us aim since the 1:10 sink replica of revision 3 (doc/design_notes.rst, 6.5) and inside the 5 us row.
   * - S1
     - The start-up row timed each run to 1 percent of its own final current. A start-up that works only from an EN edge would leave a supply ramp with EN tied high dead, yet settle on its own leakage at once, and the row would pass.
     - high
     - Each run is timed against the current of a run that a kick into the bias core forces into the started state, and a run that never reaches it reports its whole window.
     - The startup bench, and the planted fault tests/faults/startup_enable_edge_only.patch, which must fail the startup row.

   * - R11
     - With the CG gate at VDD, the CG at ff, 1.62 V, 85 C kept 0.22 V above Vdsat, Rin rose to 69 ohm, S11 fell to -7.0 to -7.8 dB and NF rose to 5.2 and 5.6 dB.
     - high
     - Revision 2: RFIN held at 0.36 to 0.50 V by the CG gate replica, the CG cascoded with its gate at VDD, R_cg 240 ohm (the CS headroom at ss_hot_rclow bounds the CG path gain, doc/design_notes.rst 4.5 and 4.6).
     - s11 met at every lock corner with the core extracted (-8.36 dB at worst, ff_hot_rchigh), and rin_0g4_ohm printed by the ac bench (44 to 64 ohm). The noise rows stay missed at the three hot lock corners (5.36 and 6.11 dB at worst) and pending as out of reach (R20).
   * - R12
     - The trim range ran out at one crossing (code 15 with 0.24 dB left) and mismatch spread the balance point by 0.59 dB.
     - high
     - Revision 3 (R19 and R23 below).
     - The code table of doc/design_notes.rst, section 6 (``make trim-codes``): codes 2 to 13 over every lock corner, crossing and locked mismatch sample, two spare at each end.
   * - R13
     - The CG sink kept 43 mV above Vdsat at ss_hot_rclow and its replica pfet 85 mV.
     - medium
     - The replica places RFIN from the sink's drop plus its saturation voltage and margin, and R_sink is 155 ohm.
     - benches/headroom.sp and the rows headroom (at least 100 mV) and headroom_cg_pfet (at least 150 mV) at every lock corner: 106 mV (the CS at code 0 at ss_cold; the CG keeps 107 mV at ss_hot_rclow and the sink 125 mV at ss_cold) and 175 mV (ss_hot_rclow). The crossings are in doc/design_notes.rst, section 7.
   * - R14
     - CI did not run the corners where R11 fails.
     - high
     - The lock runs ff_hot_rclow and ff_hot_rchigh in place of ss_hot and ff_cold, and the two dropped corners are among the crossings.
     - Every row at the five lock corners in ``signoff run signoff/gumbal.toml``, and ``make crossings`` (doc/design_notes.rst, section 7).
   * - R15
     - A larger R_cg raises Rin through the CG output resistance, to about 66 ohm at R_cg = 400 ohm.
     - high
     - The CG is cascoded (gm ro of the pair above 100), so Rin follows 1/(gm + gmb) and the remaining spread comes from the constant-gm current against R.
     - rin_0g4_ohm from the ac bench at every lock corner (49 ohm at tt, 44 ohm at ss_hot_rclow, 64 ohm at ff_hot_rchigh) and the s11 row.
   * - R16
     - With 2 pF of decoupling the CG gate follows about 20 percent of the input.
     - high
     - 5 pF of MOS decoupling on the CG gate, 1.3 pF on the cascode gate, with 32 kohm and 120 kohm filters for corners near 1 MHz.
     - cg_gate_ratio from the ac bench at 2.45 GHz: 4.3 to 4.5 percent at the lock corners.
   * - R17
     - A pfet source in series with a self-biased sink copy sets one current twice, and RFIN moves by about 0.3 V with VDD.
     - high
     - The CG gate replica branch has one current-setting element, its pfet. A one-finger CG copy stands on a resistor of 43.5 (R_sink + 213 ohm), so RFIN follows the bias current and not the ratio of two output resistances. Every mirror pfet is L = 2 um and the constant-gm nfets L = 8 um (doc/design_notes.rst, 4.7). No amplifier is in any bias loop, so no loop-gain bench is needed.
     - rfin_v from the headroom bench with ``--at vdd=1.62,1.98`` on the revision 3 circuit: RFIN moves 44 mV at tt (0.426 to 0.469 V), 38 mV at ss_cold, 42 mV at ss_hot_rclow, 57 mV at ff_hot_rclow and 55 mV at ff_hot_rchigh. Of the 44 mV at tt on revision 2, runs by hand with the bias cell's branch currents printed gave about 13 mV to the constant-gm core, 9 mV to its copy XMlown, 4 mV to the replica pfet and 18 mV to the CG's drain-induced threshold shift, because the CG's drain follows VDD through the cascode (doc/design_notes.rst, 4.14 and 4.16). Three attempts did not remove it and were not kept: a cascoded CG copy in the replica, which lost saturation at 1.98 V (4.14), a cascoded constant-gm core, which could not keep 100 mV at both ss_cold corners (4.15), and a cascode on XMlown alone, which left 11 to 56 mV at 1.62 V (4.16). What R17 guarded against is the loss of headroom at a supply end, and the headroom rows hold at both ends at every lock corner (106 mV at worst, at 1.62 V) and at every crossing, which run 1.62 V and 1.98 V (101 mV at worst). No row or part of the specification is left unmet by the remaining movement, so it is closed.
   * - R18
     - A 280 ohm sink resistor needs RFIN at 0.63 to 0.67 V at ss_hot_rclow, and R_cg of 450 ohm needs 1.63 V of stack.
     - high
     - R_sink 155 ohm and RFIN near 0.50 V at ss_hot_rclow. With the cascode gate at VDD the stack is Vgs(cascode) + Vds(CG) + Vds(sink) + I R_sink (doc/design_notes.rst, 4.1).
     - The headroom row at ss_hot_rclow (107 mV, CG) and at ss_cold (106 mV, the CS at code 0; the sink keeps 125 mV).

   * - R19
     - The trim range ran out at the hot corners: at ff_hot_rclow every one of 30 mismatch samples chose code 15, and the worst left 1.05 dB in a run with other seeds. The locked mismatch run, at tt alone, never showed it.
     - high
     - Revision 3 of the trim range (the plan, section 5.1, and doc/design_notes.rst, section 6), and the locked mismatch run also covers ff_hot_rclow.
     - imbalance_mc and phase_error_mc at tt and ff_hot_rclow (0.18 dB and 6.95 deg at worst), the project's rows trim_spare and trim_spare_mc (codes 1 to 14: 2 to 10 at the lock corners, 2 to 4 and 7 to 13 in the samples), and ``make trim-codes`` with the crossings (codes 2 to 7).
   * - R20
     - The CS noise term is near twice its budget, because the drain noise of nfet_01v8 at 22 uA/um is about twice 4kT gm, and device noise rises by about 1.38 in F - 1 at 85 C.
     - medium
     - nf_0g9 and nf_2g45 carry out_of_reach in the lock, with three attempt records (doc/attempts/), and the datasheet accounts for the CS term.
     - The noise rows at every corner (out of reach, pending), ``make noise-breakdown`` (CS device 0.79 of F - 1 at tt) and the one-device bench ``make cs-noise`` (benches/cs_noise.sp): 1.96 times 4kT gm at 0.9 GHz and 1.80 at 2.45 GHz at 7 mA, 1.48 at a tenth of that density (doc/datasheet.rst, section 8).
   * - R21
     - Two detectors differ by 2 to 3.5 mV a sigma, and an allowed offset of 20 mV at 3 mV/dB is 6.7 dB against a 3.2 dB trim span, so the straight and swapped searches end at codes 0 and 15.
     - high
     - One detector serves both outputs in turn and its amplified output is sampled on two capacitors, so every offset ahead of the samples is common to both. The detector is zeroed at the start of each calibration and compared with its own held output (doc/design_notes.rst, 10.3). The comparator's offset and noise stay under 4 mV at 3 sigma, and a search that ends on code 0 or 15 sets FAIL.
     - The det_slope row at every lock corner (20 mV/dB or more), the cmp_offset_low and cmp_offset_high rows over 30 mismatch samples at tt and ff_hot_rclow (mean and three sigma within 4 mV), and the logic testbench (caltb: offsets of -4, 0 and +4 mV on every case, and no tone, which must end with FAIL).
   * - R22
     - Keeping a bit while OUTP is larger ends on the largest code at which it is, which leaves up to a whole step, and a test of "within one code" passes it.
     - high
     - A half-weight segment, on while a code is held and off during trials. The logic drives it (HALF) and the model moves each held code by half a step. The segment is in the core (R39), tied on in the top level until the loop is closed on transistors.
     - The logic testbench (caltb): balance points at every code and at 0.05 and 0.95 of a step above it, in tables whose steps grow and shrink along the code, each judged against the nearest code and a residual of half a step. The half bench on transistors (half_drop_min and half_drop_max). The transistor run of the closed loop is not built yet.
   * - R23
     - A binary trim widened to 3.2 dB gives steps of 0.70, 0.53 and 0.42 dB at the low codes, cannot keep code 8 at typical, and a CS replica at the centre code lets the CS current move by about 15 percent over the codes, against the CS headroom at ss_hot_rclow.
     - high
     - Steps of at most 0.75 dB, four fixed units, doubled switches, a CS replica that copies the trim so that the current holds, n lowered to 2.0 with half-width load units, a 320 um CS cascode and a 1:10 sink replica (doc/design_notes.rst, 6.1 to 6.5). Code 8 lies at the middle of the chosen codes (2 to 13), and, because the steps shrink with the code, 0.6 dB above the middle of the corner spread in dB.
     - The rows trim_step (0.63 dB at tt, 0.56 dB at ff_hot_rclow), cs_current_codes (2.7 percent at worst over codes 8, 0 and 15), and headroom and headroom_cg_pfet, which the headroom bench now takes at codes 8, 0 and 15 at every corner (106 mV at worst).

   * - R24
     - The locked imbalance rows share one figure, so a calibration bench printing it would run at five corners and 60 mismatch samples, about 51 minutes on 8 cores.
     - medium
     - The search outside the chip keeps trim.imbalance_db. The calibration gets its own figures: the front end and the logic here are proved apart, on short benches, and the closed loop on transistors comes with its own rows at the lock corners, timed by hand first.
     - The CI wall time of the clean-clone run. The timed transistor run of the closed loop is not built yet and stands in signoff/pending.
   * - R25
     - A code change moves the CS current, and its tail through the OUTN follower coupling follows the code, so no averaging removes it.
     - medium
     - The logic waits 44 clocks after a code change and 14 after the selector moves, 880 and 280 ns at 50 MHz, which cover the settling of each sample to 0.1 dB at ss_cold and ss_hot_rclow. The slowest node was the CS gate bias, 20 kohm into the 5 pF DC block, not the follower coupling (doc/design_notes.rst, 10.5).
     - The det_settle_code and det_settle_select rows at ss_cold and ss_hot_rclow (benches/det_settle.sp, steps from code 8 to 0 and 15 on each output, and the selector from OUTP to OUTN).
   * - R30
     - The phase error breaks its row under mismatch at the cold corners. At ss_cold it was 8.66 deg at nominal, and the project's trim search over its 30 fixed seeds there gave 7.0 to 10.71 deg, three samples over the 10 deg row. The locked mismatch run, at tt and ff_hot_rclow, never showed it.
     - high
     - Revision 4 of the trim (doc/design_notes.rst, section 11): 180 fF from the CS cascode source to VSS and a 6.5 pF DC block in place of 5 pF, sized on the drawn core. The locked mismatch run also covers ss_cold.
     - phase_error and phase_error_mc at tt, ss_cold and ff_hot_rclow (6.68 deg at worst over 30 samples at ss_cold, 4.93 deg there at nominal), imbalance_mc and trim_spare_mc at the same corners, and the second set of 30 seeds outside CI (doc/design_notes.rst, 11.6).
   * - R35
     - Drawing a cell renumbers the extracted devices, so every fixed-seed mismatch sample is drawn anew. At ff_hot_rclow the samples reach code 14 and the top steps are about 0.06 dB, so a redraw can land a sample on code 15, where trim_spare_mc fails.
     - medium
     - The row stays a gate. The spread was measured in dB from each sample to the code 0 and code 15 decisions (doc/design_notes.rst, 11.1 and 11.3). The re-centring that the plan asks for costs S11 at ff_hot_rchigh through the DC block's bottom plate, so the kept point leaves the top margin near revision 3's (0.07 dB) and the bottom margin at 0.39 dB. The drawn bias and front-end cells will redraw the samples again.
     - trim_spare_mc at tt, ss_cold and ff_hot_rclow in CI, and the second set of 30 seeds at the same corners outside CI (doc/design_notes.rst, 11.6). The cells drawn later are not built yet, so the redraw that they bring is not covered.
   * - R36
     - About 370 fF already loads CSOUT, so 28 fF more buys about 2 deg and costs the CS-path gain that moves the hot corners up two codes. Reaching 5 deg that way needs about 100 fF and pushes ff_hot_rclow past code 15.
     - medium
     - The CSOUT equaliser stays at 80 fF. The delay is added at the cascode source, where the pole is set by the cascode's own transconductance, and the DC block returns the gain.
     - The phase and code rows at the three mismatch corners. A copy of the revision 3 core without the CSOUT equaliser, with about 290 fF at the cascode source and a 6 pF block, gave 9.88 deg at ss_cold and samples on code 0 there, so the equaliser is kept.
   * - R37
     - The CS cascode had about 11 mV to spare at ss_hot_rclow at code 15. One R_cs unit less, or more CS current, takes about 35 mV from it.
     - high
     - Neither lever is used. R_cs, the CS current and the cascode are as in revision 3, and the headroom bench prints the CS cascode's own margin at every corner.
     - The headroom rows at codes 8, 0 and 15, and the headroom bench's margin_cs_cascode_mv (118 mV at ss_hot_rclow, the smallest of the lock corners) at every lock corner and crossing.
   * - R38
     - Less delay in the CG path costs range and CG headroom, and gains at most about 1 deg before the CG-path gain moves the balance point by a code.
     - medium
     - The CG path is left as built, and the delay is added on the CS side.
     - The phase rows.
   * - R39
     - A half-weight segment added on top of the fixed branch raises every held level by half a step, 0.34 dB at code 0, and moves the cold corners' samples onto code 0.
     - high
     - The fixed branch gives up half a unit as the segment goes in: three units and a two-unit series branch, with the half-weight pair switched by a 120 um switch on HALF. The CS replica in gumbal_bias copies it at 1:40 on the same control. On copies of the revision 3 core the held level came within 0.06 of a step of revision 3 at codes 0, 8 and 15 at tt (doc/design_notes.rst, 11.5).
     - The half bench (half_drop_min and half_drop_max rows, 0.53 to 0.69 of a step at every lock corner), trim_spare_mc at ss_cold (codes 1 to 3), and cs_current_codes.
   * - R40
     - The trim steps fall from 0.64 dB at code 0 to 0.06 dB at code 15. Evening them by series segments needs an MSB switch near 3 mm wide, whose 1.7 pF at the CS source lowers the CS gain at 2.45 GHz and moves the phase.
     - medium
     - The binary parallel segments stay. Wider weight-4 and weight-8 switches were tried on copies of the drawn core: twice the width moved the top margin at ff_hot_rclow from 0.07 to 0.11 dB and the bottom margin at ss_cold from 0.39 to 0.24 dB, because their off-state capacitance bypasses the degeneration at the low codes, so they were not kept.
     - The trim_step row and the code spread rows.

2. Not covered yet
==================

Every finding has a covering run or test except these. R22 and R24 wait for the closed loop on transistors and its timed run. R35 waits for the bias, follower and front-end cells to be drawn, each of which redraws the mismatch samples again. Those of R4, R11 and R20 (noise at the hot corners) show the rows still missed, and signoff/pending lists them as out of reach. R26 to R29 and R31 to R34 belong to the calibration front end's next revision and are not in this table yet.
