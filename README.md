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

RESULTS_TABLE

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
| `make crossings` | the ac, noise, trim, startup and headroom benches at the six crossings of scripts/crossings.toml, outside CI |
| `make trim-codes` | the chosen trim codes of the last sign-off run and of the crossings |

`.ci/run` installs what CI needs and calls `make check`. Only pytest is taken from PyPI. CI_TIME

## 5. Tree

The project is laid out as follows.

| Folder | Contents |
|---|---|
| lna/ | one SPICE subcircuit a block, and the top level |
| layout/ | the Magic script of the core and the script that writes its simulation netlist |
| benches/ | ngspice testbenches (ac, noise, power, tran, stab, startup, headroom, core) and their shared fixture |
| trim/ | the trim code search |
| signoff/ | sign-off configurations, locked limits copy and the pending list |
| scripts/ | the results table of `make`, the crossings configuration, the trim code table and the layout picture |
| doc/ | design review table, design notes and the layout picture |
| tests/ | tests of the trim search, the headroom bench and the netlist script, their inputs in tests/cases/, planted faults in tests/faults/ |
