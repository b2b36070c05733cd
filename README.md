# Gumbal Balun LNA

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A cascoded common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. The CS degeneration is a 4-bit binary trim that balances the outputs. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

This release carries revision 2 of the input stage: a replica in the bias cell holds RFIN at the sink's drop plus its saturation voltage and margin, independent of the CG gate-source voltage, and the CG is cascoded with its gate at VDD. The core (gumbal_core) is drawn in Magic and every row is signed off with it extracted. The bias cell and the followers are still schematics with estimated wire loads.

## 1. Block diagram

The three leaf cells and their bias lines are connected as follows.

```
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
```

## 2. Pins

The top cell `gumbal_lna` (lna/gumbal_lna.spice) has these pins, in this order.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, biased inside at 0.36 to 0.50 V over the lock corners (0.45 V at typical), so it must be AC-coupled |
| OUTP | output | non-inverting output (CG path), 200 fF mixer load |
| OUTN | output | inverting output (CS path), 200 fF mixer load |
| IBIAS | input | 20 uA reference current, sunk into the IP, sets the follower current |
| EN | input | enable, active high, 1.8 V CMOS |
| TRIM3 TRIM2 TRIM1 TRIM0 | input | trim word, binary, TRIM3 is the MSB, code 8 is the centre |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |

A source with a DC path to ground would steal the CG current, so every testbench places a 1 nF DC block between the 50 ohm source and the 100 fF pad.

## 3. Results

The following figures come from `signoff run signoff/gumbal.toml` with gumbal_core extracted (Magic capacitance extraction, fingers merged and resistor contact heads added by `make extract`) and gumbal_bias and gumbal_sf as schematics. The two model rows come from the behavioural model (model/gumbal_lna.sv) in Icarus, with its parameters fitted at the same corner from those netlists. Gain, NF and S11 are at code 8, imbalance and phase error at the code that the trim search chooses at each corner, and the mismatch figures are the worst of 30 fixed-seed samples at tt. The last two rows are the project's own headroom rows.

| Row | Limit | tt | ss_cold | ss_hot_rclow | ff_hot_rclow | ff_hot_rchigh | Status |
|---|---|---|---|---|---|---|---|
| Gain, lowest 0.4 to 2.5 GHz (dB) | at least 10 | 15.79 | 15.58 | 15.60 | 13.73 | 13.63 | met |
| NF at 0.9 GHz (dB) | at most 4.5 | 4.37 | 3.83 | 5.13 | 5.31 | 4.95 | missed at the hot corners |
| NF at 2.45 GHz (dB) | at most 5.0 | 4.95 | 4.51 | 5.88 | 6.08 | 5.95 | missed at the hot corners |
| S11, highest 0.4 to 2.5 GHz (dB) | at most -8 | -9.64 | -9.27 | -9.78 | -9.16 | -8.39 | met |
| Imbalance after trim (dB) | at most 1.0 | 0.01 | 0.06 | 0.04 | 0.37 | 0.00 | met |
| Imbalance at code 8 (dB) | printed | 0.39 | 0.34 | 0.44 | 0.80 | 0.49 | |
| Chosen code | | 5 | 5 | 15 | 15 | 15 | |
| Phase error at chosen code (deg) | at most 10 | 0.46 | 0.48 | 0.65 | 1.46 | 0.15 | met |
| Imbalance, 30 samples, worst (dB) | at most 1.0 | 0.09 | | | | | met |
| Phase error, 30 samples, worst (deg) | at most 10 | 1.20 | | | | | met |
| Supply power (mW) | at most 24 | 22.40 | | | | | met |
| Model against transistors, gain at 2.45 GHz (dB), model | at most 0.5 | 0.001 | 0.002 | 0.014 | 0.003 | 0.001 | met |
| Input 1 dB compression at 900 MHz (dBm), model, stretch | at least -15 | -10.36 | -12.53 | -12.17 | -9.21 | -10.14 | met |
| Transient gain from enable (dB) | at least 10 | 15.85 | 15.65 | 15.67 | 13.79 | 13.71 | met |
| Lowest real part of port impedances (ohm) | at least 0 | 2.45 | 2.30 | 2.63 | 2.53 | 2.26 | met |
| Start-up time (us) | at most 5 | 2.57 | 2.18 | 1.92 | 1.80 | 2.29 | met |
| Smallest Vds - Vdsat (mV) | at least 100 | 161 | 121 | 108 | 157 | 172 | met |
| CG gate replica pfet Vds - Vdsat (mV) | at least 150 | 475 | 358 | 175 | 247 | 294 | met |

The noise rows miss their limits at the three hot corners, and signoff/pending lists both with these figures, the four recorded attempts and the blocking term (doc/design_notes.rst, section 5). The core alone passes its own configuration, `signoff run signoff/gumbal_core.toml`, with SIGNOFF PASS: zero DRC errors, an LVS match, and a core gain of 14.9 to 17.3 dB at 2.45 GHz on ideal bias lines (benches/core.sp). The trim range and RFIN's supply dependence, two findings of the design review, also stay open there. `make check` prints the whole pending list. The datasheet, doc/datasheet.rst, gives the operating point per corner, the noise breakdown by device, the trim codes at every corner and crossing, the model and its fit, plots, and the changes from the reference design. The drawn core is shown below (doc/gumbal_core_layout.png, 164.1 x 136.1 um).

![gumbal_core layout](doc/gumbal_core_layout.png)

## 4. Set-up

The project needs the `signoff` command, which judges every row of the specification, together with ngspice 45, Magic and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. On a fresh machine these two commands do the whole set-up and run:

```
make          # typical-corner benches and a results table
make check    # tests, the drawn core, then signoff run on every configuration in signoff/, then the pending list
```

The other targets are the following.

| Target | What it does |
|---|---|
| `make layout` | draws gumbal_core from layout/gumbal_core.tcl into build/layout/ |
| `make extract` | extracts the core with `signoff extract` and writes the simulation netlist that signoff/gumbal.toml uses (layout/extracted.tcl merges the fingers and adds the resistor contact heads) |
| `make layout-png` | redraws doc/gumbal_core_layout.png |
| `make trim` | the trim search at every lock corner and mismatch sample |
| `make crossings` | the ac, noise, trim, startup, headroom and model benches at the six crossings of scripts/crossings.toml, outside CI |
| `make trim-codes` | the chosen trim codes of the last sign-off run and of the crossings |
| `make noise-breakdown` | the share of F - 1 of each device group at tt, with the core extracted |
| `make plots` | redraws the doc/plot_*.png plots from the last whole sign-off run |
| `make model-sweeps` | the model at every lock corner of the last sign-off run, with a 0.05 dB power sweep and the imbalance at every code |

`.ci/run` installs what CI needs and calls `make check`. Only pytest and matplotlib (for the tests of `make plots`) are taken from PyPI. Icarus Verilog 13 (`iverilog -g2012`) runs the model. On this machine `.ci/run` took 5 min 35 s of wall time on 8 cores, in a clean clone with an empty HOME.

## 5. Tree

The project is laid out as follows.

| Folder | Contents |
|---|---|
| lna/ | one SPICE subcircuit a block, and the top level |
| layout/ | the Magic script of the core and the script that writes its simulation netlist |
| benches/ | ngspice testbenches (ac, noise, power, tran, stab, startup, headroom, core) and their shared fixture |
| trim/ | the trim code search |
| model/ | the real-number model, its self-checking testbench, the model bench that fits it and the sweep script |
| signoff/ | sign-off configurations, locked limits copy and the pending list |
| scripts/ | the results table of `make`, the crossings and datasheet configurations, the trim code table, the noise breakdown, the plots and the layout picture |
| doc/ | datasheet, design review table, design notes and the plots |
| tests/ | tests of the trim search, the headroom bench, the netlist script, the model, the model bench, the noise breakdown and the plots, their inputs in tests/cases/, planted faults in tests/faults/ |
