# scl-rampart

scl-rampart is a cell library in sub-threshold source-coupled logic (STSCL) on the thick-oxide devices of IHP SG13G2 (`sg13_hv_nmos` and `sg13_hv_pmos`). Every signal is a pair of rails with a 300 mV swing below VDD, and every stage steers a constant 10 nA tail between two bulk-drain PMOS loads. A replica-bias block holds the swing from -40 to 125 C without trimming. You use it for slow control logic that must draw the same current whatever it does.

The cells are drawn by Python scripts on klayout.db from one rule table, extracted with Magic, characterised with the project's own ngspice runs, and signed off with the `signoff` command.

## Set-up

You need the tools of the `chip` machine on your PATH (`signoff`, Magic, Netgen, KLayout, ngspice 45, OpenROAD) and `PDK_ROOT` naming the folder that holds `ihp-sg13g2`. Install the package and build the library:

```
pip install -e . && make
```

Then run the tests and the sign-off:

```
make test
```

`make` writes every view into `build/`: the layouts, the extracted netlists, the LEF, and from the characteriser the Liberty files, the Verilog model and the cell table. It then places and routes the routed block in `build/block/`. `make test` then runs pytest, the hardening rule check of `make rulecheck`, one cell of the upset study against its committed table (`make hardening-check`), `signoff run signoff/rampart.toml` for the library and `signoff run signoff/bias.toml` for the bias block alone on nine corners. The sign-off compares each committed view in `lef/`, `lib/`, `verilog/` and `doc/cells.rst` with the one just built. After a change that moves a view, run `make views` to copy the built views over the committed ones, and commit them.

## Routed block

The routed block proves that the cells abut and route. `make block` builds it in three steps and prints the flow's wall time.

1. `python -m rampart.block` writes `build/block/block.v`. It reads the cell list of `signoff/rampart.toml` and chains several copies of every logic cell of it behind the block's input pair. One `rampart_bias` drives the nets `vbn` and `vbp`, which reach the VBN and VBP pins of every cell. A cell joins the block as soon as it is in the list, with a MACRO in `lef/rampart.lef` and a schematic in `cells/`.
2. `flow/block.tcl` runs OpenROAD. It makes rows of `rampart_site` in alternate flips, puts `rampart_end` at both ends of every row and `rampart_bias` at the start of the first, and joins the rows' VDD and VSS rails to a power ring. Metal4 straps over the row ends join VBN and VBP of every row. These two nets are special nets, so the router leaves them alone, since inside a row they join by abutment of the Metal2 tracks. The flow then places the cells, fills every gap with `rampart_fill_1`, routes the signal nets on Metal2 to Metal4, and writes `build/block/6_final.odb` and `6_final.def`.
3. `python -m rampart.merge` writes `build/block/6_final.gds` from the DEF, with every cell taken from its own GDS in `build/gds/` and the layers of the kit's KLayout map.

The sign-off's routed check compares each cell in that GDS with the cell as drawn, and runs the kit's DRC and LVS on the whole block.

| Port | Direction | Meaning |
|---|---|---|
| `in`, `in_n` | input | the pair that the chain starts from |
| `out`, `out_n` | output | the pair of the chain's last cell |
| `IREF`, `VSWREF` | input | the references of `rampart_bias` |
| `VDD`, `VSS` | inout | the power ring, on Metal4 |

`flow/settings.tcl` holds the flow's settings. `BLOCK_ROWS` and `BLOCK_UTILIZATION` in the environment override two of them, the number of rows and the share of each row that the cells take.

## Static timing

The Liberty files describe each pair by its true rail and give the complement its own arcs. The latch's two groups name both rails of its enable and its data, `CLK & !CLK_N` and `D & !D_N`, which equal CLK and D for the legal, complementary inputs. OpenSTA then builds latch arcs from D, D_N, CLK and CLK_N, keeps the negative sense from D to Q_N and from D_N to Q, and runs no combinational path through the latch. It reports DLAT as a negative level-sensitive latch on CLK_N, so define your clock on the nets of both rails. DFFR's two flip-flop groups name both rails of its data, clock and reset in the same way, `D & !D_N`, `CLK & !CLK_N` and `RST & !RST_N`, the second group driving Q_N with a preset. OpenSTA then builds clock arcs from CLK and CLK_N to Q, clear arcs from RST and RST_N, setup and hold of D and D_N, and recovery and removal of RST and RST_N, all against the rising edge of CLK, and no path through the flip-flop. Each output's max_capacitance keeps its transition within the library's greatest slew at its corner. `tests/test_sta.py` reads the committed Liberty in OpenSTA with a small netlist of DLAT and DFFR and checks these arcs. FA's carry output is not free of hazards (design review D5), so do not time a clock or a reset from CO.

The latch keeps the new value only once Q and Q_N have crossed, which takes longer the more they drive. Its setup tables were characterised with 1, 4, 16 and 64 fF on both Q and Q_N, over which the setup of a rising D at the first slews grows from 652 to 660 ns to 1980 to 1995 ns at the six corners (`make characterise`), and its hold tables with 1 fF, where a late data edge moves the outputs most. Each setup entry is also raised where the latch needs more at a load halfway between two of the tables' loads than the straight line that OpenSTA reads there. Each setup group names Q or Q_N as its `related_output_pin`, so OpenSTA looks up the load on that output and holds the data to the greater of the two. OpenSTA 3.1.0 reads that load when it first times the latch and keeps the setup found then, so a later `set_load` on Q or Q_N, or a cell connected to them with `connect_pin`, leaves the setup of the first loads. OpenROAD 26Q2 does the same. Reading parasitics with `read_spef` times the latch again. Set every load before the first report, and time the design again in a new session after the netlist or a load changes. `tests/test_capture.py` keeps the later `set_load` as a listed miss and checks the later `read_spef`. The Verilog model's `$setuphold` takes the 1 fF entry. The capture bench, `python -m rampart.capture`, races the extracted latch against the setup that OpenSTA reads with max_capacitance, and with each load halfway between two of the tables' loads, on both outputs, at every corner of the sign-off (rows `dlat_setup_margin` and `dlat_setup_excess`).

## Hardening

`make rulecheck` checks the guard rings and the pair spacing of every drawn cell on its GDS. `make hardening` runs the upset study. It strikes every node of BUF, AND2, XOR2, DLAT and, once the library lists them, FA and DFFR, of the bias block and of the kit's `sg13g2_dfrbp_1` with charge pulses of both polarities at -40 and 125 C, and writes `doc/hardening.rst`. The committed table also holds FA and DFFR, from a run with `--cells` while their netlists were built. It runs one ngspice per worker, as many workers as there are cores. After a change to a cell or to the bias block, run it and commit the new table, since `make hardening-check` reruns `rampart_buf_1` at 125 C and compares it with the committed one.

## Reset

`make reset` runs the reset bench of `python -m rampart.bench reset` on the extracted DFFR at ss, 1.08 V, 125 C inside the bias fixture. It clocks Q to 1 and pulses RST once with CLK held high and once with CLK held low. It prints whether Q fell in both, the least difference between Q and Q_N over the second half of each pulse, and whether the first rising edge of CLK after each pulse took D cleanly, and it fails unless Q fell, the difference is at least 270 mV and both edges are clean. DFFR and FA are drawn but not in the library of `signoff/rampart.toml` yet (`signoff/pending`), so `make` extracts neither of them. The reset bench, the upset study of the two cells and the tests that need their netlists or views run once a configuration lists them, and until then the tests stand as listed misses that are not run.

## Mismatch

`make mismatch` runs the mismatch study of `python -m rampart.mismatch` on the extracted cells. It draws 30 samples of BUF in the bias fixture from the kit's mismatch models at tt and -40, 27 and 125 C, with mismatch in every device and in each group of devices alone, and measures each device's sensitivity. It also runs the loop bench on 30 samples at tt and ff, -40 C. It writes its tables into `doc/spec.rst` and every sample into `build/mismatch/study.json`. After a change to BUF or to the bias block, run it and commit the new tables.

## Sign-off

The project needs the `signoff` command, which the `chip` machine provides. It judges what the project builds and builds nothing itself. Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and that the library is not signed off yet.

## Contents

| Path | Content |
|---|---|
| `rampart/rules.py` | the rule table: kit rules read from the kit, the row template and the hardening rules |
| `rampart/layout/` | devices, rings, the row frame and one generator per cell |
| `rampart/extract.py` | adds each NWell island's junction capacitance to Magic's netlist |
| `rampart/gds.py` | reads one cell's GDS for the island script, the LEF writer and the rule check |
| `rampart/hardening/rulecheck.py` | the hardening rule check of the guard rings and the pair spacing, on each cell's GDS |
| `rampart/hardening/upset.py` | the upset study, which writes the critical charge of every node to `doc/hardening.rst` (`make hardening`) |
| `rampart/mismatch.py` | the mismatch study, which writes the spread of BUF's swing and each device's share to `doc/spec.rst` (`make mismatch`) |
| `rampart/lef.py` | writes `lef/rampart.lef` and `lef/rampart_site.lef` |
| `rampart/block.py` | writes the routed block's netlist from the cell list |
| `flow/` | the OpenROAD flow of the routed block and its settings |
| `rampart/merge.py` | writes the routed block's GDS from its DEF and the cells' GDS |
| `rampart/bench.py` | the benches of the specification rows, which the sign-off runs as commands |
| `rampart/capture.py` | the capture bench, which races the latch against its committed setup tables with its outputs at max_capacitance |
| `rampart/characterise/` | the characteriser: its ngspice sessions, the Liberty and Verilog writers and the cell table |
| `lib/`, `verilog/` | the generated Liberty files, one for each corner, and the Verilog model |
| `cells/` | the hand-written schematics |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the specification, the cell table, the upset table and the design review |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the deliberate test bugs of the `[[fault]]` entries in `tests/faults/` |

Read `doc/spec.rst` for the operating point, the row template and the bias block, `doc/cells.rst` for each cell's figures at each corner, `doc/hardening.rst` for the critical charge of every node, and `doc/design_review.rst` for the findings that shaped the plan.
