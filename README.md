# makneuron

makneuron is a transresistance neuron hard macro for SKY130 with 1.8 V devices. It turns the summed synapse current of one classifier node (0 to 2 uA into IN) into a quasi-linear voltage at OUT that drives 100 kOhm in parallel with 2 pF. An input mirror copies the current into a diode-connected M3 in series with a long-channel M4 held in triode, and a follower with a strong loop buffers that node. The enable pin wakes the whole macro to a settled sample at every input level in under 3.4 us and cuts it to below a nanoampere when off (3.35 us and 0.35 nA at the worst corners on the extracted core, from the sign-off run of section 3), since the classifier runs only for a short window per heartbeat.

The circuit follows the quasi-linear transresistor with an atypical voltage follower of "Versatile Low-Output-Resistance Low-Voltage Current-to-Voltage Analog Converter" (R. Wojtyna, Sections III to VI), carried to the kit's 1.8 V devices with a second input mirror, an lvt follower load and output device, and Miller compensation with a zero resistor. The bias is a beta multiplier that closes through nfet units in triode, cut from the same 0.5/20 um unit as M4 and the VGT replica, so M4's saturation current follows the device itself and not a resistor corner. The wake is ordered: the bias raises READY once M4's gate has reached its level, and only READY connects the input copy and releases the output stage, so OUT rises once, past its final value by 35 mV at most, with no surge of the supply current. A small standing current from the bias into IN holds the summing node one Vgs up and VO inside the follower's range at zero input.

## 1 Block diagram

The five leaf blocks are xschem schematics, spice/makneuron.spice connects them, and the Magic scripts in layout/ draw the core.

```
                                                              VDD
  IN ──> [input_mirror] ──VO──┬──> [follower_pair] ──G1──> [output_pair] ──┬──> OUT
   ^     M1:M2 NMOS, M5:M6    │      INP        INN ^       M10, M20, Cc, Rz │    100k || 2p
   │     PMOS, switch on READY│                     └─────────────────────────┘
   │                   [triode_resistor]
   │                   M3 diode over M4 (triode, gate on VGT)
   │                   MR replica diode and MRT reference units, all 0.5/20 um
   │                          │ VGT, NR
   └── MPS standing current, about 0.56 uA
  EN ──> [bias] ──> VBN, VGT, ENB, READY to the blocks
         beta multiplier closed through MRT, current-limited start-up kick,
         ready comparator on VGT and ready delay
```

## 2 Pins

The macro has the five pins in the following table.

| Pin | Direction | Description |
|-----|-----------|-------------|
| VDD | supply    | 1.62 to 1.98 V |
| VSS | ground    | 0 V |
| IN  | input     | summing node, 0 to 2 uA flowing in, 1 pF at most; while enabled 0.53 to 0.60 V at zero input and 0.61 to 0.69 V at 2.0 uA over the three corners (transfer bench on the extracted core) |
| EN  | input     | high enables, VDD logic levels |
| OUT | output    | quasi-linear in IN, clamped to VSS when disabled |

## 3 Results

The following table gives each row of the specification at tt (1.8 V, 27 C) and at its worst corner. Every figure is on the extracted core (Magic, capacitance only) and comes from the `signoff run signoff/makneuron.toml` of one run of .ci/run on a clean clone at commit fdff1f6, at the corners tt, ss_cold (ss, 1.62 V, 0 C) and ff_hot (ff, 1.98 V, 70 C), with 30 fixed-seed mismatch samples for the follower error at 1.62 and 1.98 V. The model row compares the real-number model with the transistors (section 5). That run ends in SIGNOFF OPEN, with every failure on the pending list and the three planted circuit faults caught. Every row of the specification is met at every corner.

| Row               | Figure at tt              | Worst corner             | Limit            | Status |
|-------------------|---------------------------|--------------------------|------------------|--------|
| function_tt       | 94.9 mV smallest step     | tt only                  | 30 mV or more    | met |
| function          | 94.9 mV                   | 94.9 mV tt               | 30 mV or more    | met |
| clamp             | below 0.001 mV            | below 0.001 mV ff_hot    | 10 mV or less    | met |
| span              | 0.390 V                   | 0.403 V ss_cold          | 0.30 to 0.60 V   | met |
| linearity         | 1.27 %                    | 1.27 % tt                | 4 % or less      | met |
| linearity_stretch | 1.27 %                    | 1.27 % tt                | 2 % or less      | met (stretch) |
| follower_error    | -5.7 to 10.2 mV (3 sigma) | -5.0 to 11.0 mV ff_hot   | 25 mV or less    | met |
| rout              | 81.1 Ohm                  | 113.5 Ohm ff_hot         | 2000 Ohm or less | met |
| phase_margin      | 76.5 deg                  | 67.7 deg ff_hot          | 55 deg or more   | met |
| startup           | 1516 nA                   | 1274 nA ss_cold          | 100 nA or more   | met |
| wake              | 2.41 us                   | 3.29 us ss_cold          | 5 us or less     | met |
| settle_stretch    | 0.33 us                   | 0.41 us ss_cold          | 2 us or less     | met (stretch) |
| standby           | 0.23 nA                   | 0.35 nA ff_hot           | 200 nA or less   | met |
| supply            | 34.8 uA                   | tt only                  | 50 uA or less    | met |
| model             | 0.05 mV                   | 0.07 mV ss_cold          | 15 mV or less    | met |

The project adds the rows in the following table, judged in the same run. The wake rows start every node from its disabled state. wake_zero wakes with IN at 0 and at 20 nA and compares the output 50 us after enable with its operating point, and wake_levels and the rows after it wake at 0, 0.2, 1.1 and 2.0 uA. The drop rows let EN fall 0.1, 0.3 and 0.5 us into a wake at 2.0 uA and rise again 0.2 us later. The settled rows let EN fall after a settled wake and rise again 0.2, 1 and 4 us later, at 0 and 2.0 uA, over 30 samples. Both over-VDD rows probe VO, G1, VGT and the start-up and ready nodes NA, NB, NS, SN, CMP, X and XB. input_zero times a 50 nA step after 10 us at zero and 50 nA and 0.2 uA that arrive with EN. The energies are VDD times the supply charge from EN, to the 1 % point at the slowest level for a sample and over 5 us at mid-scale for a window. The span rows over 30 samples run at 0 and 70 C at every sign-off corner, the transient-operating-point rows count the operating points that ngspice solved as a transient in the run logs of the transfer and follower benches, and model_dynamic compares the model's waveforms with the transistors' 0.5, 1, 2 and 4 us after EN or an input step (section 5).

| Row                      | Figure at tt             | Worst corner                | Limit           | Status |
|--------------------------|--------------------------|-----------------------------|-----------------|--------|
| wake_zero                | 2.47 us                  | 3.34 us ss_cold             | 5 us or less    | met |
| wake_zero_final          | 0.003 mV                 | 0.003 mV tt                 | -5 to 5 mV      | met |
| span_mismatch            | 0.313 to 0.502 V         | 0.286 V ff_hot at 0 C       | 0.30 to 0.60 V  | not met, open in signoff/pending |
| linearity_mismatch       | 0.67 to 1.68 %           | 2.88 % ss_cold at 0 C       | 4 % or less     | met (stretch) |
| wake_levels              | 2.46 us                  | 3.35 us ss_cold             | 5 us or less    | met |
| wake_budget              | 2.46 us                  | 3.35 us ss_cold             | 2 us or less    | not met (stretch), open in signoff/pending |
| wake_overshoot           | 33.0 mV                  | 34.3 mV ff_hot              | 50 mV or less   | met |
| wake_supply_peak         | 1.16                     | 1.16 tt                     | 2 or less       | met |
| wake_ready               | 1.008                    | 1.005 ss_cold               | 0.95 or more    | met |
| drop_over_vdd            | 79.9 mV                  | 93.1 mV ff_hot              | 100 mV or less  | met |
| rewake                   | 2.53 us                  | 3.43 us ss_cold             | 5 us or less    | met |
| rewake_overshoot         | 31.8 mV                  | 32.7 mV ff_hot              | 50 mV or less   | met |
| settled_over_vdd         | 80.2 mV                  | 95.1 mV ff_hot              | 100 mV or less  | met |
| rewake_settled           | 3.26 us                  | 4.61 us ss_cold             | 5 us or less    | met |
| rewake_settled_overshoot | 19.1 mV                  | 30.7 mV ff_hot              | 50 mV or less   | met |
| input_zero               | 2.48 us                  | 3.34 us ss_cold             | 5 us or less    | met |
| sample_energy            | 103.4 pJ                 | 104.4 pJ ff_hot             | 120 pJ or less  | met (stretch) |
| window_energy            | 257.6 pJ                 | 333.4 pJ ff_hot             | 1000 pJ or less | met (stretch) |
| model_dynamic            | 6.59 mV                  | 6.59 mV tt                  | 15 mV or less   | met against the model bench's 10 ns records, fails against a finer step during a wake's rise |
| transfer_op              | 0                        | 0                           | 0               | met |
| transfer_op_mismatch     | 0 (CI run at 1675d32)    | 0 (CI run at 1675d32)       | 0               | met |
| follower_op              | 0 (CI run at 1675d32)    | 0 (CI run at 1675d32)       | 0               | met |

Two goals bound the energy in the same run. The energy of a settled sample is 104.4 pJ at worst against 120 pJ, and the energy of one heartbeat at 60 beats a minute, the sample plus VDD times the standby current for one second, is bounded by 0.80 nJ against 1 nJ, from the worst sample and the worst standby current at 1.98 V. Both goals are met.

The span over 30 samples falls below 0.30 V on 4 of 30 dies at ff_hot with the temperature at 0 C, and its sigma is 24.9 to 38.1 mV over the sign-off corners at both temperature ends, against a plan of 15 mV. Three sizings, recorded in the design note on the span spread, moved the span into 0.385 to 0.515 V at every crossing on the schematic only by giving up about 2 % of linearity, so the item stays open. The wake misses the plan's budget of 2 us at every corner. These items are open in signoff/pending, which CI prints, beside the open items of the fan-out macro (section 8). At 1.62 V and 70 C the ready comparator can stay low on a die under mismatch, and that die never wakes. One of 180 dies did so at ff in the crossings run (`make crossings` at commit aa4e4e4, extracted core), and in decks outside the project's benches it also fails at the skewed corner sf. The item is open in signoff/pending.

The layout configuration, `signoff run signoff/makneuron_layout.toml` in the same CI run, finds no DRC error in either cell with Magic's and KLayout's decks, an LVS match for makneuron and makneuron_open, a LEF abstract of makneuron that passes signoff's lef check, and a smallest step of 94.9, 97.8 and 96.7 mV at tt, ss_cold and ff_hot on the extracted core. The results of `make crossings` are in doc/crossings.rst.

The datasheet, doc/datasheet.rst, gives these figures with the worst crossing and the mismatch spreads, the sizes of every device, the changes from the published circuit, the model and the plots.

## 4 Set-up and use

The machine must carry ngspice, xschem, Magic, netgen, KLayout, Icarus Verilog and Verilator 5 with a C++ compiler (which .ci/install takes from the Debian packages where they are missing), the SKY130 kit under `PDK_ROOT`, and `signoff`, the project's sign-off command, which the project needs and does not install. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.

Netlist the schematics, draw the core and characterise it at the typical corner without mismatch, printing the figures. Every bench runs on a core of its own, side by side:

    .ci/install && make typical

Pass the tests (the tests of the post scripts and of the model bench's measurements, the model's wake-sample-sleep testbench in Icarus and in Verilator, then the layout and its LEF, and the whole sign-off of every configuration in signoff/, the neuron, its layout and the fan-out macro, with their planted faults):

    .ci/install && make check

The transfer and follower benches read the transfer curve from a staircase in time (benches/staircase.sp): the macro wakes from the disabled state, and IN climbs from 0.2 to 2.0 uA in steps of 0.05 uA held 2 us each, with OUT read at the end of each step. A DC sweep of the drawn core fell into transient operating points from a cold start, and under mismatch at 1.62 V even from a nodeset beside its solution (design note "The DC sweeps fell into transient points"). The staircase solves only the disabled macro's operating point, and where the DC sweep solved every point (ss_cold, 0 C, nominal and one mismatch sample) the two agree within 8 uV of span and 0.0003 % of nonlinearity (design note, section 5). The following table records the time of one transfer run at tt on the extracted core, extraction included, on this machine with other runs sharing its cores. It is a benchmark, not a test.

| Commit  | Transfer bench at tt           | Transient operating points |
|---------|--------------------------------|----------------------------|
| 720d985 | 57.1 s, DC sweep               | 7 of 39 points             |
| 54eda48 | 5.1 s, DC sweep from a nodeset | none                       |
| 27eb335 | 3.9 s, the same                | none                       |
| 9ec8d33 | 6.3 s, staircase in time       | none                       |

`make crossings` runs every bench at the crossed corners (sweeps/crossings.toml) for design work, outside CI, with the fan-out macro's copies design bench beside them (sweeps/fanout_crossings.toml). Both files take their corners from sweeps/crossing_corners.toml. The design benches (triode, outstage and range) probe devices, so they are listed in sweeps/design.toml, which no sign-off run reads, and run on the schematic:

    signoff sim sweeps/design.toml triode --corner tt --schematic

The views that a chip team takes are built from source as follows (datasheet, section 10). `make lef` writes the LEF abstract build/lef/makneuron.lef from the drawn core with Magic (layout/lef.tcl), with the pins on their labelled metal at the macro's edges and every other shape, the Miller capacitor included, under an obstruction; the layout configuration's lef check judges it. `make extract` writes the extracted core build/extracted/makneuron.spice and its GDS with `signoff extract`. verilog/makneuron.v is the port-only view for digital flows and xschem/makneuron.sym the macro's symbol. tests/test_views.py checks that the symbol, the subcircuit, the LEF, the port-only view and the model name the same pins in the same order.

`make layout` draws the core into layout/, and `make picture` redraws doc/makneuron_layout.png with KLayout's Python module (`PYTHON_EXE`). `make plots` reruns the transfer, follower, wake and loop benches on the extracted core and redraws the datasheet's plots with doc/plots.py. It needs matplotlib 3.9.2 from the package registry (`python3 -m pip install 'matplotlib==3.9.2'`), which CI does not install, since CI draws no plots.

The four planted faults are the following. Each is a patch that signoff applies to a copy of the project, and each must turn a passing check into a failing one.

| Fault         | Configuration         | Slip                                                    | Caught by                                       |
|---------------|-----------------------|---------------------------------------------------------|-------------------------------------------------|
| startup_kick  | makneuron.toml        | the kick device SUK left out of the bias and its layout | startup row                                     |
| follower_load | makneuron.toml        | the follower's mirror load drawn as pfet_01v8, not lvt  | model row (the follower clips at the top of VO) |
| wake_order    | makneuron.toml        | the input mirror's switch driven by ENI, not READY, in the netlist and the layout alike | drop_over_vdd row (VO is left above VDD when EN falls during a wake). The four-level wake rows do not see it, since READY still releases G1 and OUT keeps the ordered wake's peak |
| layout_via    | makneuron_layout.toml | one via3 on G1 left out of the layout                   | LVS                                             |

## 5 Model

model/makneuron.sv is a real-number SystemVerilog model for the chip's own simulations. It carries the transfer curve as a table of VO from 0 to 2.0 uA, the follower's offset and gain, OUT's shift with the supply from 1.62 to 1.98 V, the output resistance into the load, and the clamp while EN is low. Every wake and input step moves OUT after a delay with a slew and a second-order settling, whose parameters are tabulated at 0, 0.2, 0.5, 1.1 and 2.0 uA for an input held through sleep, one that arrives with EN and steps from zero, and interpolated between them. Its parameters come from simulations of the extracted core at one corner, made by the model bench of signoff/makneuron.toml, and the typical set is committed as model/tt/makneuron_params.svh. In the sign-off run at fdff1f6 it is within 0.05, 0.07 and 0.05 mV of a whole-circuit DC sweep of OUT at tt, ss_cold and ff_hot (model row), and within 6.59, 1.36 and 2.44 mV of the transistors' waveforms 0.5, 1, 2 and 4 us after EN or a step, as the model bench simulates them at a 10 ns time step (model_dynamic row, and datasheet, section 8.3, for a finer step).

Instantiate it with its ports in the order of the SPICE subcircuit, `VDD` and `VSS` (real, V), `IN` (real, A), `EN` (logic) and `OUT` (real, V, referred to VSS), and set the load with the parameter `RLOAD` (100 kOhm by default). Compile it with the corner's folder on the include path:

    iverilog -g2012 -I model/tt model/makneuron.sv your_bench.sv
    verilator --binary --timing -Imodel/tt model/makneuron.sv your_bench.sv

In Verilator, which has two states, EN cannot be X or Z. A NaN at OUT never equals itself, so a bench should wait on `$realtobits(OUT)` rather than on `OUT`, which Verilator would wake without end.

`make model-params CORNER=ss_cold` writes the set of another corner into model/ss_cold/. An unknown EN or a supply (VDD less VSS) outside 1.62 to 1.98 V gives a NaN at OUT and a warning, and a current outside 0 to 2.0 uA is clipped with a warning. After a supply dip the model goes on where it was, as the transistors do. model/makneuron_tb.sv runs 1000 wake-sample-sleep windows on the model, sampled at the wake time of the slowest level, and `make test` runs it in Icarus and in Verilator and prints each one's windows per second. `make model-speed` times one window of the transistors on the extracted core against the model's. The datasheet, section 8, gives the equations, the parameters at each corner and what the model leaves out.

## 6 Layout of the repository

The repository is arranged by view, as the following table shows.

| Path       | Holds |
|------------|-------|
| xschem/    | the five leaf schematics and symbols, and the macro's symbol |
| spice/     | makneuron.spice, the core above the leaves |
| layout/    | the Magic scripts, one a block and named after its schematic, procs.tcl with the procedures that they share, and makneuron.tcl, which places the blocks in the core and its open copy |
| benches/   | ngspice decks, post/ with their post scripts, and model/ with the model bench's decks and Icarus sweep |
| model/     | the real-number model, its wake-sample-sleep testbench, the script that runs and times it, and the typical parameter set in tt/ |
| verilog/   | the port-only view of the macro |
| signoff/   | the copied limits, the configurations and the pending list |
| sweeps/    | configurations for design runs outside CI |
| doc/       | datasheet, design review, design notes, and the plots with their scripts |
| tests/     | tests of the post scripts, the model bench, the testbench and the views, their cases, and the planted faults |

## 7 Layout

Each leaf block is drawn as a subcell by its own script in layout/ (bias.tcl, input_mirror.tcl, triode_resistor.tcl, follower_pair.tcl and output_pair.tcl), with the kit's device generators and the procedures of procs.tcl. layout/makneuron.tcl sources them, places the blocks in makneuron with straight metal3 and metal4 routes, and writes makneuron_open, the same core with the strap from OUT to the follower's INN left out and INN on a pin, and makneuron_taps, the same core with VGT, VBP, VBN, READY, ENB and ENI on metal4 pins at its top edge for the fan-out macro. The core measures 107.4 by 98.8 um (10615 um2 of cell area in `signoff run signoff/makneuron_layout.toml`). The bias takes the upper left with its PMOS array on top. Its small devices are placed in one NMOS and one PMOS row under the array. CX is drawn as two 7/4 um fingers, so the NMOS row keeps its height. CLT is placed beside MT in the loop row, which keeps CMP's track in the lowest channel short. I3P, a small load on VBP outside the common-centroid array, is placed with SUE, the start-up pull-up's standby switch, and XBR in a short row right of the array's bottom row, and the keeper KPX takes XBR's old place in the small PMOS row. The gates of the long pull-up pair SU1 and SU2 are joined on metal2 and taken to the top of CX's first strip, which is on VSS. NB takes the spare column and track beside CMP, because it moves only while the kick runs. The dummy that ends RPU's run of diffusion sits on VDD, since one on X kept the DC benches from converging. The output pair is placed under the bias, with M10, the switch and the pull-up in one row over M20 and the clamp, RZ folded in two legs beside them and the Miller capacitor (25 by 25 um) to the right. The follower, input mirror and triode stack form the right column. Metal3 must keep 1.34 um from the plates of the Miller capacitor, so G1 and OUT pass it on metal4. IN and OUT leave the core on metal4 at its top and bottom edges, EN on metal4 at the top and VDD and VSS on metal3 straps along the top and bottom, so a chip router reaches every pin outside the LEF's obstruction (design note "Pins buried under the LEF obstruction"). VO, G1, VBN, VGT and READY are labelled in the top cell, so benches can probe v(xdut.vo) and v(xdut.ready) on the extracted netlist. The picture doc/makneuron_layout.png is drawn from the GDS that `signoff extract` writes.

The matched devices are drawn as the following table shows. A dummy has drain, gate and source on one net, so LVS drops it.

| Devices       | Drawing |
|---------------|---------|
| M1, M2        | one row of six 2/2 um fingers, dummy M1 M2 M2 M1 dummy, dummies on IN |
| M5, M6        | one row of six 4/2 um fingers in the same order, dummies on NP |
| MA, MB        | one row of six 5/1 um fingers, dummy MA MB MB MA dummy, dummies on ND |
| LA, LB        | one row of six 5/4 um fingers in the same order, dummies on ND |
| T, M20        | four 4/2 um fingers each, two units of the bias's MNF, T under the follower pair and M20 under M10 |
| M4, MR, MRT   | thirteen 0.5/20 um units stacked from the bottom as M4 MRT MRT MR MRT MR MR MR M4 MR M4 MRT MRT, between two dummies on VSS, with all three centroids on the middle unit of MR |
| MP1, MP2, MPF, MPR, MPS, PSN, PT, RPU | five rows of 1/2 um units with dummies at both ends, given below, with the centroids of MP1, MP2, MPF, MPR and MPS on the centre of the array |
| MN2, MN1, MNF, MT | one row of separate devices, MN2 (seven 4/2 um fingers), MN1 (one), MNF (two) and MT (one 0.5/20 um unit) on the side of the triode stack |

The PMOS array is drawn as the following table shows, from the bottom row up, with the columns on one pitch of 2.29 um. A dash is a dummy, a dot lies outside the row and a bar is a break in the diffusion one column wide. Pairs of units share a drain strip, so a single unit can only end a run of diffusion. Each row has a guard ring of its own, which leaves room for four drain lanes in every row. Rows 0 and 1 are rows 4 and 3 turned about the centre, except that PSN takes the place of the pair of MPS and the single unit of MPS in row 0 has no partner.

| Row | Units, left to right |
|-----|----------------------|
| 4   | . . . - MPR MPR MP2 MP2 MPR MPR MP1 MP1 MPR MPR MP2 MP2 MPR MPR MPR MPR - |
| 3   | . - MPR MPR MPF MPF MPS MPS MP1 MP1 MPR MPR MPR MPR MPF MPF MPR MPR MPR MPR - |
| 2   | . . . . . . - PT PT PT PT PT PT PT \| RPU - . . . . |
| 1   | - MPR MPR MPR MPR MPF MPF MPR MPR MPR MPR MP1 MP1 PSN PSN MPF MPF MPR MPR - . |
| 0   | - MPR MPR MPR MPR MP2 MP2 MPR MPR MP1 MP1 MPR MPR MP2 MP2 MPR MPR MPS - . . |

PT is centred in the middle row, with its open drain end on the break and only RPU beside it. CMP therefore carries no dummy gate and needs a single lane. Its fall time sets the wake-up time, so its tracks in the bias's channels and its metal4 column are kept one pitch away from every other net but NB to avoid coupling from VGT and CMPB, which swing the other way. PSN and RPU sit next to PT and off the centre, as the following table gives.

| Device | Units | Centroid from the array centre (x, y) |
|--------|-------|---------------------------------------|
| PT     | 7     | 0 um, 0 um |
| PSN    | 2     | 8.02 um, -3.26 um |
| RPU    | 1     | 11.45 um, 0 um |

The layout configuration judges both cells with Magic's and KLayout's DRC, netgen's LVS, and the function bench on the extracted core. The following table gives the figures of that run.

| Check                              | Result |
|------------------------------------|--------|
| DRC, Magic and KLayout             | no errors in either cell |
| LVS                                | both cells match |
| function.min_step_mv, extracted    | 94.9 mV at tt, 97.8 mV at ss_cold, 96.7 mV at ff_hot (30 mV or more) |

signoff/makneuron.toml lists makneuron and makneuron_open with their layout, so every bench of section 3 simulates the extracted core, and the loop bench simulates makneuron_open.

## 8 Fan-out macro

makneuron_fanout is the neuron with four mirrored copies of its output current, so one neuron can feed several next-layer synapses in current mode. The core is makneuron unchanged, drawn as makneuron_taps with its bias and enable nets on pins, and a sixth leaf, output_copies, follows the voltage-to-current converter of "Novel Structure of CMOS Voltage-to-Current Converter for High-Voltage Applications" (Jankowski and Napieralski, Sections 2 and 3.1) fed from OUT. A conversion resistor RCONV (res_high_po 0.35/434 um, about 433 kOhm at tt) takes OUT into a node A that a small amplifier holds at VZ, a replica of OUT's level at zero input made from M3 and M4 units on VGT fed with a copy of the standing current. The current through RCONV, (OUT - VZ)/RCONV, goes through a cascoded lvt NMOS mirror of separate 4/1 um units to an lvt PMOS turn-round, whose four cascoded copies of 98 um2 (7/14 um units) source it into the next layer's summing nodes, so two copies fill a next neuron's 0 to 2 uA. Until READY a wide diode holds the copies' gate near its working level, and with EN low every copy is cut by its source switch and every gate and node is held at a rail. output_copies is not drawn yet, so its figures are from its schematic with estimated wire loads beside the drawn and extracted core.

```
  VGT, VBP ──> [replica: M3, M4 units, three VBP units] ──> VZ
  OUT ──RCONV──> A <── amplifier holds A at VZ through the input cascode
                 │
          lvt NMOS mirror, cascoded
                 │
          lvt PMOS turn-round: diode, four copies, cascodes, source switches ──> COPY0 .. COPY3
```

The macro has the pins of makneuron and four more, as the following table shows.

| Pin            | Direction | Description |
|----------------|-----------|-------------|
| VDD, VSS       | supply    | as makneuron |
| IN, EN, OUT    |           | as makneuron, with RCONV beside OUT's 100 kOhm load |
| COPY0 .. COPY3 | output    | each sources (OUT - VZ)/RCONV, about 0 to 1.0 uA, into a summing node at one Vgs; neither sources nor sinks with EN low |

The following table gives the rows of the fan-out configuration from `signoff sim signoff/makneuron_fanout.toml BENCH --corner C` at commit ce81025, with makneuron_taps drawn and extracted and output_copies from its schematic, at tt and at its worst corner, with 30 fixed-seed samples at 1.62 and 1.98 V for the rows over mismatch. Every bench of the configuration was run at the three corners at that commit. The specification's rows, judged again on the fan-out macro's OUT, are all met, with the supply at 40.7 uA at tt against the macro's own 45 uA.

| Row            | Figure at tt        | Worst corner              | Limit                  | Status |
|----------------|---------------------|---------------------------|------------------------|--------|
| supply_fanout  | 40.7 uA             | tt only                   | 45 uA or less          | met |
| copies_supply  | 5.84 uA             | tt only                   | 6 uA or less           | met |
| copy_gain      | 2.281 uA/V          | 2.535 uA/V ff_hot         | 1.935 to 2.615 uA/V    | met |
| copy_linearity | 0.15 %              | 0.32 % ss_cold            | 0.5 % or less          | met |
| copy_match     | 1.87 % (3 sigma)    | 2.23 % ss_cold, 1.62 V    | 3 % or less            | met |
| copy_zero      | 2.23 %              | 3.13 % ff_hot, 1.98 V     | 5 % or less            | met |
| copy_monotonic | 1.91 nA least rise  | 1.61 nA ss_cold           | rising                 | met |
| compliance     | -0.10 %             | -0.14 % ss_cold           | 1 % or less            | met |
| copy_wake      | 4.48 us             | 5.73 us ss_cold           | 5 us or less           | not met, open in signoff/pending |
| copy_wake_goal | 1.87 us after OUT   | 2.21 us ss_cold           | 0.5 us or less         | not met (stretch) |
| copy_standby   | 0.002 nA            | 0.003 nA ff_hot           | 1 nA or less           | met |
| chain          | 91.4 mV least step  | 88.9 mV ss_cold           | 30 mV or more          | met |

The copies' wake at ss_cold, the model of the fan-out macro, and the drawing of output_copies and its views are open in signoff/pending. At the six crossed corners the copies design bench meets the full-scale copy, the output cascode's headroom and the copy's linearity (crossed-corner record, section 4, at commit ce81025). The planted fault copies_replica leaves 15 to 25 % of full scale on the copies at zero input (follower bench at tt, the patch applied to a copy of commit ce81025), which the copy_zero row catches. `make fanout` runs the fan-out benches at tt side by side, and sweeps/fanout_design.toml holds the design benches of output_copies on the schematic (A less VZ, the output cascode's Vds and the amplifier's phase margin, at 1.62 V with `--at vdd=1.62`). The design review, section 8, keeps the findings on the fan-out plan, and the design notes on the copies (their loop, wake, zero input, match, supply and crossed corners) record what failed on the way.
