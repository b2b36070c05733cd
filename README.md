# Gumbal Balun LNA

Gumbal is an inductorless noise-cancelling balun LNA in SKY130 for the receiver of a wearable sensor-node radio. It takes a single-ended 50 ohm antenna from 868 MHz to 2.45 GHz and drives a mixer differentially. A common-gate (CG) stage matches the input and gives the non-inverting output, and a cascoded common-source (CS) stage senses the same node and gives the inverting output. With the CS path gain equal to the CG path gain, the CG device's noise cancels in the difference while the signal adds. The CS degeneration is a 4-bit binary trim that balances the outputs. AC-coupled source followers drive the two 200 fF mixer inputs. The signal path uses nfet_01v8 only, at 1.8 V and without forward body bias.

This release is the first cut on transistors: every block is a hand-written SPICE subcircuit, simulated with junction areas and estimated wire loads. No block is drawn yet, so every figure below comes from the schematic.

## 1. Block diagram

The three leaf cells and their bias lines are connected as follows.

```
              VDD                               VDD
               |                                 |
             Rcg 250                           Rcs 85
               |                                 |
               +-- CGOUT --||-- follower -- OUTP +-- CSOUT --||-- follower -- OUTN
               |      (Ceq)                      |
   CGBIAS --| CG 90/0.15                CASBIAS --| cascode 240/0.15
               |                                 |
  RFIN --------+------||----- CSGATE --------| CS 320/0.15
               |     5 pF       |                |
   SINKBIAS --| sink            20k              +-- degeneration 3.6 ohm at code 8
               |               CSBIAS                (TRIM3..TRIM0)
              200

   gumbal_bias: constant-gm core with start-up, replicas, IBIAS mirror,
                enable inverters and an RC filter on every bias line
```

## 2. Pins

The top cell `gumbal_lna` (lna/gumbal_lna.spice) has these pins, in this order.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, biased inside at VDD minus the CG gate-source voltage (0.87 V at typical), so it must be AC-coupled |
| OUTP | output | non-inverting output (CG path), 200 fF mixer load |
| OUTN | output | inverting output (CS path), 200 fF mixer load |
| IBIAS | input | 20 uA reference current, sunk into the IP, sets the follower current |
| EN | input | enable, active high, 1.8 V CMOS |
| TRIM3 TRIM2 TRIM1 TRIM0 | input | trim word, binary, TRIM3 is the MSB, code 8 is the centre |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and return |

A source with a DC path to ground would steal the CG current, so every testbench places a 1 nF DC block between the 50 ohm source and the 100 fF pad.

## 3. Results

The following figures come from `signoff run signoff/gumbal.toml` on the schematic, with the trim code chosen by the trim search at each corner (code 8 for gain and noise). Mismatch figures are the worst of 30 fixed-seed samples at tt.

| Row | Limit | tt | ss_hot | ss_cold | ss_hot_rclow | ff_cold | Status |
|---|---|---|---|---|---|---|---|
| Gain, lowest 0.4 to 2.5 GHz (dB) | at least 10 | 15.23 | 15.19 | 14.86 | 14.95 | 14.70 | met |
| NF at 0.9 GHz (dB) | at most 4.5 | 4.12 | 4.61 | 3.70 | 4.92 | 3.75 | missed at hot corners |
| NF at 2.45 GHz (dB) | at most 5.0 | 4.52 | 5.30 | 4.18 | 5.42 | 3.86 | missed at hot corners |
| S11, highest 0.4 to 2.5 GHz (dB) | at most -8 | -9.11 | -9.11 | -9.24 | -9.71 | -8.72 | met |
| Imbalance after trim (dB) | at most 1.0 | 0.04 | 0.02 | 0.03 | 0.01 | 0.11 | met |
| Imbalance at code 8 (dB) | printed | 0.18 | 0.17 | 0.03 | 0.55 | 0.76 | |
| Chosen code | | 7 | 7 | 8 | 14 | 4 | |
| Phase error at chosen code (deg) | at most 10 | 3.6 | 7.4 | 7.6 | 3.5 | 0.05 | met |
| Imbalance, 30 samples (dB) | at most 1.0 | 0.08 | | | | | met |
| Phase error, 30 samples (deg) | at most 10 | 4.6 | | | | | met |
| Supply power (mW) | at most 24 | 22.6 | | | | | met |
| Transient gain from enable (dB) | at least 10 | 15.26 | 15.24 | 14.90 | 14.98 | 14.71 | met |
| Lowest real part of port impedances (ohm) | at least 0 | 3.93 | 3.62 | 3.55 | 3.91 | 4.20 | met |
| Start-up time (us) | at most 5 | 1.65 | 2.02 | 2.01 | 1.21 | 1.29 | met |

The noise figure misses its limits at the two hot corners, and signoff/pending lists both rows with these figures. The behavioural model, the layout of the core and its extraction are not built yet, so the model row and every extracted figure are pending as well. `make check` prints the whole pending list.

## 4. Set-up

The project needs the `signoff` command, which judges every row of the specification, together with ngspice 45 and the SKY130 PDK under `$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the pending list. On a fresh machine these two commands do the whole set-up and run:

```
make          # typical-corner benches and a results table
make check    # tests, then signoff run on signoff/gumbal.toml, then the pending list
```

`make trim` runs the trim search at every corner and mismatch sample. `.ci/run` installs what CI needs and calls `make check`. Only pytest is taken from PyPI. On this machine `.ci/run` took 1 min 55 s of wall time on 8 cores, in a clean clone with an empty HOME.

## 5. Tree

The project is laid out as follows.

| Folder | Contents |
|---|---|
| lna/ | one SPICE subcircuit a block, and the top level |
| benches/ | ngspice testbenches (ac, noise, power, tran, stab, startup) and their shared fixture |
| trim/ | the trim code search |
| signoff/ | sign-off configuration, locked limits copy and the pending list |
| scripts/ | the results table of `make` |
| doc/ | design review table and design notes |
| tests/ | trim search tests, their inputs in tests/cases/, planted faults in tests/faults/ |
