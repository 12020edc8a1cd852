# IDSEL 3.3 V Cell Library for SG13G2

## 1. Overview

IDSEL is a standard-cell library for the 3.3 V domain of IHP SG13G2, built from thick-oxide
`sg13_hv_nmos` and `sg13_hv_pmos` transistors alone and timed from −40 °C to 125 °C at 3.3 V
± 10 %. Every cell sits in one row template of 5.04 µm, so that OpenROAD can place and route the
library as it does the kit's 1.2 V cells. The centrepiece is the selector-merged flip-flop of A
Selector-Merged Flip-Flop (section 2), whose duplicated master pass gates make a 2:1 select
cost no extra stage.

Magic's SG13G2 device generators draw the transistors, and klayout.db places and wires them into
flat cells. Each cell is extracted by `signoff extract`, and the characteriser in
`idsel/characterise/` simulates that netlist in ngspice at the five corners of the locked
specification and writes the Liberty files and the delays of the Verilog models. The row template
is described in the IDSEL Row Template, the cells in IDSEL Cells, the characterisation method in
IDSEL Characterisation, the review findings in the IDSEL Design Review and the measured run times
in the IDSEL Run Budget, all in `doc/`.

## 2. Cells

The cell manifest `cells/library.toml` is the one list of the library's cells. It gives each
cell's layout generator, width in sites, role, LEF class, drive, pins with their directions and
functions, and transistors. The Makefile, the layout build and the LEF writer read it, and the
tests compare the schematics, the Verilog models and the sign-off configuration with it. Every
cell of the design that is not built yet stands as a row in `signoff/pending`.

## 3. Tools

The library needs the IHP SG13G2 process kit under `$PDK_ROOT`, Magic, KLayout's Python module,
Yosys, OpenROAD, ngspice and `signoff`, the project's sign-off command. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only
on the rows of `signoff/pending`, and no release is cut while that list holds a row.

A fresh Debian machine that has these tools needs two system packages more, the ones that
`.ci/run` installs. The set-up is the following three commands, run from the project's root.

```
apt-get install make python3-venv
make
make check
```

`make` installs the Python tools into `build/venv`, draws every cell and writes its LEF, and
`make check` runs the tests, the characterisation and the sign-off.

## 4. Use

The make targets are given in the following table. `make check` is the test command, and
`.ci/run` installs what CI needs, runs `make check` and prints the open items.

| Target | Does |
|---|---|
| `make`, `make all` | installs the Python tools, draws every cell and writes its LEF |
| `make tools` | installs KLayout's Python module and pytest into `build/venv` |
| `make gds` | draws every cell of the manifest into `build/gds/` |
| `make lef` | compares each Verilog model with the manifest through Yosys and writes the LEF into `build/lef/` |
| `make extract` | runs `signoff extract` for each cell and checks that every cell has its extracted netlist |
| `make lib` | characterises each cell with logic at each corner and writes the five Liberty files into `build/lib/` |
| `make verilog` | writes each Verilog model with the delays of the typical Liberty into `build/verilog/` |
| `make characterise` | runs `make lib` and `make verilog` |
| `make views` | copies the built LEF, Liberty and Verilog models into the committed `lef/`, `lib/` and `cells/`, and copies nothing of a kind unless every file is whole and each Liberty file is what the characteriser writes from its results |
| `make unit` | runs the unit tests in `tests/` |
| `make signoff` | runs `signoff run signoff/idsel.toml`, and fails unless it ends in SIGNOFF PASS or SIGNOFF OPEN |
| `make check` | runs the unit tests, the layout and LEF build, the extraction, the characterisation and the sign-off, and prints the time of each step |
| `make pending` | prints the rows of `signoff/pending` |
| `make threshold` | prints the extracted inverter's switching threshold at every corner against the window of the `vm` row, outside CI |
| `make shift` | prints clock-to-Q less hold of `idsel_dff_1` driving `idsel_dff_1`, and of `idsel_selff2_1` and `idsel_dff_1` driving each data path of `idsel_selff2_1`, at every corner and clock slew, with the least of each against the limit of its row, outside CI |
| `make race` | runs the `race` deck on the project's extraction at every corner and prints the move of each receiving flip-flop's Q against the limit of the race rows, outside CI |
| `make probe-selff` | simulates the schematics of `idsel_selff2_1` and of `idsel_mux2_1` driving `idsel_dff_1` for the design review's finding S4, outside CI |
| `make study-timestep` | characterises the inverter with the characteriser's own maximum step and with 1 ps, and prints the greatest differences of delay and transition, outside CI |
| `make probe-cold` | simulates the extracted inverter at ss and 3.00 V, hot against cold, outside CI |
| `make clean` | removes what the build wrote, but keeps `build/venv` |
