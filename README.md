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

lna_core is drawn in Magic by layout/lna_core.tcl from the kit's device generators and npn13G2 cells, and every bench simulates its extracted netlist (capacitance only). Magic extracts no inductance, so each strap inside the core (b1, e1, c2 and Cb2's loop to gb2) stands outside it in ip/beglna.spice, sized from the drawn lengths at 0.47 pH/um. The core measures 436 x 58 um (25,402 um2 from the sign-off's area figure).

![lna_core as drawn](doc/lna_core_layout.png)

## 1 Results

The figures below come from `signoff run signoff/beglna.toml` on the schematic (lna_core simulated from its SPICE netlist, no layout extracted yet), with the kit's models at the four corners of section 4. The worst corner is named. No figure here comes from an extracted layout or from the model, which are not built yet.

| Row | Limit | Worst (schematic) | Corner |
|-----|-------|-------------------|--------|
| Gain of a 30 GHz tone 100 ns after enable, tt | at least 11 dB | 16.5 dB | tt |
| Gain of a 30 GHz tone 100 ns after enable | at least 11 dB | 13.6 dB | slow_hot |
| S21 at 30 GHz | at least 11 dB | 13.8 dB | slow_hot |
| S11, 28 to 32 GHz | at most -8 dB | -9.8 dB | slow_hot |
| S22, 28 to 32 GHz | at most -8 dB | -9.1 dB | slow_cold |
| Rollett K, 0.1 to 60 GHz | above 1 | 2.23 | slow_cold |
| Determinant magnitude, 0.1 to 60 GHz | below 1 | 0.994 | fast_cold |
| Edwards-Sinsky mu, 0.1 to 60 GHz | at least 1 | 1.00 | fast_cold |
| Noise figure at 30 GHz, .noise | at most 5.5 dB | 3.99 dB | slow_hot |
| Wake-up, enable to collector current within 1% | at most 100 ns | 48.5 ns | fast_cold |
| Disabled supply-pin current at 85 C | at most 5 uA | 1.2 nA | fast_cold |
| Power, tt | at most 20 mW | 11.7 mW | tt |
| Largest cascode Vce at 2.4 V | at most 1.3 V | 1.259 V | slow_hot |
| Largest cascode Vce on the enable edges at 2.4 V | at most 1.3 V | 1.278 V | slow_hot |
| Reference pin below VDD at 2.0 V | at least 0.15 V | 0.289 V | slow_cold |
| Ringing after enable, either port open or shorted | at most 1% | 0.0002% | slow_hot |
| Collector-current overshoot on a 10% reference step | at most 10% | 0.54% | fast_cold |
| S21 over 20 mirror-mismatch seeds, tt | at least 11 dB | 16.2 dB | tt, seed 1 |
| Power over 20 mirror-mismatch seeds, tt | at most 20 mW | 14.2 mW | tt, seed 8 |
| Noise figure, stretch, tt | at most 4 dB | 2.97 dB | tt |
| Input IP3, stretch, tt | at least -8 dBm | -3.4 dBm | tt |
| Model gain against the transistors | within 0.5 dB | not measured | |

The rows that the specification holds on extracted transistors are met on the schematic only, and the model's row is not measured. Both stand in signoff/pending, which CI prints.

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
