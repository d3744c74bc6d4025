# makneuron

makneuron is a transresistance neuron hard macro for SKY130 with 1.8 V devices. It turns the summed synapse current of one classifier node (0 to 2 uA into IN) into a quasi-linear voltage at OUT that drives 100 kOhm in parallel with 2 pF. An input mirror copies the current into a diode-connected M3 in series with a long-channel M4 held in triode, and a follower with a strong loop buffers that node. The enable pin wakes the whole macro in under a microsecond and cuts it to tens of nanoamperes at most when off (0.91 us and 29.5 nA at the worst corners, schematic, from the sign-off run of section 3), since the classifier runs only for a short window per heartbeat.

The circuit follows the quasi-linear transresistor with an atypical voltage follower of "Versatile Low-Output-Resistance Low-Voltage Current-to-Voltage Analog Converter" (R. Wojtyna, Sections III to VI), carried to the kit's 1.8 V devices with a second input mirror, an lvt follower load and output device, and Miller compensation with a zero resistor.

## 1 Block diagram

The five leaf blocks are xschem schematics, and spice/makneuron.spice connects them.

```
                                                              VDD
  IN ──> [input_mirror] ──VO──┬──> [follower_pair] ──G1──> [output_pair] ──┬──> OUT
         M1:M2 NMOS, M5:M6    │      INP        INN ^       M10, M20, Cc, Rz │    100k || 2p
         PMOS, M2 switch      │                     └─────────────────────────┘
                       [triode_resistor]
                       M3 diode over M4 (triode, gate on VGT)
  EN ──> [bias] ──> VBN, VGT, ENB, ENI to every block
         beta multiplier, start-up, VGT replica
```

## 2 Pins

The macro has the five pins in the following table.

| Pin | Direction | Description |
|-----|-----------|-------------|
| VDD | supply    | 1.62 to 1.98 V |
| VSS | ground    | 0 V |
| IN  | input     | summing node, 0 to 2 uA flowing in, 0.47 to 0.67 V over the three corners (schematic) |
| EN  | input     | high enables, VDD logic levels |
| OUT | output    | quasi-linear in IN, clamped to VSS when disabled |

## 3 Results at the typical corner

The following table gives each row of the specification at tt (1.8 V, 27 C) on the schematic with estimated wire loads. Every figure comes from `signoff run signoff/makneuron.toml` (schematic, corners tt, ss_cold and ff_hot, 30 mismatch samples for the follower error), and `make typical` prints the same figures. The model row has no figure because the model is not built yet.

| Row            | Figure at tt            | Limit            | Status at tt | Worst corner      |
|----------------|-------------------------|------------------|--------------|-------------------|
| function_tt    | 114.0 mV smallest step  | 30 mV or more    | met          | tt only           |
| function       | 114.0 mV                | 30 mV or more    | met          | 112.7 mV ss_cold  |
| clamp          | below 0.001 mV          | 10 mV or less    | met          | ff_hot, met       |
| span           | 0.494 V                 | 0.30 to 0.60 V   | met          | ss_cold, met      |
| linearity      | 3.21 %                  | 4 % or less      | met          | 4.36 % ff_hot, missed |
| linearity_stretch | 3.21 %               | 2 % or less      | missed (stretch) | 4.36 % ff_hot |
| follower_error | -5.3 to 8.8 mV (3 sigma)| 25 mV or less    | met          | 9.5 mV ff_hot     |
| rout           | 63 Ohm                  | 2000 Ohm or less | met          | 79 Ohm ff_hot     |
| phase_margin   | 67.4 deg (0.2 uA)       | 55 deg or more   | met          | 60.4 deg ff_hot   |
| startup        | 893 nA                  | 100 nA or more   | met          | 726 nA ss_cold    |
| wake           | 0.75 us                 | 5 us or less     | met          | 0.91 us ss_cold   |
| settle_stretch | 0.59 us                 | 2 us or less     | met (stretch)| 0.68 us ss_cold   |
| standby        | 0.35 nA                 | 200 nA or less   | met          | 29.5 nA ff_hot    |
| supply         | 27.0 uA                 | 50 uA or less    | met          | tt only           |
| model          | not built               | 15 mV or less    | open         |                   |

The startup bench reads the bias current through a sense copy of the bias unit whose gate is on VBN. The project adds the rows in the following table, judged in the same sign-off run (30 mismatch samples at each corner for the mismatch rows).

| Row                | Figure at tt                       | Limit          | Status at tt     | Worst corner            |
|--------------------|------------------------------------|----------------|------------------|-------------------------|
| wake_zero          | 43.8 us (IN at 0), 5.79 us (20 nA) | 5 us or less   | missed           | 44.1 us ff_hot          |
| wake_zero_final    | 96.2 mV (IN at 0)                  | -5 to 5 mV     | missed           | 96.2 mV tt              |
| span_mismatch      | 0.432 to 0.572 V                   | 0.30 to 0.60 V | met              | 0.656 V ss_cold, missed |
| linearity_mismatch | 2.32 to 4.45 %                     | 4 % or less    | missed (stretch) | 11.7 % ss_cold          |

Rows that are not met at every corner, and parts not built yet, are listed in signoff/pending, which CI prints.

## 4 Set-up and use

The machine must carry ngspice, xschem, Magic, the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Netlist the schematics and characterise the neuron at the typical corner, printing the figures:

    .ci/install && make typical

Pass the tests (post-script tests and the whole sign-off):

    .ci/install && make check

`make crossings` runs every bench at the crossed corners (sweeps/crossings.toml) for design work, outside CI. The design benches (triode, outstage and range) probe devices, so they are listed in sweeps/design.toml, which no sign-off run reads, and run on the schematic:

    signoff sim sweeps/design.toml triode --corner tt --schematic

`make layout` draws the core into layout/, and `make picture` redraws doc/makneuron_layout.png with KLayout's Python module (`PYTHON_EXE`).

## 5 Layout of the repository

The repository is arranged by view, as the following table shows.

| Path       | Holds |
|------------|-------|
| xschem/    | the five leaf schematics and symbols |
| spice/     | makneuron.spice, the core above the leaves |
| layout/    | makneuron.tcl, which draws the core and its open copy in Magic |
| benches/   | ngspice decks, and post/ with their post scripts |
| signoff/   | the copied limits, the configurations and the pending list |
| sweeps/    | configurations for design runs outside CI |
| doc/       | design review and design notes |
| tests/     | tests of the post scripts, their cases, and the planted faults |

## 6 Layout

layout/makneuron.tcl draws the five blocks as subcells with the kit's device generators, places them in makneuron with straight metal3 and metal4 routes, and writes makneuron_open, the same core with the strap from OUT to the follower's INN left out and INN on a pin. The core measures 88.4 by 92.8 um (8205 um2 of cell area in `signoff run signoff/makneuron_layout.toml`), and the Miller capacitor (27 by 27 um) takes its lower middle. VO, G1, VBN and VGT are labelled in the top cell, so benches can probe v(xdut.vo) on the extracted netlist. The picture doc/makneuron_layout.png is drawn from the GDS that `signoff extract` writes.

The matched devices are drawn as the following table shows. A dummy has drain, gate and source on one net, so LVS drops it.

| Devices       | Drawing |
|---------------|---------|
| M1, M2        | one row of six 2/2 um fingers, dummy M1 M2 M2 M1 dummy, dummies on IN |
| M5, M6        | one row of six 4/2 um fingers in the same order, dummies on NP |
| MA, MB        | one row of six 5/1 um fingers, dummy MA MB MB MA dummy, dummies on ND |
| LA, LB        | one row of six 5/4 um fingers in the same order, dummies on ND |
| M4, MR, MRT   | nine 0.5/20 um units stacked, MRT M4 MRT MR M4 MRT MRT M4 MRT, between two dummies on VSS |
| MP1, MP2, MPR | three rows of four 4/8 um fingers, MP1 MP2 MP2 MPR, MP2 MPR MPR MP1, MPR MP1 MP1 MP2 |

The layout configuration judges both cells with Magic's and KLayout's DRC, netgen's LVS, and the function bench on the extracted core. The following table gives the figures of that run.

| Check                              | Result |
|------------------------------------|--------|
| DRC, Magic and KLayout             | no errors in either cell |
| LVS                                | both cells match |
| function.min_step_mv, extracted    | 95.6 mV at tt, 98.3 mV at ss_cold, 97.8 mV at ff_hot (30 mV or more) |

signoff/makneuron.toml lists makneuron and makneuron_open with their layout, so every bench simulates the extracted core, and the loop bench simulates makneuron_open. The following table gives the rows of `signoff run -j 2 signoff/makneuron.toml` on those netlists, which ends in SIGNOFF OPEN with only the model row open.

| Row             | Figure at tt              | Worst corner          | Limit            |
|-----------------|---------------------------|-----------------------|------------------|
| function        | 95.6 mV smallest step     | 95.6 mV tt            | 30 mV or more    |
| clamp           | below 0.001 mV            | ff_hot, met           | 10 mV or less    |
| span            | 0.393 V                   | 0.403 V ss_cold       | 0.30 to 0.60 V   |
| span_mismatch   | 0.369 V, lowest sample    | 0.438 V, highest      | 0.30 to 0.60 V   |
| linearity       | 1.21 %                    | 1.35 % ff_hot         | 4 % or less      |
| follower_error  | -4.7 to 8.7 mV (3 sigma)  | 9.5 mV ff_hot         | 25 mV or less    |
| rout            | 48.6 Ohm                  | 64.4 Ohm ff_hot       | 2000 Ohm or less |
| phase_margin    | 69.1 deg                  | 62.0 deg ff_hot       | 55 deg or more   |
| startup         | 1502 nA                   | 1282 nA ss_cold       | 100 nA or more   |
| wake            | 0.92 us                   | 1.08 us ss_cold       | 5 us or less     |
| wake_zero       | 2.58 us                   | 2.65 us ss_cold       | 5 us or less     |
| settle_stretch  | 0.37 us                   | 0.40 us ss_cold       | 2 us or less     |
| standby         | 0.42 nA                   | 29.6 nA ff_hot        | 200 nA or less   |
| supply          | 39.8 uA                   | tt only               | 50 uA or less    |
