# ipfold

ipfold is a cell library and test die in the IHP SG13G2 process ($PDK_ROOT/ihp-sg13g2) for folded source-coupled logic (FSCL). FSCL is the constant-current differential logic family described in "Application and Analysis of CMOS FSCL for Mixed-Mode Analog/Digital ICs", section 3. A gate steers a fixed tail current through a tree of NMOS source-coupled pairs into a PMOS output stage, so both outputs are always available and the supply current is constant to first order. The die is built to compare the single-event upset tolerance of FSCL with that of the kit's static cells.

Each cell is drawn as an xschem schematic. Its layout is generated from the netlist by a Rust program that encodes device order, diffusion sharing and track choice as an SMT problem and solves it with z3, at a width committed with the cell (cells/NAME/width.toml). A differential cell is drawn mirror-symmetric, with its pins on the router's grid. The library is judged after extraction, at the typical and slow corners, by the machine's sign-off tool.

## Set-up

```
make            # builds everything
make widths     # the width ladder of every cell, which writes cells/NAME/width.toml (a design step)
make datasheet  # measures fscl_buf_1, fscl_xor2_1, fscl_maj3_1, fscl_dlat_1 and fscl_f2c_1 beside the kit's cells and writes doc/datasheet.rst
make mapping    # the kit's cells that Yosys and abc map the majority function onto (cells/datasheet/maj3_kit.v)
make symmetry   # centroids of matched pairs and couplings of complementary nets, misses held by signoff/pending
make block-pairs  # load imbalance of every differential pair of the routed block, misses held by signoff/pending
make block-drop   # estimate of the supply drop of the routed block at 125 C
make check      # runs the tests, then sign-off
```

Build output goes to build/, which is never committed.

## Cells

| cell | function |
|---|---|
| fscl_buf_1 | buffer with both outputs (Y = A, Y_N = !A) |
| fscl_xor2_1 | exclusive or (Y = A ^ B), B through a shifter with a diode |
| fscl_maj3_1 | carry of a full adder (Y = AB + C(A ^ B)), B and C through shifters |
| fscl_dlat_1 | D latch (Q = D while G is high, held while G is low), G through a shifter with a diode |
| fscl_f2c_1 | FSCL to 1.2 V CMOS (Y = A) on a second supply VDDL, its 1.2 V devices in an island of the row |
| fscl_bias_1 | bias reference, IREF in, VBN and VBP out |
| fscl_biasend_1 | end cell of every row, with decoupling on VBN and VBP and Metal4 landings |
| fscl_fill_1, _2, _4, _8 | fillers |

doc/cells.rst gives their sizes and the bias figures. The cells still to come are listed in signoff/pending.

## Characterisation

`make char` extracts every cell with `signoff extract` and runs fsclchar on those netlists at the corners of signoff/ipfold.limits.toml. At each point of a grid of five input slews by five loads, one transient takes the input pairs through every step that switches an output, each way once, with the other pairs held at the corner's levels, so one run gives every arc of a cell at that point. The switched pair is driven by complementary linear ramps, and the tables hold for that drive. Driven by the library's own cells, whose two outputs switch at different times and slews, an arc's delay can differ from the tables by more than 5%, as the datasheet's fanout-of-four rows of fscl_buf_1 show (0.745 ns in the chain against 0.637 ns from the tables, rising, at slow), so a timing analysis with these files needs a margin for that. The extracted fscl_bias_1 with its nominal reference current is the bias. Each output is measured on its own, at 20, 50 and 80% of its own levels. Both outputs carry the same load in every table, and an input's capacitance is the greatest charge over swing of its edges over every point of the tables. In a cell of more than one pair, each arc has a `when` on the other pairs and its own unate sense, and one more arc without `when` holds the slowest of them at every point. The latch fscl_dlat_1 is taken through D's edges while G is high and through G's opening edges with D opposite the stored level, which gives its D and G arcs, and its leakage is read in every state that it holds. Its setup and hold of D against G's closing edge at every pair of slews, and the least high pulse of G at every slew, are found by bisections of nine halvings (7.8 ps) in fourteen ngspice sessions a corner, each figure being the last value at which both outputs settle within a quarter of the swing 4 ns after the last edge and, for a hold, neither output moves by 0.4 of it. Each is searched with Q and Q_N on the grid's first load and on their max_capacitance (the grid's 50 fF load, which covers four D_N pins and their wire), and at the middle slews on every load between them too. The Liberty takes the greatest of those figures at each point. fsclchar stops when a load between needs more than the greater end by over one resolution, since the two ends then would not bound the loads between at the other slews. Setup and the least pulse grow with the load and hold shrinks, so the tables hold at every load up to max_capacitance, and with 1 fF on its outputs the latch needs up to 1.8 ns less setup and 1.5 ns less pulse than they give (slow_3p0V_125C, from `make char` of this revision). The converter fscl_f2c_1 takes VDDL from a source of its own in every deck, at the value that cells/library.toml gives it from the corner's VDD, its Y is measured at 20, 50 and 80% of its swing from VSS to VDDL, and each edge is followed by a window of 20 ns or more, in which its reader settles at slow. Its leakage is given for each state once from VDD and once from VDDL, and the two add up to its static power in that state. Its internal power is the energy from both supplies less each state's static currents and, on Y's rising edge, the load's C VDDL^2. The Liberty files go to build/lib and the Verilog models to build/verilog, and `make views` copies them to views/ for a commit.

## Sign-off

The project needs the machine's sign-off tool `signoff` on the PATH. `make check` ends with `signoff run signoff/ipfold.toml`, and the library is signed off only when the last line of that run reads SIGNOFF PASS. SIGNOFF OPEN means that everything that failed stands on signoff/pending, a row each with its reason. Any other last line is a failure.

## What make installs

On a fresh machine `make` installs what the build needs inside the work tree.

| item | where | note |
|---|---|---|
| Python venv with a pinned z3-solver | .venv | the generator runs the z3 binary of this package (.venv/bin/z3), never another z3 on the machine |
| Rust build of crates/ | target/ | Cargo.lock is committed, so every build resolves the same crate versions |

## Tools used from the machine

| tool | used for |
|---|---|
| ngspice | headroom calculation and benches, with the kit's models |
| xschem | schematics, and CDL netlists written at make time with the kit's xschemrc |
| KLayout | Python scripts for layout measurements, the device comparison with the kit's PCells, and streaming the block to GDS |
| Magic, netgen | extraction and LVS, run through `signoff` |
| Yosys with abc | mapping the majority function onto the kit's cells for the datasheet |
| OpenROAD | placement and routing of the FSCL test block, with the technology LEF and layer map of the kit's platform in $FLOW_HOME/platforms/ihp-sg13g2 |
| signoff | sign-off of the library |

## Repository

| folder | contents |
|---|---|
| cells/ | one folder per cell with its xschem schematic and symbol, cells/library.toml with the cells' logic for the characteriser, and cells/headroom/ with the headroom calculation |
| template/ | the row template shared by every row cell |
| tech/ | the kit's layout rule values used by the generator |
| crates/ | the Rust workspace: fsclgen (the layout generator), fsclchar (the characteriser and the datasheet), headroom (the headroom calculation and the role check) and fsclcore (netlist, template and rule reading) |
| views/ | committed views (LEF, Liberty per corner, Verilog), each rebuilt in CI and compared by `signoff` |
| signoff/ | sign-off configuration, limits, benches and the pending list |
| block/ | the FSCL test block: its description, netlist generator and OpenROAD steps (doc/block.rst) |
| scripts/ | KLayout Python for layout measurements and for streaming the block |
| tests/cases | the project's own test inputs |
| tests/fixtures | test files taken from elsewhere |
| tests/faults | planted faults, as patches that `signoff` applies to a copy of the project |
| doc/ | design review table, the cells' reference, the test block, the datasheet, and later the library manual |

## CI

The CI entry point is .ci/run. It installs what it uses, builds from source, asks the width ladder of every cell again and compares it with the committed record, runs `make check`, prints signoff/pending, and prints each stage's time with its counts of solver calls, ngspice runs and simulated nanoseconds.
