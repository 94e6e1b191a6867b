The FSCL test block
===================

The test block is the first FSCL design placed and routed by OpenROAD. It is a differential chain of fscl_buf_1, each stage's Y and Y_N on the next stage's A and A_N, with one fscl_bias_1 whose IREF is a block input. It uses every row cell of the first release (fscl_buf_1, fscl_bias_1, fscl_biasend_1 and the four fillers), and ``signoff``'s routed check judges its GDS with the kit's DRC and LVS.

``make block`` builds it from the repository's root into build/block/, from the cells' views in build/lef and build/gds. ``make block-test`` runs tests/block.sh, the cases of bad input and of each limit.

Description
-----------

block/chain.toml describes the block, and block/netlist.py writes from it the structural Verilog netlist (build/block/DESIGN.v) and the settings that the steps read (build/block/settings.tcl). VBN, VBP, VDD and VSS are not nets of the netlist. The flow joins them with add_global_connection, and it places the end cells and fillers itself.

.. list-table::
   :header-rows: 1

   * - key
     - meaning
   * - design
     - module name of the block
   * - stages
     - number of fscl_buf_1 in the chain
   * - cells.buffer, cells.bias
     - the chain's cell and the bias cell
   * - cells.endcap
     - the end cell placed at both ends of every row
   * - cells.fillers
     - the fillers, largest first
   * - floorplan.utilisation
     - share of the core taken by the netlist cells and the end cells, in percent, below 80
   * - floorplan.rows or floorplan.row_sites
     - the core's shape, as a number of rows or as the sites of each row (exactly one of the two)
   * - floorplan.margin
     - least distance between core and die, in um, rounded up to whole sites and whole rows

Steps
-----

Each step is a flat Tcl file in block/ that reads the database of the step before it and writes its own (build/block/N_STEP.odb). block/common.tcl holds what the steps share. A step stops with a line ``block: DESIGN: ...`` and a non-zero exit when one of its checks fails.

.. list-table::
   :header-rows: 1

   * - step
     - work
     - checks
   * - floorplan
     - reads the technology LEF of the kit's OpenROAD platform and each netlist cell's LEF by the cell's name, and makes FsclSite rows whose corner lies on the site grid and on whole row heights
     - utilisation below 80%, a LEF for every cell that the netlist names
   * - endcaps
     - places fscl_biasend_1 at both ends of every row
     - every row holds two end cells and the widest netlist cell, and has an end cell at each end
   * - pdn
     - joins VDD, VSS, VBN and VBP by add_global_connection, marks VBN and VBP special, draws Metal1 followpins on the rails and TopMetal1 straps (2.2 um wide, 36 um pitch) with via stacks, and draws the VBN and VBP trunks on Metal4 over the left end cells' landing pins as special wires
     - one landing per row on each bias net, all in one column
   * - place
     - global placement, pin placement on Metal3 and Metal4, global placement again and detailed placement
     - check_placement
   * - filler
     - filler_placement with the four fillers
     - every row covered from end to end, every filler size and the end cell used
   * - route
     - global and detailed routing on Metal2 to Metal5, with a Metal2 obstruction 0.30 um either side of every row edge
     - no violation left by the router, every signal net wired, VBN and VBP never wired, and no routed Metal2 across a row edge (read back from the DEF)
   * - write
     - writes DESIGN.odb, DESIGN.def and DESIGN.report with the block's figures
     - every row cell of the description used at least once

The GDS (build/block/DESIGN.gds) is then streamed by scripts/stream_block.py in KLayout from the DEF, the technology LEF and the cells' LEF, with the platform's layer map, and every cell is taken from its GDS in build/gds. The script fails when a placed cell has no layout.

The bias nets are joined by abutment in every row. The router sees their lines as blockages and leaves the nets alone, so routing between rows uses Metal3 to Metal5, and Metal2 only serves stubs inside a row.

Limits
------

.. list-table::
   :header-rows: 1

   * - limit
     - value
     - failure
   * - utilisation with the end cells
     - below 80%, so that at least a fifth of every row is left for fillers
     - floorplan, ``utilisation U% leaves no room for fillers in every row, it must be below 80%``
   * - row width
     - at least two end cells and the widest netlist cell
     - endcaps, ``ROW has N sites, no room for its end cells``
   * - cells of the netlist
     - each has build/lef/CELL.lef
     - floorplan, ``CELL has no LEF, build/lef/CELL.lef is missing``

Sign-off
--------

The ``[routed]`` section of signoff/ipfold.toml names build/block/fscl_chain.odb and build/block/fscl_chain.gds, and ``signoff run signoff/ipfold.toml --only routed`` runs the check alone. The check compares each row cell in the block's GDS with its layout as now drawn, and runs the kit's KLayout DRC deck and an LVS of the flattened block against the netlist built from the block's DEF and the cells' schematics.

The cells' LEF gives each cell's Via1, Via2 and Via3 as well as its metal, so the router sees a cell's own cuts. Before it did, a router's Via1 once landed across fscl_bias_1's own Via1 on IREF in a block at 60% utilisation, which the DRC reported as V1.a and M2.c1. With the cuts in the LEF the same block at 60% passes the routed check.

Supply drop
-----------

The supply straps are not yet judged by an ir check. An estimate from the straps, at 125 C with the metal's resistance raised by 39%: a Metal1 rail (0.135 ohm/sq, 0.48 um wide) fed by TopMetal1 straps every 36 um and loaded by a row of buffers (about 4 uA/um) drops about 0.25 mV at mid-span, and a TopMetal1 strap (0.021 ohm/sq, 2.2 um wide, 45 um long) carrying one column's 0.9 mA drops about 0.26 mV if fed from one end. The drop from the bias cell to the farthest cell is therefore about 0.5 mV on each rail, against the 3 mV budget.
