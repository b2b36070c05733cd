==========================
Gumbal Design Review Table
==========================

1. Findings
===========

The plan was reviewed before design work by working concrete cases through it. The table below keeps each finding with its failing case, its severity, the fix taken and the test or run that covers it. Figures come from the schematic sign-off run (``signoff run signoff/gumbal.toml``) unless stated otherwise.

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
     - Every bench. The RFIN level (0.87 V at tt) is in the README pin table. A per-corner operating-point table waits for the datasheet.
   * - R2
     - The centre code sat off the balance point because the DC-block divider, the CS body effect and the followers were left out, so a mismatch sample could break the 1.0 dB row.
     - high
     - The CS DC block is 5 pF, 20 times the CS input. Rcs (85 ohm) was set on the simulated balance, so code 8 lies within one step of it.
     - Trim bench: untrimmed imbalance at code 8 is 0.18 dB at tt, and imbalance_mc is 0.08 dB at worst over 30 samples.
   * - R3
     - With binary conductance branches the trim could not reach both +0.6 dB and -1.5 dB with steps of 0.35 dB or less, and a fixed CS replica let the current move with the code.
     - high
     - The centre degeneration is 0.3 of 1/gm (3.6 ohm), with six fixed units and branches of 1, 2, 4 and 8 units. The CS gate replica carries the code 8 network.
     - Trim bench code table at tt: +0.92 dB and -1.62 dB about the balance point, largest step 0.34 dB (code 0 to 1). A plot waits for the datasheet.
   * - R4
     - The noise budget left out the followers, which give about 0.3 gamma in F - 1.
     - high
     - Degenerated follower sinks, 1.7 mA a follower, and 1 pF coupling capacitors. The followers still add 0.3 to F - 1 at tt.
     - Noise bench at every corner. Both noise rows are missed at the hot corners and are pending (doc/design_notes.rst, section 3).
   * - R5
     - The cascode source pole and the CS Cgd feedforward add 7 to 10 degrees that the plan did not budget.
     - high
     - The total path delays are matched with 55 fF on the CG drain.
     - phase_error: 3.6 deg at tt and 7.6 deg at worst (ss_cold); phase_error_mc: 4.6 deg at worst.
   * - R6
     - Headroom was budgeted at a benign corner, and the CG gate replica needed a saturated pfet above 1.4 V at 1.62 V.
     - high
     - The ss_hot_rclow corner runs in CI. The CG gate sits at VDD through the enable buffer and its filter, so no pfet sits above the CG gate. The sinks were widened so that their gates stay below 1.3 V.
     - Every bench at ss_hot_rclow and ss_cold. A per-corner operating-point table waits for the datasheet.
   * - R7
     - DC-coupled followers left their sinks with under 0.3 V at ss_cold.
     - high
     - The followers are AC-coupled, with their gates at VDD through 20 kohm.
     - The function row at every corner (14.71 dB at worst).
   * - R8
     - The input capacitance came to 0.85 to 1.1 pF, not 0.7 pF.
     - high
     - A budget of 0.9 pF with Rin near 45 ohm. The CS is 320 um and the CG 90 um wide, which gives 0.85 pF including the pad at tt.
     - The s11 row at every corner (-8.72 dB at worst, ff_cold), on the schematic. The extracted check waits for the layout.
   * - R9
     - A failed analysis inside the trim loop leaves the previous plot in place while ngspice exits 0.
     - medium
     - The search steps the TRIM sources with ``alter``, requires a new AC plot for each code and fails on any error line.
     - tests/test_trim_search.py: code 8 twice in one deck (stand-in and real circuit), and an analysis that fails at code 12.
   * - R10
     - Bias filters of 0.3 MHz made start-up take 5 to 5.5 us.
     - low
     - Every bias line has its filter corner between 0.88 and 1.04 MHz at ss_cold, from an AC run of each line with its loads (outside CI).
     - The startup row: 2.02 us at worst (ss_hot).
   * - S1
     - The start-up row timed each run to 1 percent of its own final current. A start-up that works only from an EN edge would leave a supply ramp with EN tied high dead, yet settle on its own leakage at once, and the row would pass.
     - high
     - Each run is timed against the current of a run that a kick into the bias core forces into the started state, and a run that never reaches it reports its whole window.
     - The startup bench, and the planted fault tests/faults/startup_enable_edge_only.patch, which must fail the startup row.

2. Not covered yet
==================

The extracted checks of R8 and of the mismatch rows wait for the drawn core. The operating-point tables of R1 and R6 and the trim plot of R3 wait for the datasheet.
