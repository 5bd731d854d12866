# ottswitchsizer

ottswitchsizer sizes a gate-bootstrapped sampling switch for SKY130 from a written specification. It writes the switch's SPICE netlist, checks it in ngspice over corners and mismatch, and lays it out in Magic. Two blocks are sized: the conventional bootstrapped switch (bsw_conv) and the fast-charge switch (bsw_fast). Both sample a single-ended input of 0.4 V to 1.4 V at 100 MS/s from a 1.8 V supply onto a 2 pF sampling capacitor that is part of the block.

## Usage

You build the netlist, its wiring variant, the stress testbench and the layout of bsw_fast with

    make

and run the tests and the sign-off with

    make test

`make test` runs pytest and then `signoff run signoff/bsw_fast.toml`. It fails if a test fails or if signoff exits non-zero. The sign-off takes minutes, so you may want to run `python3 -m pytest -v` on its own while you work.

The design record designs/bsw_fast.json holds the sizes only, and ottswitchsizer/cell.py holds the topology of the cell (every instance with its nets). The netlist writer, the stress testbench generator, the stress reader, the wiring command, the equations and the layout generator read the cell from these two through `ottswitchsizer.cell.load`, so none of them parses cells/bsw_fast.spice. `make layout` therefore always lays out the sizes of the design record, and it stops with an error if two devices of its plan overlap.

The specification is a TOML file under specs/, with the unit of every number at the end of its key (for example `track_ns = 4.5`). You can check a specification and print its conditions and rows with

    python3 -m ottswitchsizer spec specs/sky130_100msps.toml

A missing key, a value that is not a number, a wrong unit or a value outside its range stops the reader with the name of the key.

`make layout` also extracts the capacitance of the layout it has drawn and prints the ground capacitance of each net that the design record budgets (wiring_budget_ff) beside its budget. While you size the block, you can run the benches on a schematic that carries that wiring as lumped capacitors:

    make wiring
    make variant
    signoff sim signoff/bsw_fast_wired.toml step dynamic stress --schematic --samples 0

`make wiring` writes designs/bsw_fast.wiring.json from the layout's extraction, and `make variant` writes cells/bsw_fast_wired.spice from it. The variant is never laid out or signed off.

The hand sizing reads device tables from tables/, one JSON file for each of the corners tt, ss_1v62_125, ss_1v62_m40, ff_1v98_m40 and ff_1v98_125. They hold the on-resistance, threshold, drain current at vdd and at vdd / 2, and gate capacitance of nfet_01v8 and pfet_01v8 at L = 0.15 um against finger width, the junction coefficients of both, the p-well to deep n-well junction of an nfet in deep n-well and the MIM capacitor, all from single-device ngspice runs. The tables are committed. You write them again after a change of the kit or of the generator with

    make tables

which runs `python -m ottswitchsizer tables` in build/tables/ in a few seconds. In Python, `ottswitchsizer.devices.load_table("tt")` returns the table of a corner, and its methods (`ron`, `vt`, `idsat`, `cgg`, `cgd_off`, `junction`, `well`, `mim`) give values in SI units for a whole device, with widths and lengths in um. A value outside the grids of a table raises TableError rather than being extrapolated. Note that `junction` takes the gate width of the device as `gate_um`, because the kit gives the gate edge of a source or drain a sidewall capacitance several times that of the field edge (6.5 times in the nfet).

The sizing equations of part 1 (on-resistance and settling, charge sharing, gate boost time and the refresh of Cb) read those tables. You set each of them beside its static ngspice case on the full switch netlist with

    python -m ottswitchsizer equations designs/bsw_fast.json --corner tt

which prints the prediction, the ngspice figure and the difference in %, and exits 1 when any difference is past 10 %. `make equations` runs it at tt. The guide "Equations of bsw_fast, part 1" in doc/ gives each equation, its case and the figures per corner.

## Requirements

The project needs Python 3.11 or later with numpy, scipy, sympy and jinja2, and these tools on PATH:

- ngspice 45
- Magic and Netgen
- KLayout
- `signoff`, the sign-off command of the machine

The SKY130 PDK is taken from `$PDK_ROOT` (sky130A). `.ci/run` creates `.venv`, installs the package there with `pip install -e '.[test]'`, builds everything from source and runs `make test`.

Only a last line of `SIGNOFF PASS` from signoff means that a block is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Status

bsw_fast has a transistor-level schematic, step, stress and dynamic testbenches over all 13 corners, and a layout that is clean in DRC and LVS. Its hold entry pulls the gate of Ms to vss through a cascoded stack from one clock edge, and it was sized on a schematic that carries the wiring capacitance of the latest extraction. On the extracted layout it meets SFDR, settling, supply current, the hold delay and its slope, and the junction row at every corner. It misses the boost time after extraction, the stress rows at the 1.98 V corners and, after extraction, the rail-tied stress rows at tt. signoff/pending lists every open row with the figure reached. You find the details in doc/: the block guide ("bsw_fast, the fast-charge bootstrapped switch", with the HD2 and wiring budgets), the first sizing, the results with the run that made them, the hold entry and its earlier attempts, the design review, the rail-overshoot record and the measured CI budget. The equations of on-resistance, charge sharing, boost time and refresh agree with their ngspice cases within 10 % at tt, ss_1v62_125, ss_1v62_m40 and ff_1v98_m40. bsw_conv is not built yet.

## Ports

Both blocks have the same ports.

| port | direction | description |
|---|---|---|
| vin | input | analog input, 0.4 V to 1.4 V |
| vout | output | top plate of the 2 pF sampling capacitor, the held sample |
| clk | input | sampling clock, track while high |
| en | input | enable, power-down while low |
| vdd | supply | 1.8 V, also the deep n-well bias |
| vss | ground | substrate |

## Repository

| path | contents |
|---|---|
| ottswitchsizer/ | the Python package and its command line |
| specs/ | specifications, the default first |
| designs/ | design records with the chosen sizes, and the wiring of the latest extraction |
| cells/ | schematic netlists, written from the design records, and the wiring variant |
| benches/ | ngspice testbenches and their post-processing scripts |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | user guide, design review, equations, study and datasheets |
| tables/ | device tables of the sizing corners, written by `make tables` |
| tests/ | pytest tests, with inputs in tests/cases, files from elsewhere in tests/fixtures and planted faults in tests/faults |
| .ci/run | CI script |

Build output goes to build/ (for example build/mag/bsw_fast.mag and build/gds/bsw_fast.gds), and signoff leaves its tables in spec/. Neither is committed.
