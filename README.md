# ottswitchsizer

ottswitchsizer sizes a gate-bootstrapped sampling switch for SKY130 from a written specification. It writes the switch's SPICE netlist, checks it in ngspice over corners and mismatch, and lays it out in Magic. Two blocks are sized: the conventional bootstrapped switch (bsw_conv) and the fast-charge switch (bsw_fast). Both sample a single-ended input of 0.4 V to 1.4 V at 100 MS/s from a 1.8 V supply onto a 2 pF sampling capacitor that is part of the block.

## Usage

You build the netlist, the stress testbench and the layout of bsw_fast with

    make

and run the tests and the sign-off with

    make test

`make test` runs pytest and then `signoff run signoff/bsw_fast.toml`. It fails if a test fails or if signoff exits non-zero. The sign-off takes minutes, so you may want to run `python3 -m pytest -v` on its own while you work.

The specification is a TOML file under specs/, with the unit of every number at the end of its key (for example `track_ns = 4.5`). You can check a specification and print its conditions and rows with

    python3 -m ottswitchsizer spec specs/sky130_100msps.toml

A missing key, a value that is not a number, a wrong unit or a value outside its range stops the reader with the name of the key.

## Requirements

The project needs Python 3.11 or later with numpy and jinja2, and these tools on PATH:

- ngspice 45
- Magic and Netgen
- KLayout
- `signoff`, the sign-off command of the machine

The SKY130 PDK is taken from `$PDK_ROOT` (sky130A). `.ci/run` creates `.venv`, installs the package there with `pip install -e '.[test]'`, builds everything from source and runs `make test`.

Only a last line of `SIGNOFF PASS` from signoff means that a block is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending.

## Status

bsw_fast has its first hand sizing, a transistor-level schematic, step, stress and dynamic testbenches over all 13 corners, and a layout that is clean in DRC and LVS. On the extracted layout it meets settling and supply current at every corner. It misses SFDR (43.4 dB to 57.3 dB against 60 dB), because its sampling instant moves with the input, and it misses the boost time, the 1.98 V stress rows and the project's own rows for the junction, the hold delay and its slope. Three input-referenced hold entries were attempted and not adopted. signoff/pending lists every open row with the figure reached. You find the details in doc/: the block guide ("bsw_fast, the fast-charge bootstrapped switch"), the first sizing, the results with the run that made them, the hold-entry study, the design review, the rail-overshoot record and the measured CI budget. bsw_conv is not built yet.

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
| designs/ | design records with the chosen sizes |
| cells/ | schematic netlists, written from the design records |
| benches/ | ngspice testbenches and their post-processing scripts |
| layout/ | files that the layout generator needs beyond the package |
| views/ | symbol, LEF and Verilog-A model |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | user guide, design review, equations, study and datasheets |
| tests/ | pytest tests, with inputs in tests/cases, files from elsewhere in tests/fixtures and planted faults in tests/faults |
| .ci/run | CI script |

Build output goes to build/ (for example build/mag/bsw_fast.mag and build/gds/bsw_fast.gds), and signoff leaves its tables in spec/. Neither is committed.
