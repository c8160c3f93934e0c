# beglna

beglna is a 30 GHz low-noise amplifier hard macro in IHP SG13G2 for the receive front end of a millimetre-wave radio. It takes a 50 ohm RF source and drives a 50 ohm next stage, typically a mixer. One npn13G2 common-emitter stage under a common-base cascode gives the gain. A beta-helper mirror sets the collector current from the chip's bias reference, sg13_hv switches power the macro down, and a low-power mode (lp high) switches a second reference into the mirror to halve the collector current.

Every interconnect is a slow-wave coplanar waveguide with floating shield strips, and the coplanar ground plane is the circuit's ground. The cross-section (a 16 um TopMetal2 signal in 16 um gaps, over floating TopMetal1 strips) was solved with the field solver Palace (`make em`, runs/em.txt): Z0 of 45.03 ohm and eeff of 8.762 at 30 GHz. Each line and coil is simulated as a twelve-section RLGC ladder at that Z0 and eeff and at its own length, with a Q of 10 at 30 GHz and a loss from alpha = R/(2 Z0), after the Low-Loss Single and Differential Semi-Coaxial Interconnects in Standard CMOS Process paper (Section III-A, Eq. (1), Fig. 4). The coils Lp and Lo are stubs of the same line, shorted at their far ends by Cb1 and Cdd. The pads carry their capacitance and the device terminals their access inductance, as in the de-embedded transistor test structure of the 65-nm CMOS millimeter-wave design paper (Section III-B, Fig. 14). Lines and pads are in every bench.

```
 RFIN ─pad─line─┤Cin├─A─Ls─line─ b1 ┐                 ┌ c2 ─Rser─line─ C ─┤Cout├─line─pad─ RFOUT
                     │              │    lna_core     │                │
                     Lp             │  Q1 CE, Q2 CB   │             Lo ║ Ro
                     │              │  Cb2, Vb2 div.  │                │
         mirror ─── B ═Cb1          │  mirror, helper │               VDD ═Cdd ─ damper
                     └ damper       │  EN switches    │
                                    └ e1, gb2 ─ straps ─ ground plane
```

lna_core is drawn in Magic by layout/lna_core.tcl from the kit's device generators and npn13G2 cells, and every bench simulates its extracted netlist (capacitance only). Magic extracts no inductance, so each strap inside the core (b1, e1, c2 and Cb2's loop to gb2) stands outside it in ip/stage.spice, sized from the drawn lengths at 0.47 pH/um. A 5 ohm rppd in series with Q2's collector, outside the core, keeps the real part seen back into the cascode at several ohms up to 200 GHz. The core measures 477 x 63 um (30,073 um2 from the sign-off's area figure). Every other kit device sits in one of three drawn leaves (lna_input, lna_output, lna_decap), and layout/beglna.tcl assembles the macro, beglna_macro, from the core, the leaves, the lines and coils and the pads: 1049 x 486 um (0.509 mm2), with build/gds/beglna.gds and the LEF abstract build/beglna.lef made by `make`. The datasheet is doc/datasheet.rst.

![lna_core as drawn](doc/lna_core_layout.png)

![beglna_macro as drawn](doc/beglna_layout.png)

The macro has no synthesised logic. Its only supply is 2.0 V to 2.4 V and the kit's standard cells are 1.2 V parts, so the enable path is an sg13_hv inverter chain inside lna_core. The OpenROAD flow, an Icarus reset test of logic and a logic fault therefore have nothing to act on.

## 1 Results

The figures below come from `signoff run signoff/beglna.toml` on this version, which reads SIGNOFF OPEN: every row of the specification and every other project row is met, and two rows of the low-power mode are missed and listed in signoff/pending. lna_core and the three leaves are simulated from their extracted layouts (Magic, capacitance only) with the strap elements of ip/stage.spice, ip/match_in.spice, ip/match_out.spice and ip/supply.spice, at the four corners of the kit's models. The worst corner or mismatch sample is named, and the source column says whether a figure comes from the extracted layout or from the model, whose parameters come from block runs on the extracted layout at the same corner. Every row in this table is run with lp low.

| Row | Limit | Worst | Where | Source |
|-----|-------|-------|-------|--------|
| Gain of a 30 GHz tone 100 ns after enable, tt | at least 11 dB | 14.78 dB | tt | extracted |
| Gain of a 30 GHz tone 100 ns after enable | at least 11 dB | 12.05 dB | slow_hot | extracted |
| S21 at 30 GHz | at least 11 dB | 12.22 dB | slow_hot | extracted |
| S11, 28 to 32 GHz | at most -8 dB | -10.0 dB | slow_hot | extracted |
| S22, 28 to 32 GHz | at most -8 dB | -9.4 dB | fast_cold | extracted |
| Rollett K, 0.1 to 60 GHz | above 1 | 3.03 | fast_cold | extracted |
| Determinant magnitude, 0.1 to 60 GHz | below 1 | 0.992 | fast_cold | extracted |
| Edwards-Sinsky mu, 0.1 to 60 GHz | at least 1 | 1.000003 (at 0.1 GHz, behind the DC blocks) | fast_cold | extracted |
| Rollett K, 0.1 to 200 GHz | at least 1 | 3.03 | fast_cold | extracted |
| Edwards-Sinsky mu, 0.1 to 200 GHz | at least 1 | 1.000003 (at 0.1 GHz) | fast_cold | extracted |
| Resistance back into Q2's collector, 40 to 200 GHz | at least 3 ohm | 4.18 ohm | fast_cold | extracted |
| Noise figure at 30 GHz, .noise | at most 5.5 dB | 3.94 dB | slow_hot | extracted |
| Wake-up, enable to collector current within 1% | at most 100 ns | 69.1 ns | slow_hot | extracted |
| Disabled supply-pin current at 85 C | at most 5 uA | 1.3 nA | fast_cold | extracted |
| Power, tt | at most 20 mW | 14.6 mW | tt | extracted |
| Largest cascode Vce at 2.4 V | at most 1.3 V | 1.263 V | slow_hot | extracted |
| Largest Vce of any npn13G2 at 2.4 V | at most 1.3 V | 1.263 V | slow_hot | extracted |
| Largest Vce of Q1, Q2 and the helper on the enable edges at 2.4 V | at most 1.3 V | 1.272 V | slow_hot | extracted |
| Reference pin below VDD at 2.0 V | at least 0.15 V | 0.247 V | slow_cold | extracted |
| Ringing after enable, either port open or shorted | at most 1% | 0.0002% | slow_hot | extracted |
| Collector-current overshoot on a 10% reference step | at most 10% | 0.012% | fast_cold | extracted |
| S21 over 20 mismatch seeds at each corner | at least 11 dB | 11.61 dB | slow_hot, sample 8 | extracted |
| S21 over 20 mismatch seeds at slow_hot (s21_margin, the project's own) | at least 11.5 dB | 11.61 dB | slow_hot, sample 8 | extracted |
| Power over 20 mismatch seeds, tt | at most 20 mW | 18.0 mW | tt, sample 18 | extracted |
| S11 over 20 mismatch seeds at each corner | at most -8 dB | -9.6 dB | slow_hot, sample 6 | extracted |
| S22 over 20 mismatch seeds at each corner | at most -8 dB | -8.6 dB | fast_cold, sample 9 | extracted |
| Model gain against the transistors at 30 GHz | within 0.5 dB | 0.078 dB | fast_cold | model and extracted |
| Model gain at 30 GHz | at least 11 dB | 12.21 dB | slow_hot | model |
| Noise figure, stretch, tt | at most 4 dB | 2.89 dB | tt | extracted |
| Input IP3, stretch, tt | at least -8 dBm | -1.58 dBm | tt | extracted |

The low-power mode's rows are the project's own, run with lp high at every corner unless noted, in the same sign-off run. The datasheet's section 14 gives each corner.

| Row, lp high | Limit | Worst | Where | Source |
|-----|-------|-------|-------|--------|
| Power, tt | at most 7 mW | 6.91 mW | tt | extracted |
| Power over 20 mismatch seeds, tt | at most 7 mW | 8.02 mW, missed | tt, sample 6 | extracted |
| S21 at 30 GHz | at least 8 dB | 7.71 dB, missed | slow_hot | extracted |
| S11 and S22, 28 to 32 GHz | at most -8 dB | -9.8 and -8.4 dB | slow_cold, fast_cold | extracted |
| Noise figure at 30 GHz, .noise | at most 6 dB | 4.66 dB | slow_hot | extracted |
| Rollett K and mu, 0.1 to 200 GHz | at least 1 | 3.73 and 1.000003 | fast_cold | extracted |
| lp toggled while enabled, to collector current within 1% | at most 100 ns | 19.2 ns | fast_cold | extracted |
| Wake-up | at most 100 ns | 68.5 ns | slow_hot | extracted |
| Largest Vce at 2.4 V, operating point and enable edges | at most 1.3 V | 1.249 and 1.285 V | slow_hot | extracted |
| Disabled supply-pin current at 85 C | at most 5 uA | 1.3 nA | fast_cold | extracted |
| Model gain against the transistors | within 0.5 dB | 0.082 dB | fast_cold | model and extracted |

The mode's two misses follow from one trade. With lp high, Q1 follows Qref2's single emitter, whose area the kit draws with a 10% sigma, so the worst of the seeds passes 7 mW, while at the mode's nominal 6.91 mW the stage's gain at slow_hot is 0.29 dB short of 8 dB. The attempts are recorded in doc/notes/lp-power-gain.rst and doc/notes/gain-margin.rst, and both rows stay in signoff/pending.

The drawn core alone is signed off by `signoff run signoff/lna_core.toml`, which reads SIGNOFF PASS: zero DRC errors, an LVS match, and its Vce row on its extracted netlist. Each leaf has its own configuration (signoff/lna_input.toml, lna_output.toml, lna_decap.toml), each reading SIGNOFF PASS with one impedance row at 30 GHz with its straps. The assembled macro, beglna_macro, is signed off by signoff/beglna_macro.toml: DRC, an LVS match against lvs/beglna_macro.spice, in which every line, coil and pad is a wire, and the supply current of the extracted macro at tt. It reads SIGNOFF OPEN on one tool row, because signoff runs the kit's slit rule only with its fill rules, and `make density` in `make test` stands in for it. Five planted faults are caught: a mistyped Vb2 divider resistor fails the vce row, Lo's length with two digits swapped (219 um for 291 um) pulls the model's gain under 11 dB through the output match's block parameters, Qref2's clamp driven from the wrong polarity takes the low-power mode's power to about 12 mW, a Via1 left out of Qref's collector fails LVS of the core, and the TopVia1 ring left out under the shunt caps' collars fails LVS of the macro.

The extraction merges Q2's eight drawn instances into two devices (a tool row), so `make asdrawn`, which runs in `make test`, holds the S-parameter rows, the low-power mode's among them, to a copy of the extracted netlist with Q2 split back as drawn, with the leaves extracted. On this version it reads S21 over the seeds of 11.54 dB at slow_hot (sample 9), S22 over the seeds of -8.36 dB at slow_cold and S11 over the seeds of -9.89 dB at slow_hot. The mode's S21 as drawn (7.58 dB) is printed as a listed miss.

The records too long for CI were run on this version, except `make iip3` and `make linearity`, whose records (runs/iip3.txt, runs/model_linearity.txt) come from the version before the gain margin; the sign-off run's stretch row reads an input IP3 of -1.58 dBm at tt (extracted). `make crossings` ran the shortest benches and the model bench on the extracted core and leaves at four corners outside the locked ones: slow and cold at 2.4 V, fast and hot at 2.0 V, and the passives at one extreme with the transistors at the other (runs/crossings.txt). Every row of the specification and every other project row held there in both modes, except lp_s21, which stands in signoff/pending. The thinnest figures were S21 of 11.43 dB, the model's gain of 11.37 dB and a noise figure of 4.18 dB (over the 4 dB stretch figure, which is set at tt) with fast passives and slow transistors at 85 C and 2.0 V, and a resistance into c2 of 4.38 ohm with slow passives and fast transistors. With lp high the same crossings read S21 of 7.05 dB with fast passives and slow transistors (lp_s21, listed), and up to 7.70 mW of power at the 2.4 V crossings, where the mode's power row, which is set at tt, does not bind. `make em-rows` ran the sparam, noise and wake rows at tt and slow_hot in both modes with every ladder at the field solver's Q (runs/em_rows.txt); every row held there but lp_s21 at slow_hot at the Q of 10 (7.71 dB, listed), which reads 8.07 dB at the solver's Q.

The field-solver record is runs/em.txt (`make em`, Palace, surface-impedance conductors), rerun on this version because Lo is now 291 um: the solver reads it at 147.6 pH with the port transition taken off, against 143.5 pH for its ladder, with a Q of 12.1 at 30 GHz. The cross-section reads Z0 of 45.03 ohm, eeff of 8.762 and a Q of 13.8 at 30 GHz, against the specification's Q of 10 that every bench uses; the Q moved 1.45% between two mesh densities. Every solve stayed under 18 minutes and 15.1 GB on 8 cores. The datasheet's section 13 gives the lines and coils.

## 2 Ports

The subcircuit beglna in ip/beglna.spice has these ports, in this order.

| Port  | Direction | Description |
|-------|-----------|-------------|
| rfin  | input     | RF input from a 50 ohm source, DC blocked on chip |
| rfout | output    | RF output into a 50 ohm load, DC blocked on chip |
| vdd   | supply    | 2.0 V to 2.4 V |
| vss   | ground    | coplanar ground plane, circuit reference and substrate |
| iref  | input     | bias reference, 300 uA sourced into the pin from a generator on the same supply (which cannot drive the pin above VDD), with at least 0.15 V across the source |
| en    | input     | active high, CMOS levels referred to VDD, gate load only |
| lp    | input     | low-power mode, active high, CMOS levels referred to VDD, gate load only; halves the collector current |

## 3 Use

Two commands do all the set-up on a fresh machine of this kind. The first installs the Python packages and runs every bench at the typical corner, printing its figures. The second runs the tests and the whole sign-off.

```
make
make test
```

`make test` builds the GDS of the core, the leaves and the macro with its LEF (build/, never committed), runs the pytest tests, runs the model's self-checking Icarus testbench (`make model-test`), holds the S-parameter rows to the extracted core with Q2 split as drawn (`make asdrawn`), runs the kit's density deck on the macro for the slit rule (`make density`), then runs `signoff run` on each configuration in signoff/ side by side (beglna.toml for the macro's rows and the model, lna_core.toml and the three leaves' configurations for each drawn block, beglna_macro.toml for the assembled macro), printing each log whole, then prints signoff/pending. Records too long for CI are make targets, and write their failures too: `make iip3` writes the two-tone transient to runs/iip3.txt, `make linearity` sweeps the model for its compression point and IP3 into runs/model_linearity.txt, `make crossings` runs the shortest benches at the crossing corners of crossings/crossings.toml into runs/crossings.txt, `make em` solves the S-CPW cross-section and the coils with Palace into runs/em.txt and runs the kit's DRC on the solved structures into runs/em_drc.txt, and `make em-rows` runs the sparam, noise and wake rows at tt and slow_hot with every ladder at the solver's Q into runs/em_rows.txt. `make em` installs Palace, gds2palace and gmsh at the versions of em/requirements.txt in a virtual environment of its own (build/em-venv), because nothing else needs them. Each solve stays near 20 minutes and under 16 GB on 8 cores (the last run, beside other work on the same cores: at most 22.7 minutes and 15.2 GB), about an hour in all. `make plots` redraws the datasheet's plots and its characteristics table from the last sign-off run, and `make png` redraws doc/lna_core_layout.png and doc/beglna_layout.png from the GDS.

The project needs these tools, which this machine kind carries: ngspice 45 with OSDI, the IHP SG13G2 0.3.0 kit under PDK_ROOT, Magic 8.3 with the kit's tech files, KLayout's Python module in $PYTHON_EXE (the kit's npn13G2 PCell and the EXTBlock layer), Icarus Verilog 13 for the model, Tcl, Python 3.11 (scikit-rf, NumPy, SciPy, Matplotlib and pytest are installed from requirements.txt), and `signoff`, the project's sign-off command. signoff prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Files

| Path | Contents |
|------|----------|
| ip/ | the circuit: beglna (top level), match_in, stage (straps, lna_core), match_out, supply, lna_core (cascode, mirror, switches), the leaves lna_input (Cin, Cb1 and its damper), lna_output (Rser, Ro, Cout) and lna_decap (Cdd and its damper), swcpw (line ladder), coil (shorted stub), pad |
| bench/ | ngspice testbenches, one a file, the block decks of the model's parameter run, and the supply and bias fixture |
| meas/ | S-parameter, K, wake-up, mode switch, ringing, tone and IP3 measurements on scikit-rf and NumPy, and the line and coil extraction from the field solver's S-parameters |
| em/ | the S-CPW test structures, their Palace models, the field-solver runs, the kit's DRC of the structures, and the run of the rows at the solver's Q |
| model/ | the real-number SystemVerilog model, its testbenches, and params.tcl, which makes its parameters at each corner and compares it with the transistors |
| layout/ | the Magic script of the drawn core, the kit npn cells, the EXTBlock step and the picture script |
| tests/ | pytest tests of meas/, the model and its parameter run, test inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits, the project's parts and rows, the pending list, and listed.tcl, which reads the pending list for make asdrawn, make crossings and make em-rows |
| asdrawn/ | the split of Q2 back into its drawn instances and the run that holds the S-parameter rows to it |
| crossings/ | the crossing corners outside the locked four and their run script |
| doc/ | the datasheet with its plots and their generators, the design review, and one note for each design failure met |
| runs/ | records of runs too long for CI (make iip3, make linearity, make crossings, make em, make em-rows) |
