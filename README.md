# ipfold

ipfold is a cell library and test die in the IHP SG13G2 process ($PDK_ROOT/ihp-sg13g2) for folded source-coupled logic (FSCL). FSCL is the constant-current differential logic family described in "Application and Analysis of CMOS FSCL for Mixed-Mode Analog/Digital ICs", section 3. A gate steers a fixed tail current through a tree of NMOS source-coupled pairs into a PMOS output stage, so both outputs are always available and the supply current is constant to first order. The die is built to compare the single-event upset tolerance of FSCL with that of the kit's static cells.

Each cell is drawn as an xschem schematic. Its layout is generated from the netlist by a Rust program that encodes device order, diffusion sharing and track choice as an SMT problem and solves it with z3. The library is judged after extraction, at the typical and slow corners, by the machine's sign-off tool.

## Set-up

```
make            # builds everything
make check      # runs the tests, then sign-off
```

Build output goes to build/, which is never committed.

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
| OpenROAD | placement and routing of the FSCL test block, with the technology LEF and layer map of the kit's platform in $FLOW_HOME/platforms/ihp-sg13g2 |
| signoff | sign-off of the library |

## Repository

| folder | contents |
|---|---|
| cells/ | one folder per cell with its xschem schematic and symbol, and cells/headroom/ with the headroom calculation |
| template/ | the row template shared by every row cell |
| tech/ | the kit's layout rule values used by the generator |
| crates/ | the Rust workspace: fsclgen (the layout generator) and fsclcore (netlist, template and rule reading) |
| views/ | committed views (LEF now, Liberty and Verilog later) |
| signoff/ | sign-off configuration, limits, benches and the pending list |
| block/ | the FSCL test block: its description, netlist generator and OpenROAD steps (doc/block.rst) |
| scripts/ | KLayout Python for layout measurements and for streaming the block |
| tests/cases | the project's own test inputs |
| tests/fixtures | test files taken from elsewhere |
| tests/faults | planted faults, as patches |
| doc/ | design review table, the test block, and later the datasheet and library manual |

## CI

The CI entry point is .ci/run. It installs what it uses, builds from source, runs `make check`, prints signoff/pending, and prints each stage's time with its counts of solver calls and ngspice runs.
