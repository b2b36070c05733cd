# Gumbal Balun LNA

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A cascoded common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. The CS degeneration is a 4-bit binary trim that balances the outputs. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

This release carries revision 2 of the input stage and revision 4 of the trim. In the input stage a replica in the bias cell holds RFIN at the sink's drop plus its saturation voltage and margin, independent of the CG gate-source voltage, and the CG is cascoded with its gate at VDD. The trim range is sized at the worst corner: four fixed degeneration units' conductance, switches of 120 um a unit weight, a CS replica that copies the trim so that the CS current holds over the codes, and a 1:10 sink replica whose mismatch no longer sets the spread of the balance point. Revision 4 sets phase and range together. A 180 fF capacitor at the CS cascode source delays the CS path, which the cascoded CG path lags at every corner, and a 6.5 pF DC block in place of 5 pF returns the CS-path gain that the delay costs. A half-weight segment on HALF takes the place of half a fixed unit, so that a held code keeps its level while a calibration trial sits half a step lower. The top level ties HALF high. The core (gumbal_core) is drawn in Magic, with the CG and the CS as interdigitated ratioed units in one row, and every row is signed off with it extracted. The bias cell and the followers are still schematics with estimated wire loads.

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
   CGBIAS --| CG 200/0.15                           +-- CASSRC --|| 180 fF -- VSS
               |                                    |
  RFIN --------+-------||------ CSGATE ----------| CS 320/0.15
               |     6.5 pF       |                 |
 SINKBIAS --| sink 100/0.15       20k               +-- degeneration, 34 ohm units: 3 fixed,
               |                CSBIAS                  2 in series fixed, 2 in series on HALF,
              155                                       1/2/4/8 switched (TRIM3..TRIM0)

   gumbal_bias: weak-inversion constant-gm core with start-up, CG gate and
                input-level replica, sink replica (1:10), CS replica with a
                1:40 copy of the trim and HALF, cascode and follower replicas, IBIAS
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
| TRIM3 TRIM2 TRIM1 TRIM0 | input | trim word, chosen at the operating temperature and supply (datasheet, section 9), binary, TRIM3 is the MSB, code 8 is the centre |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |

A source with a DC path to ground would steal the CG current, so every testbench places a 1 nF DC block between the 50 ohm source and the 100 fF pad.

## 3. Results

The following figures come from `signoff run signoff/gumbal.toml` with gumbal_core extracted (Magic capacitance extraction, fingers merged and resistor contact heads added by `make extract`) and gumbal_bias and gumbal_sf as schematics. The two model rows come from the behavioural model (model/gumbal_lna.sv) in Icarus, with its parameters fitted at the same corner from those netlists. Gain, NF and S11 are at code 8, imbalance and phase error at the code that the trim search chooses at each corner, at that corner's own temperature and supply, with the half-weight segment on, and the mismatch figures are the worst of 30 fixed-seed samples at each of tt, ss_cold and ff_hot_rclow. The rows below the transient gain are the project's own. The last two rows, the CS cascode margin and the half-weight drop (benches/half.sp), come from `signoff sim` of the headroom and half benches on the same netlists.

| Row | Limit | tt | ss_cold | ss_hot_rclow | ff_hot_rclow | ff_hot_rchigh | Status |
|---|---|---|---|---|---|---|---|
| Gain, lowest 0.4 to 2.5 GHz (dB) | at least 10 | 15.71 | 15.53 | 15.45 | 13.55 | 13.43 | met |
| NF at 0.9 GHz (dB) | at most 4.5 | 4.41 | 3.86 | 5.15 | 5.34 | 4.99 | out of reach at the hot corners |
| NF at 2.45 GHz (dB) | at most 5.0 | 5.09 | 4.65 | 6.05 | 6.25 | 6.14 | out of reach at tt and the hot corners |
| S11, highest 0.4 to 2.5 GHz (dB) | at most -8 | -9.21 | -8.83 | -9.35 | -8.82 | -8.10 | met |
| Imbalance after trim (dB) | at most 1.0 | 0.10 | 0.02 | 0.00 | 0.01 | 0.05 | met |
| Imbalance at code 8 (dB) | printed | 1.23 | 1.48 | 0.15 | 0.21 | 0.43 | |
| Phase error at chosen code (deg) | at most 10 | 3.30 | 4.93 | 0.71 | 1.35 | 0.61 | met |
| Imbalance, 30 samples, worst (dB) | at most 1.0 | 0.17 | 0.23 | | 0.05 | | met |
| Phase error, 30 samples, worst (deg) | at most 10 | 4.56 | 6.68 | | 2.24 | | met |
| Supply power (mW) | at most 24 | 22.58 | | | | | met |
| Model against transistors, gain at 2.45 GHz (dB), model | at most 0.5 | 0.001 | 0.002 | 0.010 | 0.001 | 0.002 | met |
| Input 1 dB compression at 900 MHz (dBm), model, stretch | at least -15 | -10.50 | -12.82 | -12.73 | -9.43 | -10.40 | met |
| Transient gain from enable (dB) | at least 10 | 15.76 | 15.58 | 15.53 | 13.61 | 13.49 | met |
| Lowest real part of port impedances (ohm) | at least 0 | 2.33 | 2.17 | 2.51 | 2.37 | 2.09 | met |
| Start-up time (us) | at most 5 | 3.08 | 3.49 | 2.40 | 2.39 | 3.42 | met |
| Smallest Vds - Vdsat at codes 8, 0 and 15 (mV) | at least 100 | 123 | 105 | 108 | 115 | 127 | met |
| CG gate replica pfet Vds - Vdsat (mV) | at least 150 | 475 | 358 | 175 | 247 | 294 | met |
| CS current over codes 8, 0 and 15 (%) | at most 10 | 0.6 | 0.3 | 1.9 | 0.3 | 2.9 | met |
| CS cascode Vds - Vdsat at codes 8, 0 and 15 (mV) | printed | 526 | 519 | 118 | 242 | 274 | |
| Drop from held to trial level at codes 0, 8 and 15 (steps) | 0.4 to 0.8 | 0.53 to 0.67 | 0.53 to 0.66 | 0.54 to 0.69 | 0.54 to 0.69 | 0.54 to 0.67 | met |
| Largest trim step (dB) | at most 0.75 | 0.66 | 0.65 | | 0.58 | | met |
| Chosen code | 1 to 14 | 3 | 2 | 9 | 10 | 5 | met |
| Chosen code, 30 samples | 1 to 14 | 2 to 4 | 1 to 3 | | 7 to 13 | | met |

The noise rows miss their limits at the three hot corners, and the row at 2.45 GHz also at tt (5.09 dB). The lock records them as out of reach with three attempt records (doc/attempts/), and signoff/pending lists both with these figures, so `signoff run` ends in SIGNOFF OPEN for this configuration. The blocking term is the CS device, whose drain noise at its 22 uA/um is 1.96 times 4kT gm at 0.9 GHz (`make cs-noise`). Revision 4 took the phase error at ss_cold from 8.66 to 4.93 deg (6.68 deg at worst over 30 samples) at a cost of 0.08 to 0.16 dB of S11, up to 0.11 dB of gain and 0.03 to 0.09 dB of NF at 2.45 GHz (doc/design_notes.rst, section 11). The core alone passes its own configuration, `signoff run signoff/gumbal_core.toml`, with SIGNOFF PASS: zero DRC errors, an LVS match, the layout fault caught and a core gain of 14.1 to 17.4 dB at 2.45 GHz on ideal bias lines (benches/core.sp). `make check` prints the pending list. The CG and the CS share one row of 40 um units, S G S G SS G SS G S G S, with both centroids at the row centre and ten diffusion breaks (datasheet, section 13). The datasheet, doc/datasheet.rst, gives the operating point per corner, the noise breakdown by device, the trim codes at every corner and crossing, the model and its fit, plots, and the changes from the reference design. The drawn core is shown below (doc/gumbal_core_layout.png, 178.7 x 142.3 um).

The balance calibration of the plan's section 11 is built in part. Its front end (lna/gumbal_det.spice, lna/gumbal_cmp.spice) runs as schematic beside the LNA with the core extracted, and its logic (rtl/gumbal_cal.sv) runs against a real-number model of that front end. The front-end figures below come from the same sign-off run, at the five lock corners, and the logic's from its testbench and the stock OpenROAD flow.

| Figure | Value |
|---|---|
| Sample difference per dB of imbalance at -25 dBm | 25.1 (ff_hot_rclow) to 64.4 mV/dB |
| Ripple on a sample | 0.19 mV at most |
| Load on an output, and the LNA's gain, S11 and balance change with the front end attached | 19.3 fF, 0.027 dB, 0.001 dB and 0.026 dB at most |
| Comparator flip point with noise, mean and 3 sigma over 30 mismatch samples at tt and ff_hot_rclow | within -1.55 and +1.76 mV |
| Sample settling to 0.1 dB after a code step and after a selector change (ss_cold, ss_hot_rclow) | 744 and 232 ns, against waits of 880 and 280 ns at 50 MHz |
| Front-end current, enabled and disabled | 125 to 141 uA, 446 nA at most |
| Logic testbench (455 cases) and reset test | no failure, no X or Z |
| Routed logic, sky130_fd_sc_hd | 284 cells, 5921 um2, no DRC violation, setup slack 2.08 and 2.70 ns, hold slack 0.63 and 0.16 ns at the slow and fast corners with a 5 percent derate |

The calibration's pins and the loop closed on transistors are not built yet, and signoff/pending lists them. The half-weight segment is in the core, tied on.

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

`.ci/run` installs what CI needs and calls `make`, then `make check`. It expects the stock OpenROAD flow at `$FLOW_HOME` (/opt/orfs/flow when unset). Only pytest and matplotlib (for the tests of `make plots`) are taken from PyPI. Icarus Verilog 13 (`iverilog -g2012`) runs the model. On this machine `.ci/run` took 20 min 58 s of wall time on 8 cores, in a clean clone with an empty HOME, and `make` alone 7 min 48 s.

## 5. Tree

The project is laid out as follows.

| Folder | Contents |
|---|---|
| lna/ | one SPICE subcircuit a block, and the top level; gumbal_det and gumbal_cmp are the calibration's detector and comparator |
| rtl/ | the calibration logic, gumbal_cal.sv |
| flow/ | the script, configuration and constraints that take gumbal_cal through the stock OpenROAD flow |
| layout/ | the Magic script of the core and the script that writes its simulation netlist |
| benches/ | ngspice testbenches (ac, noise, power, tran, stab, startup, headroom, half, core, and det_slope, det_load, det_settle and cmp_offset for the calibration front end) and their shared fixture |
| trim/ | the trim code search |
| model/ | the real-number model, its self-checking testbench, the model bench that fits it and the sweep script, and the calibration's front-end model, testbenches and their runner |
| signoff/ | sign-off configurations, locked limits copy and the pending list |
| scripts/ | the results table of `make`, the crossings and datasheet configurations, the trim code table, the noise breakdown, the plots and the layout picture |
| doc/ | datasheet, design review table, design notes and the plots |
| tests/ | tests of the trim search, the headroom bench, the half-weight segment bench, the netlist script, the model, the model bench, the noise breakdown, the plots, the calibration bench and the flow script, their inputs in tests/cases/, planted faults in tests/faults/ |
