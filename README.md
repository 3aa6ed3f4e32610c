# scl-rampart

scl-rampart is a cell library in sub-threshold source-coupled logic (STSCL) on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`). Every signal is a pair of rails with a 300 mV swing below VDD, and every stage steers a constant 10 nA tail between two bulk-drain PMOS loads. A replica-bias block holds the swing from -40 to 125 C without trimming. You use it for slow control logic that must draw the same current whatever it does.

The cells are drawn by Python scripts on klayout.db from one rule table, extracted with Magic, characterised with the project's own ngspice runs, and signed off with the `signoff` command.

## Set-up

You need the tools of the `chip` machine on your PATH (`signoff`, Magic, Netgen, KLayout, ngspice 45) and `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. Install the package and build the library:

```
pip install -e . && make
```

Then run the tests and the sign-off:

```
make test
```

`make` writes every view into `build/`: the layouts, the extracted netlists, the LEF, and from the characteriser the Liberty files, the Verilog model and the cell table. `make test` then runs pytest, `signoff run signoff/rampart.toml` for the library and `signoff run signoff/bias.toml` for the bias block alone on nine corners. The sign-off compares each committed view in `lef/`, `lib/`, `verilog/` and `doc/cells.rst` with the one just built. After a change that moves a view, run `make views` to copy the built views over the committed ones, and commit them.

## Sign-off

The project needs the `signoff` command, which the `chip` machine provides. It judges what the project builds and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and that the library is not signed off yet.

## Contents

| Path | Content |
|---|---|
| `rampart/rules.py` | the rule table: kit rules read from the kit, the row template and the hardening rules |
| `rampart/layout/` | devices, rings, the row frame and one generator per cell |
| `rampart/extract.py` | adds each NWell island's junction capacitance to Magic's netlist |
| `rampart/lef.py` | writes `lef/rampart.lef` and `lef/rampart_site.lef` |
| `rampart/bench.py` | the benches of the specification rows, which the sign-off runs as commands |
| `rampart/characterise/` | the characteriser: its ngspice sessions, the Liberty and Verilog writers and the cell table |
| `lib/`, `verilog/` | the generated Liberty files, one for each corner, and the Verilog model |
| `cells/` | the hand-written schematics |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the specification, the row template and the design review |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the deliberate test bugs of the `[[fault]]` entries in `tests/faults/` |

Read `doc/spec.rst` for the operating point, the row template and the bias block, `doc/cells.rst` for each cell's figures at each corner, and `doc/design_review.rst` for the findings that shaped the plan.
