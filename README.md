# Gumbal Balun LNA

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A cascoded common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. The CS degeneration is a 4-bit binary trim that balances the outputs. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

This release carries revision 2 of the input stage and revision 3 of the trim range. In the input stage a replica in the bias cell holds RFIN at the sink's drop plus its saturation voltage and margin, independent of the CG gate-source voltage, and the CG is cascoded with its gate at VDD. The trim range is sized at the worst corner: four fixed degeneration units, switches of 120 um a unit weight, a CS replica that copies the trim so that the CS current holds over the codes, and a 1:10 sink replica whose mismatch no longer sets the spread of the balance point. Every lock corner, crossing and locked mismatch sample chooses a code from 2 to 14. The core (gumbal_core) is drawn in Magic, with the CG and the CS as interdigitated ratioed units in one row, and every row is signed off with it extracted. The bias cell and the followers are still schematics with estimated wire loads.

## 1. Block diagram

The three leaf cells and their bias lines are connected as follows.

```
              VDD                                  VDD
               |                                    |
          Rcg 240 (14 units)                   Rcs 120 (28 units)
               |                                    |
               +-- CGOUT --||-- follower -- OUTP    +-- CSOUT --||-- follower -- OUTN
               |                                    |   (Ceq 80 fF)
    CGCAS --| cascode 120/0.15            CASBIAS --| cascode 320/0.15
               |                                    |
   CGBIAS --| CG 200/0.15                           |
               |                                    |
  RFIN --------+-------||------ CSGATE ----------| CS 320/0.15
               |      5 pF        |                 |
 SINKBIAS --| sink 100/0.15       20k               +-- degeneration, 34 ohm units,
               |                CSBIAS                  4 fixed, 1/2/4/8 switched (TRIM3..TRIM0)
              155

   gumbal_bias: weak-inversion constant-gm core with start-up, CG gate and
                input-level replica, sink replica (1:10), CS replica with a
                1:40 copy of the trim, cascode and follower replicas, IBIAS
                mirror, enable inverters, RC filter on every bias line
```

## 2. Pins

The top cell `gumbal_lna` (lna/gumbal_lna.spice) has these pins, in this order.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, biased inside at 0.36 to 0.51 V over the lock corners (0.45 V at typical), so it must be AC-coupled |
| OUTP | output | non-inverting output (CG path), 200 fF mixer load |
| OUTN | output | inverting output (CS path), 200 fF mixer load |
| IBIAS | input | 20 uA reference current, sunk into the IP, sets the follower current |
| EN | input | enable, active high, 1.8 V CMOS |
| TRIM3 TRIM2 TRIM1 TRIM0 | input | trim word, binary, TRIM3 is the MSB, code 8 is the centre |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |

A source with a DC path to ground would steal the CG current, so every testbench places a 1 nF DC block between the 50 ohm source and the 100 fF pad.

## 3. Results

The following figures come from `signoff run signoff/gumbal.toml` with gumbal_core extracted (Magic capacitance extraction, fingers merged and resistor contact heads added by `make extract`) and gumbal_bias and gumbal_sf as schematics. The two model rows come from the behavioural model (model/gumbal_lna.sv) in Icarus, with its parameters fitted at the same corner from those netlists. Gain, NF and S11 are at code 8, imbalance and phase error at the code that the trim search chooses at each corner, and the mismatch figures are the worst of 30 fixed-seed samples at tt and of 30 at ff_hot_rclow. The rows below the transient gain are the project's own.

| Row | Limit | tt | ss_cold | ss_hot_rclow | ff_hot_rclow | ff_hot_rchigh | Status |
|---|---|---|---|---|---|---|---|
| Gain, lowest 0.4 to 2.5 GHz (dB) | at least 10 | 15.74 | 15.58 | 15.47 | 13.57 | 13.54 | met |
| NF at 0.9 GHz (dB) | at most 4.5 | 4.44 | 3.88 | 5.18 | 5.38 | 5.02 | out of reach at the hot corners |
| NF at 2.45 GHz (dB) | at most 5.0 | 5.06 | 4.60 | 6.00 | 6.21 | 6.05 | out of reach at tt and the hot corners |
| S11, highest 0.4 to 2.5 GHz (dB) | at most -8 | -9.37 | -8.96 | -9.51 | -8.96 | -8.18 | met |
| Imbalance after trim (dB) | at most 1.0 | 0.12 | 0.03 | 0.01 | 0.01 | 0.11 | met |
| Imbalance at code 8 (dB) | printed | 1.22 | 1.50 | 0.15 | 0.23 | 0.57 | |
| Phase error at chosen code (deg) | at most 10 | 6.67 | 8.66 | 3.88 | 4.69 | 5.11 | met |
| Imbalance, 30 samples, worst (dB) | at most 1.0 | 0.21 | | | 0.06 | | met |
| Phase error, 30 samples, worst (deg) | at most 10 | 8.21 | | | 5.77 | | met |
| Supply power (mW) | at most 24 | 22.58 | | | | | met |
| Model against transistors, gain at 2.45 GHz (dB), model | at most 0.5 | 0.000 | 0.002 | 0.012 | 0.002 | 0.001 | met |
| Input 1 dB compression at 900 MHz (dBm), model, stretch | at least -15 | -10.44 | -12.76 | -12.66 | -9.35 | -10.35 | met |
| Transient gain from enable (dB) | at least 10 | 15.79 | 15.63 | 15.55 | 13.63 | 13.60 | met |
| Lowest real part of port impedances (ohm) | at least 0 | 2.38 | 2.23 | 2.57 | 2.44 | 2.17 | met |
| Start-up time (us) | at most 5 | 2.87 | 3.26 | 2.22 | 2.22 | 3.22 | met |
| Smallest Vds - Vdsat at codes 8, 0 and 15 (mV) | at least 100 | 124 | 106 | 108 | 115 | 129 | met |
| CG gate replica pfet Vds - Vdsat (mV) | at least 150 | 475 | 358 | 175 | 247 | 294 | met |
| CS current over codes 8, 0 and 15 (%) | at most 10 | 0.6 | 0.3 | 1.7 | 0.3 | 2.7 | met |
| Largest trim step (dB) | at most 0.75 | 0.64 | | | 0.56 | | met |
| Chosen code | 1 to 14 | 3 | 2 | 9 | 10 | 5 | met |
| Chosen code, 30 samples | 1 to 14 | 2 to 4 | | | 7 to 14 | | met |

The noise rows miss their limits at the three hot corners, and the row at 2.45 GHz also at tt (5.06 dB). The lock records them as out of reach with three attempt records (doc/attempts/), and signoff/pending lists both with these figures, so `signoff run` ends in SIGNOFF OPEN for this configuration. The blocking term is the CS device, whose drain noise at its 22 uA/um is 1.96 times 4kT gm at 0.9 GHz (`make cs-noise`). Over the six crossings of the specification's ranges (`make crossings`) the trim chooses codes 2 to 6, and every row but the noise rows is met. The core alone passes its own configuration, `signoff run signoff/gumbal_core.toml`, with SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught and a core gain of 14.3 to 17.4 dB at 2.45 GHz on ideal bias lines (benches/core.sp). `make check` prints the pending list. The CG and the CS share one row of 40 um units, S G S G SS G SS G S G S, with both centroids at the row centre and ten diffusion breaks (datasheet, section 13). The datasheet, doc/datasheet.rst, gives the operating point per corner, the noise breakdown by device, the trim codes at every corner and crossing, the model and its fit, plots, and the changes from the reference design. The drawn core is shown below (doc/gumbal_core_layout.png, 157.1 x 141.3 um).

The balance calibration of the plan's section 11 is built in part. Its front end (lna/gumbal_det.spice, lna/gumbal_cmp.spice) runs as schematic beside the LNA with the core extracted, and its logic (rtl/gumbal_cal.sv) runs against a real-number model of that front end. The front-end figures below come from the same sign-off run, at the five lock corners, and the logic's from its testbench and the stock OpenROAD flow.

| Figure | Value |
|---|---|
| Sample difference per dB of imbalance at -25 dBm | 25.5 (ff_hot_rclow) to 62.8 mV/dB, 26.6 to 55.7 mV/dB at the six crossings |
| Ripple on a sample | 0.19 mV at most |
| Load on an output, and the LNA's gain, S11 and balance change with the front end attached | 19.3 fF, 0.027 dB, 0.001 dB and 0.026 dB at most |
| Comparator flip point with noise, mean and 3 sigma over 30 mismatch samples at tt and ff_hot_rclow | within -1.55 and +1.76 mV |
| Sample settling to 0.1 dB after a code step and after a selector change (ss_cold, ss_hot_rclow) | 693 and 237 ns, against waits of 880 and 280 ns at 50 MHz |
| Front-end current, enabled and disabled | 125 to 141 uA, 446 nA at most |
| Logic testbench (455 cases) and reset test | no failure, no X or Z |
| Routed logic, sky130_fd_sc_hd | 284 cells, 5921 um2, no DRC violation, setup slack 2.08 and 2.70 ns, hold slack 0.63 and 0.16 ns at the slow and fast corners with a 5 percent derate |

The half-weight trim segment, the pins and the loop closed on transistors are not built yet, and signoff/pending lists them.

![gumbal_core layout](doc/gumbal_core_layout.png)

## 4. Set-up

The project needs the `signoff` command, which judges every row of the specification, together with ngspice 45, Magic and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. On a fresh machine these two commands do the whole set-up and run:

```
make          # typical-corner benches and a results table
make check    # tests, the drawn core, then signoff run on every configuration in signoff/, then the pending list
```

`make` fails when a bench cannot run or misses a row that is not on signoff/pending. The results table marks the pending misses (today NF at 2.45 GHz, 5.06 dB) and the stretch rows.

The other targets are the following.

| Target | What it does |
|---|---|
| `make layout` | draws gumbal_core from layout/gumbal_core.tcl into build/layout/ |
| `make extract` | extracts the core with `signoff extract` and writes the simulation netlist that signoff/gumbal.toml uses (layout/extracted.tcl merges the fingers and adds the resistor contact heads) |
| `make layout-png` | redraws doc/gumbal_core_layout.png |
| `make trim` | the trim search at every lock corner and mismatch sample |
| `make crossings` | the ac, noise, trim, startup, headroom, model, det_slope and cmp_offset benches at the six crossings of scripts/crossings.toml, outside CI |
| `make trim-codes` | the chosen trim codes of the last sign-off run and of the crossings |
| `make noise-breakdown` | the share of F - 1 of each device group at tt, with the core extracted |
| `make cs-noise` | the drain noise of the CS device alone at its bias, over 4kT gm, at 27 and 85 C |
| `make plots` | redraws the doc/plot_*.png plots from the last whole sign-off run |
| `make model-sweeps` | the model at every lock corner of the last sign-off run, with a 0.05 dB power sweep and the imbalance at every code |
| `make cal-logic` | the calibration logic's self-checking testbench and reset test in Icarus |
| `make cal-flow` | the calibration logic through the stock OpenROAD flow (sky130hd), with DRC violations and the slack at the slow and fast corners |
| `make cal-tables` | rewrites the testbench's model tables in tests/cases/cal_tables/ from the last whole sign-off run |
| `make cal-png` | redraws doc/gumbal_cal_layout.png from the last `make cal-flow` |

`.ci/run` installs what CI needs and calls `make`, then `make check`. It expects the stock OpenROAD flow at `$FLOW_HOME` (/opt/orfs/flow when unset). Only pytest and matplotlib (for the tests of `make plots`) are taken from PyPI. Icarus Verilog 13 (`iverilog -g2012`) runs the model. On this machine `.ci/run` took 24 min 20 s of wall time on 8 cores, in a clean clone with an empty HOME, about 16 min more than before the calibration benches, the flow and the 60 comparator mismatch runs were added.

## 5. Tree

The project is laid out as follows.

| Folder | Contents |
|---|---|
| lna/ | one SPICE subcircuit a block, and the top level; gumbal_det and gumbal_cmp are the calibration's detector and comparator |
| rtl/ | the calibration logic, gumbal_cal.sv |
| flow/ | the script, configuration and constraints that take gumbal_cal through the stock OpenROAD flow |
| layout/ | the Magic script of the core and the script that writes its simulation netlist |
| benches/ | ngspice testbenches (ac, noise, power, tran, stab, startup, headroom, core, and det_slope, det_load, det_settle and cmp_offset for the calibration front end) and their shared fixture |
| trim/ | the trim code search |
| model/ | the real-number model, its self-checking testbench, the model bench that fits it and the sweep script, and the calibration's front-end model, testbenches and their runner |
| signoff/ | sign-off configurations, locked limits copy and the pending list |
| scripts/ | the results table of `make`, the crossings and datasheet configurations, the trim code table, the noise breakdown, the plots and the layout picture |
| doc/ | datasheet, design review table, design notes and the plots |
| tests/ | tests of the trim search, the headroom bench, the netlist script, the model, the model bench, the noise breakdown, the plots, the calibration bench and the flow script, their inputs in tests/cases/, planted faults in tests/faults/ |
