# IDSEL 3.3 V Cell Library for SG13G2

## 1. Overview

IDSEL is a standard-cell library for the 3.3 V domain of IHP SG13G2. Every transistor is a
thick-oxide `sg13_hv_nmos` or `sg13_hv_pmos`, and every cell sits in one row template of
5.04 µm, so that OpenROAD can place and route the library as it does the kit's 1.2 V cells. The
library is timed from −40 °C to 125 °C at 3.3 V ± 10 %. Its centrepiece is the selector-merged
flip-flop of A Selector-Merged Flip-Flop (section 2), whose duplicated master pass gates make a
2:1 select cost no extra stage.

Magic's SG13G2 device generators draw the transistors, and klayout.db places and wires them into
flat cells. The row template is described in `doc/template.rst`, the open review findings in
`doc/design_review.rst` and the measured run times in `doc/budget.rst`.

## 2. Cells

The cells built so far are listed in the following table.

| Cell | Function | Width |
|---|---|---|
| `idsel_inv_1` | Y = !A | 1.44 µm, three sites |
| `idsel_tap_1` | NWell tie to VDD, substrate tie to VSS | 1.44 µm, three sites |
| `idsel_fill_1` | spacer carrying the template's bands | 0.48 µm, one site |
| `idsel_fill_2` | spacer carrying the template's bands | 0.96 µm, two sites |

Every other cell of the plan stands as a row in `signoff/pending` until it is built.

## 3. Tools

The library needs the IHP SG13G2 process kit under `$PDK_ROOT`, Magic, KLayout's Python module,
ngspice and `signoff`, the project's sign-off command. Only a `signoff run` whose last line is
SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed only on the rows of
`signoff/pending`, and no release is cut while that list holds a row.

## 4. Use

The two commands of the project are given in the following table.

| Command | Does |
|---|---|
| `make` | installs the Python tools into `build/venv`, draws every cell into `build/gds/` and writes its LEF into `build/lef/` |
| `make check` | runs the unit tests, the layout and LEF build, `signoff extract` and `signoff run signoff/idsel.toml`, and prints the time of each step |

`make views` copies the built LEF into the committed `lef/` folder, and copies nothing unless
every cell's LEF is whole. `.ci/run` installs what CI needs, runs `make check` and prints
`signoff/pending`.
