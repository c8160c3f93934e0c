# beglna

beglna is a 30 GHz low-noise amplifier hard macro in IHP SG13G2 for the receive front end of a millimetre-wave radio. It takes a 50 ohm RF source and drives a 50 ohm next stage, typically a mixer. One npn13G2 common-emitter stage under a common-base cascode gives the gain. A beta-helper mirror sets the collector current from the chip's bias reference, and sg13_hv switches power the macro down.

Every interconnect is a slow-wave coplanar waveguide with floating shield strips, and the coplanar ground plane is the circuit's ground. Each line and coil is simulated as a lumped RLGC ladder with a Q of 10 at 30 GHz and a loss from alpha = R/(2 Z0), after the Low-Loss Single and Differential Semi-Coaxial Interconnects in Standard CMOS Process paper (Section III-A, Eq. (1), Fig. 4). The pads carry their capacitance and the device terminals their access inductance, as in the de-embedded transistor test structure of the 65-nm CMOS millimeter-wave design paper (Section III-B, Fig. 14). Lines and pads are in every bench.

```
 RFIN ─pad─line─┤Cin├─A─Ls─line─ b1 ┐                 ┌ c2 ─line─ C ─┤Cout├─line─pad─ RFOUT
                     │              │    lna_core     │           │
                     Lp             │  Q1 CE, Q2 CB   │        Lo ║ Ro
                     │              │  Cb2, Vb2 div.  │           │
         mirror ─── B ═Cb1          │  mirror, helper │          VDD ═Cdd ─ damper
                     └ damper       │  EN switches    │
                                    └ e1, gb2 ─ straps ─ ground plane
```

lna_core is drawn in Magic by layout/lna_core.tcl from the kit's device generators and npn13G2 cells, and every bench simulates its extracted netlist (capacitance only). Magic extracts no inductance, so each strap inside the core (b1, e1, c2 and Cb2's loop to gb2) stands outside it in ip/stage.spice, sized from the drawn lengths at 0.47 pH/um. The core measures 436 x 58 um (25,402 um2 from the sign-off's area figure).

![lna_core as drawn](doc/lna_core_layout.png)

## 1 Results

The figures below come from `signoff run signoff/beglna.toml` on this version, with lna_core simulated from its extracted layout (Magic, capacitance only) and the strap elements of ip/stage.spice, at the four corners of the kit's models. The worst corner or mismatch sample is named. The model is not built yet, so no figure comes from it.

| Row | Limit | Worst (extracted core) | Where |
|-----|-------|------------------------|-------|
| Gain of a 30 GHz tone 100 ns after enable, tt | at least 11 dB | 14.9 dB | tt |
| Gain of a 30 GHz tone 100 ns after enable | at least 11 dB | 12.1 dB | slow_hot |
| S21 at 30 GHz | at least 11 dB | 12.3 dB | slow_hot |
| S11, 28 to 32 GHz | at most -8 dB | -10.7 dB | slow_hot |
| S22, 28 to 32 GHz | at most -8 dB | -9.7 dB | slow_cold |
| Rollett K, 0.1 to 60 GHz | above 1 | 2.44 | fast_cold |
| Determinant magnitude, 0.1 to 60 GHz | below 1 | 0.992 | fast_cold |
| Edwards-Sinsky mu, 0.1 to 60 GHz | at least 1 | 1.000003 (at 0.1 GHz, behind the DC blocks) | fast_cold |
| Rollett K, 0.1 to 200 GHz | at least 1 | 2.29 | fast_cold |
| Edwards-Sinsky mu, 0.1 to 200 GHz | at least 1 | 1.000003 (at 0.1 GHz) | fast_cold |
| Noise figure at 30 GHz, .noise | at most 5.5 dB | 4.19 dB | slow_hot |
| Wake-up, enable to collector current within 1% | at most 100 ns | 68.8 ns | slow_hot |
| Disabled supply-pin current at 85 C | at most 5 uA | 1.3 nA | fast_cold |
| Power, tt | at most 20 mW | 12.0 mW | tt |
| Largest cascode Vce at 2.4 V | at most 1.3 V | 1.260 V | slow_hot |
| Largest Vce of any npn13G2 at 2.4 V | at most 1.3 V | 1.260 V | slow_hot |
| Largest Vce of Q1, Q2 and the helper on the enable edges at 2.4 V | at most 1.3 V | 1.281 V | slow_hot |
| Reference pin below VDD at 2.0 V | at least 0.15 V | 0.254 V | slow_cold |
| Ringing after enable, either port open or shorted | at most 1% | 0.0002% | slow_hot |
| Collector-current overshoot on a 10% reference step | at most 10% | 0.008% | fast_cold |
| S21 over 20 mismatch seeds, tt | at least 11 dB | 14.6 dB | tt, sample 16 |
| Power over 20 mismatch seeds, tt | at most 20 mW | 14.2 mW | tt, sample 15 |
| S11 over 20 mismatch seeds at each corner | at most -8 dB | -9.8 dB | slow_hot, sample 3 |
| S22 over 20 mismatch seeds at each corner | at most -8 dB | -8.7 dB | slow_cold, sample 11 |
| Noise figure, stretch, tt | at most 4 dB | 3.08 dB | tt |
| Input IP3, stretch, tt | at least -8 dBm | -2.6 dBm | tt |
| Model gain against the transistors | within 0.5 dB | not measured | |

The drawn core alone is signed off by `signoff run signoff/lna_core.toml`: zero DRC errors, an LVS match, and Vce of Q1 and Q2 at 2.4 V of at most 1.259 V (slow_hot) on its extracted netlist. Two planted faults are caught: a mistyped Vb2 divider resistor fails the vce row, and a Via1 left out of Qref's collector fails LVS.

Three items stand open in signoff/pending, which CI prints. The model and its row are not built. The extraction merges Q2's eight drawn instances into two devices, which overstates the S22 margin at the slow corners by about 1.5 dB (a copy of the runs with Q2 as drawn read -8.26 dB nominal at slow_cold). The resistance into Q2's collector keeps only 1.24 ohm at fast_cold from 40 to 200 GHz, although K stays above 2.29 up to 200 GHz.

`make crossings` ran the shortest benches (bias, off, noise, sparam, sparam_wide, c2_port, step, wake, terminate) on the extracted core at four corners outside the locked ones: slow and cold at 2.4 V, fast and hot at 2.0 V, and the passives at one extreme with the transistors at the other (runs/crossings.txt). Every binding row held there. The thinnest figures were S21 of 11.6 dB and a noise figure of 4.41 dB (over the 4 dB stretch figure, which is set at tt) with fast passives and slow transistors at 85 C and 2.0 V, and a resistance into c2 of 1.16 ohm with slow passives and fast transistors.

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

## 3 Use

Two commands do all the set-up on a fresh machine of this kind. The first installs the Python packages and runs every bench at the typical corner, printing its figures. The second runs the tests and the whole sign-off.

```
make
make test
```

`make test` builds the drawn core's GDS (build/gds/lna_core.gds, never committed), runs the pytest tests, then `signoff run` on each configuration in signoff/ (beglna.toml for the macro, lna_core.toml for the drawn core's DRC, LVS, extraction and its own Vce row), then prints signoff/pending. Two records too long for CI are make targets: `make iip3` writes the two-tone run to runs/iip3.txt, and `make crossings` runs the shortest benches at the crossing corners of crossings/crossings.toml and writes runs/crossings.txt, failures too. `make png` redraws doc/lna_core_layout.png from the GDS.

The project needs these tools, which this machine kind carries: ngspice 45 with OSDI, the IHP SG13G2 0.3.0 kit under PDK_ROOT, Magic 8.3 with the kit's tech files, KLayout's Python module in $PYTHON_EXE (the kit's npn13G2 PCell and the EXTBlock layer), Python 3.11 (scikit-rf, NumPy, SciPy and pytest are installed from requirements.txt), and `signoff`, the project's sign-off command. signoff prints one verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## 4 Files

| Path | Contents |
|------|----------|
| ip/ | the circuit: beglna (top level), lna_core (cascode, mirror, switches), swcpw (line ladder), coil, pad |
| bench/ | ngspice testbenches, one a file, and the supply and bias fixture |
| meas/ | S-parameter, K, wake-up, ringing, tone and IP3 measurements on scikit-rf and NumPy |
| layout/ | the Magic script of the drawn core, the kit npn cells, the EXTBlock step and the picture script |
| tests/ | pytest tests of meas/ on known two-ports and waveforms, and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the crossing corners outside the locked four and their run script |
| doc/ | the design review table and one note for each design failure met |
| runs/ | records of runs too long for CI (runs/iip3.txt from make iip3, runs/crossings.txt from make crossings) |
