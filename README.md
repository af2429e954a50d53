# TATS

TATS sizes a current-mode laser-diode driver on IHP SG13G2 from equations written as Python code, and writes each block's SPICE netlist, its GDS through the kit's SG13_dev PCells, and its LEF. The design follows the 2.5 Gb/s laser-driver IC of Riishøj ("2.5 Gb/s Laser-Driver GaAs IC", J. Lightwave Technol., 1993), redrawn with the SiGe HBTs of SG13G2. It is meant for people who model burst-mode optical transmitters and need a driver whose every size can be traced to an equation.

The first cell is `ldd_out`, the cascode output stage with its tail mirror, cascode reference, replica level, keep-alive and reduced rail VCCL. The swing reference `swing_ref` and the CML buffer `cml_buf` are laid out and signed off as cells of their own (`doc/cml_family.rst`, `doc/cells_layout.rst`). The swing reference's current makes every CML swing a product of ratios, and the buffer is the first gate of the family that the pre-driver and the selector will use. The 2:1 selector and the pre-driver are sized by the tool (`tats size`, `doc/predriver.rst`), and join `ldd_out` with the swing reference once the whole cell's operating point converges at every corner, which it does not yet.

## Setting up and running

The project needs Python 3.11, the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, Magic and Netgen, and the sign-off command `signoff`. Its Python packages (`klayout`, `numpy`, `matplotlib`, `pytest` and `pytest-xdist`) are installed from PyPI by the first `make` where they are missing. On a fresh machine:

    make          # sizes the driver and builds every netlist, bench, GDS and LEF under build/
    make test     # the tests, one pytest-xdist worker a core (JOBS=N sets the count), one ngspice thread each
    PYTHONPATH=src python3 -m tats.cli check   # the static check's report

The static check compares every npn13G2 and hv MOS in every static state with the breakdown limits, at the four extremes of supply and temperature. `tats netlist` also runs it on two chains of CML gates with the swing reference, and writes their levels to `netlists/cml_levels.csv`. The cascode bound holds the modulation current under (BVCEO − Vsat)/Reff at every corner. Reff is the peak-to-peak excursion of the collector per ampere when the whole collector network (pad, snubber, bond wire, back termination, line and laser module with the laser dark and lit) is driven by a current ramp at the switching pair's steepest slope, which the tool computes from the pair's switching window and the drive. `tats netlist`, which `make` runs, and `tats build` write nothing for a design that fails either, and `tats size` and `tats bound` print the bound's figures. The npn13G2 table behind Vsat is written by `PYTHONPATH=src python3 -m tats.characterise`.

The `breakdown` bench judges every static state (ISET at its maximum and at 0, data low and high, laser bias on and off) before its transient, and runs the transient only when no static state is already past a breakdown limit. The benches load each output with the reference load of the specification, whose laser is Tucker's large-signal model of the reference paper with the values of its Ortel SL-620 (`doc/laser_model.rst`). The `laser` bench checks the model against the paper's threshold and natural frequencies, and the `eye` bench measures bit errors, the current eye, edges, jitter, supply current and the light. The `swing` bench measures the swing reference's line current and the CML buffer's swing, and the `startup` bench ramps VCC from 0 over 20 us and checks that the reference reaches its level. `PYTHONPATH=src python3 -m tats.swing_study` simulates the ratio-set CML gate and a control gate with a fixed tail over process, temperature and supply, and writes `doc/swing_study.rst` in the form of the reference paper's Table I. After a sign-off run, `PYTHONPATH=src python3 -m tats.eyeplot build/signoff/ldd/spec/eye/tt --out eye.png --caption "..."` draws the current and light eyes of a run.

`make views` copies the built netlists, benches and LEF over the committed ones in `netlists/`, `benches/` and `lef/`. `.ci/run` does all of the above from nothing, then runs the sign-off and prints `signoff/pending`.

## Sign-off

`signoff` is a tool that the project needs but does not contain. `signoff run signoff/ldd.toml` judges the layout (DRC, LVS, extraction, LEF), simulates the benches on the extracted netlist at every corner, and compares the committed views with the ones just built. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, which names every figure not yet met and every block of the specification not yet built, with the reason.

## The output driver

| Port | Function |
|---|---|
| VCC, GND | 3.3 V ± 5 % supply and ground |
| ISET | modulation setting, 0 to 300 uA into the pin, mirrored with a gain of about 106 into the tail |
| INP, INN | switch bases; data high is INP above INN |
| OUTP | laser output. Data high turns its switch off, so the laser carries its highest current (light) |
| OUTN | complementary output, loaded like OUTP |
| VREP | replica of the switch base level, for the pre-driver |
| VCCL | reduced rail about 1 V below VCC, for followers whose emitters sit low |

The pin current is the current out of a pin into the package. At OUTP it is about −0.6 mA (the keep-alive) with data high and about −31 mA with data low, so the modulation amplitude, the pin current with data high minus data low, is positive for the right polarity.

Wires and vias are sized against the process specification's current-density limits for 11 years at 105 °C (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, 0.4 mA per via). While `tats layout` draws, it records the net and design current of every wire, bus, pad, strap, via array and PCell terminal bar in a current map beside the GDS (`build/gds/ldd_out.currents.json`, a build product). It then checks the GDS against the map and these limits, finds every metal and cut shape of its own cells in the map, and solves the tail mirror's ground return and each mirror resistor's own connection (emitter plate to resistor, resistor to the shared ground) from the drawn metal with the kit's sheet and via resistances. The sizing plans those connections from a resistance target and trims the tail resistor for rppd plus connection, and the check holds the shared return and the connections as drawn against the plan each to a third of the sizing's 1 % model margin of gain. A layout that fails is refused with the shape, net, current and limit named, and `make` stops. The design note on the output stage gives the rules and the figures.

`tats layout` also holds each cell that it draws to the kit's space beside wide lines (M1.e, M1.f, Mn.e and Mn.f), which the kit's KLayout deck, and so `signoff`, holds but does not report. A cell that breaks one is refused with the rule, the count and the places, and leaves no GDS.

## Repository

| Path | Content |
|---|---|
| `src/tats/` | the package: kit facts, specification, sizing, SPICE writer, benches, layout, LEF |
| `benches/` | ngspice decks, the reference load of both outputs (`reference_load.inc`) and Tucker's laser model (`laser.inc`), written by `tats benches` |
| `netlists/` | SPICE of each cell and the CML chains' level table, written by `tats netlist` |
| `lef/` | LEF of each laid-out cell, written by `tats lef` |
| `signoff/` | `ldd.toml`, the locked `ldd.limits.toml`, and `pending` |
| `doc/` | design notes and the design-review table |
| `tests/` | pytest; `cases/` holds our own inputs, `faults/` the planted faults that `signoff` applies |
| `build/` | GDS, extraction and sign-off output, never committed |
