Design review
=============

The plan of ipfold was reviewed before the first cell was drawn, and the design was changed for each finding. This page is the project's own record of the findings of "Design review of the architecture" (R1 to R9) and of the five cases raised by a second review of the plan. Each row gives the case that fails, the fix, and the test or run that covers it. Where no test covers a finding yet, the row of signoff/pending that holds it is named, and that row stays until a test does.

Several findings are covered by the headroom calculation in cells/headroom/. It is run by ``make headroom`` and its report is cells/headroom/report.md. The deck builds a three-level gate from real hv devices (output stage, a three-deep pair tree with one path on, the tail, the second-level shifter with its diode and PMOS feed on VBP, and the third-level follower with its sink) and prints each device's Vds against its vdss and the swing of both outputs at every corner it runs. The report states the supply choice, the worst margin of each candidate and the Qp and Qb sizes that the cells use.

Findings of the design review
-----------------------------

Severities are those of "Design review of the architecture". Figures in the failing cases come from the review's own ngspice runs on the kit's hv models.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A source follower shifts by its own Vgs, at least 0.78 V at slow, but the second tree level must sit 0.36 to 0.67 V below the top gate. With the first plan's shifter the worst device margin of a three-level gate at slow was about -80 mV, so every three-level cell failed at slow.
     - high
     - Each shifted input uses a follower whose source is the third-level tap. The review's fix put a resistor of about 50 kOhm above it, fed by a PMOS current source on VBP, for a second-level tap about 0.5 V higher. That resistor did not fit the row, and a diode-connected hv NMOS now takes its place (U1).
     - Headroom calculation, with the real shifter devices, the diode and the PMOS feed, at all 15 corners for both supply candidates.
   * - R2
     - The upset bench's charge check compared the measured charge with a formula built from the same pulse scaling that the planted fault halves. A halved pulse then passes the check, and every critical charge reads twice too high.
     - high
     - The integral of the injected current is compared, within 2%, with the charge that the bisection requests, computed apart from the pulse amplitude. One critical charge is checked by hand as C times dV.
     - Not yet. Pending row ``plan:review:R2``, with the fault row ``plan:fault:pulse_charge_halved``.
   * - R3
     - The kit's fillers are on CoreSite, so any gap that placement leaves in an FSCL row cuts VBN and VBP. Cells past the gap have floating tails, the routed LVS sees each bias line in pieces, and a one-site gap also breaks NW.b and TGO.e.
     - high
     - Fillers of 1, 2, 4 and 8 sites (fscl_fill_1 to fscl_fill_8) carry the rails, both bias lines, NWell, pSD, ThickGateOx and taps, and are placed by filler_placement. fscl_biasend_1 is the endcap at both ends of every row.
     - ``signoff``'s routed check on the block of block/chain.toml, whose LVS sees each bias line whole and whose DRC finds any gap, and the filler step of the block flow, which fails when a row is not covered from end to end or a filler size is not used. The fillers and fscl_biasend_1 also pass drc, abutment, lvs, pex, lef and original alone. fscl_fill_1 holds no tap and fscl_fill_2 only a ptap, because the lone-cell rules (TGO.a, NW.e1, NBL.a) leave no room for more in one or two sites.
   * - R4
     - ``signoff`` measures arcs single-ended on each output, at thresholds taken as shares of that pin's own swing. Differential slews and delays of fscl_buf_1 at slow differ from the single-ended ones by far more than the 5% that the arcs check allows, and a threshold at half of VDD is never crossed by an FSCL output.
     - high
     - Each output is characterised single-ended at thresholds taken from its own swing, with the levels of every pin given per corner through corner parameters. The differential delay is given in the datasheet only.
     - fsclchar measures each output of fscl_buf_1 at 20, 50 and 80% of that output's own levels in the same transient, and signoff's arcs check passes every delay and slew item on those tables at typical and slow. The differential delay is for the datasheet only.
   * - R5
     - A strike on fscl_buf_1's tail node collapsed both outputs together, and the search settled on a sign change of under 1 mV. Runs that stopped with a time step too small were read as no flip, so the result was not monotonic in charge.
     - high
     - A flip follows the rule of case 1 below, which replaces the review's rule of half a swing past the opposite level. A common-mode collapse is reported as its own figure. A run that stops early fails. A coarse sweep of eight charges checks monotonicity before the bisection, and a node with no flip at the top charge is reported as above it.
     - Not yet. Pending row ``plan:review:R5``.
   * - R6
     - Characterisation at 7 by 7 points and three corners and the whole upset matrix came to about 550 CPU-minutes, estimated from single timed runs, before the sign-off's own simulations. That is far past the CI time limit.
     - high
     - The CI budget is kept as counts. Grids are 5 by 5, one transient gives both edges and both outputs of an arc, CI gates typical and slow only, the fast corner runs at release, and CI makes one strike per output node of each cell. The whole upset matrix runs under ``make study``.
     - .ci/run, which prints each stage's time and its counts of solver calls and ngspice runs, and fails when a count passes the count stated in it.
   * - R7
     - A 4u/2u Qp is in triode at VH at slow, so the high output loses current, and a 1u/1u Qb gives a swing of only 0.333 V at fast.
     - medium
     - Qp and Qb are sized together under one constraint (Qp saturated at VH at slow, and the swing of both outputs at least the library's limit at every corner). The delay and area budgets follow from that sizing.
     - Headroom calculation, which checks Qp at VH and the swing of both outputs at every corner it runs, and records the sizes. ``make roles`` (part of ``make check``) holds every device of every cell netlist to the recorded size of its role, and the corner levels of signoff/ipfold.limits.toml to the recorded levels within 1 mV, so the signed-off cells are the circuit that the calculation judged.
   * - R8
     - An hv NMOS input pair comparing a 1.2 V CMOS input with VDDL/2 leaves its tail source with almost no Vds. Both outputs stay near VH, so there is no logic 0, and every pad input of the die depends on this converter. The input buffer of "Application and Analysis of CMOS FSCL for Mixed-Mode Analog/Digital ICs", section 4.4, is such a pair with one input held at a fixed bias.
     - medium
     - fscl_c2f_1 uses an hv PMOS input pair on a PMOS tail biased from VBP, folded into the library's output stage so that its outputs have the library's levels. The converter enters the headroom calculation at every corner.
     - Not yet. Pending row ``plan:review:R8``.
   * - R9
     - With its gates at the FSCL levels and its drains on 1.2 V loads, both devices of an hv NMOS pair stay on and the pair steers only part of its tail. This case was reasoned from one run.
     - medium
     - fscl_f2c_1 takes its inputs through the shifter's third-level tap, steers an hv NMOS pair into a 1.2 V PMOS load on VDDL (a diode-connected and a cross-coupled device on each side, since a load of the cross-coupled pair alone gave the low side no path and left Y at VSS in both states), and ends in 1.2 V inverters, as the output buffer of "Application and Analysis of CMOS FSCL for Mixed-Mode Analog/Digital ICs", section 4.3, ends in CMOS inverters. The 1.2 V PMOS sit in an NWell island of their own, outside ThickGateOx.
     - Headroom calculation, which runs fscl_f2c_1's circuit beside the hv gate at all 15 corners with VDDL at the kit's corner values, judges its followers, sinks and tail and its pair while it steers, and holds Y and a kit inverter on Y within 10% of VDDL of their rails (cells/headroom/report.md, Converter), and ``make roles``, which holds its devices to the recorded sizes. In ``signoff run signoff/ipfold.toml``, the drawn checks of the converter with its lv island, its levels rows f2c_* on the extracted netlist (bench f2c_levels, Y at VDDL and VSS in both states and with the rails offset), its logic, liberty and arcs checks, and the routed check of the block in which it drives sg13g2_inv_1 on VDDL (doc/block.rst).

Second review of the plan
-------------------------

A second review read the plan and its specification without simulating and raised five cases. Case 3 is taken into the headroom calculation. Cases 1, 2, 4 and 5 concern parts that are not built yet, so the rule that each part must follow is stated in the next section, and each case stands on signoff/pending until a test covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 44 26 24

   * - Case
     - Failing case
     - Status
     - Covered by
   * - 1
     - The first flip rule asks for the output to pass the opposite level by half a swing. A strike that fully inverts a differential output (-0.4 V where +0.4 V is normal) never meets it, so such a node reads as above the top charge. A latch that collapses and recovers inverted is both a flip and a common-mode event, and the kit's single-ended cells have no rule at all. The comparison with the kit's cells would then favour FSCL.
     - Held by reasoning, not built yet (upset study). A differential FSCL output can never pass its opposite level, so the old rule could never count a full inversion. Rule stated below.
     - Pending row ``plan:review:case1``.
   * - 2
     - No strike lands on the shared bias. A strike on VBN, VBP or a mirror drain of fscl_bias_1 lowers the tail current of every cell of a block at once, and the diode needs tens of nanoseconds to restore it, so many latches can lose their state together while every cell alone looks robust.
     - Held when simulated, not built yet (bias bench of the upset study). tests/cases/review/bias_strike.sp strikes VBN with 0.5 pC while the extracted fscl_bias_1 feeds 40 extracted fscl_buf_1 in a chain and 12 end cells, at typical. VBN fell from 0.881 to 0.671 V, the last buffer's differential output fell from 0.462 V to 0.5 mV, and it took 69 ns to come back to 0.35 V. Rule stated below.
     - Pending row ``plan:review:case2``.
   * - 3
     - The headroom was run at ss and ff, where the PMOS and NMOS shifts partly cancel. With fast PMOS and slow NMOS, VH falls while every Vgs below it rises, which can take the tail out of saturation. The 50 kOhm resistor was run only at one extreme for each MOS corner, though it varies on its own.
     - Taken into the headroom calculation, which also runs the sf and fs corners, each with both resistor extremes, at the typical, hot and cold supply. On the recorded sizes no skewed corner is the worst one: their least margin is 86.1 mV (the second-level pair, sf at 3.0 V and 125 C, with either resistor extreme) against 64.2 mV at slow. The shifters hold no resistor since U1, so the resistor extreme now changes only the corner's name.
     - Headroom calculation, tied to the cells by ``make roles`` as for R7.
   * - 4
     - The Metal1 rails carry every cell's supply current all the time, while VBN and VBP are set at the bias cell. In a long row the rail drop at mid-row reaches tens of millivolts on each rail, which cuts the tail and Qp currents there and can take the swing under its limit. Cells are simulated alone, so no check sees it.
     - Partly built. The levels bench of fscl_buf_1 runs a second pair of buffers with their rails offset by 3 mV against the rails of the extracted fscl_bias_1, in all four sign combinations, and its swing and level rows are binding. The drop check on the routed block is not built yet. Rule stated below.
     - Rows ``offset_y_swing`` to ``offset_yn_low_level`` of signoff/ipfold.limits.toml, and pending row ``plan:review:case4`` for the block check.
   * - 5
     - Blocks are timed for hold at typical and slow only. At the fast corner, path delays shrink more than the skew of routed clock wires, so a latch-to-latch path that holds at slow can race at fast, and no slower clock cures it.
     - Not built yet (block timing, fast-corner Liberty). Rule stated below.
     - Pending row ``plan:review:case5``.

Review of the revised plan
--------------------------

A third review ran small decks on the revised plan and found four faults, each fixed in the plan before it was built.

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - T1
     - The block kind's clocks check holds clock pins to 150 ps at typical. An FSCL latch's G pin driven by fscl_buf_1 slews about 460 ps, and a larger drive sharpens it little, because the edge is set by the node's own capacitance over the tail current.
     - The clock tree is built from FSCL buffers at the sharpest fanout, and the block configurations declare the tool's slower-variant case with the scale taken from the characterised slew of the tree's last stage.
     - Not yet. Pending row ``plan:review:T1``.
   * - T2
     - After a large strike on VBN a latch can end its run balanced between its states, neither inverted nor correct, and the shifters' sinks on VBN open the latch to D.
     - Bench latches hold D opposite to their state, a latch whose differential ends inside the flip threshold has lost its state, and each run lasts at least three recovery times of the bias lines.
     - Not yet. Pending row ``plan:review:T2``.
   * - T3
     - With 5 mV on each rail in opposite signs the three-level swing at fast fell under 0.35 V and the Qp margin at slow under 50 mV.
     - 3 mV per rail at 125 C, with the metal resistance raised for temperature, and the offset-rail levels checked in all four sign combinations.
     - The offset rows of fscl_buf_1's levels bench, at 3 mV, with the extracted fscl_bias_1 on its own rails. The least offset swing is 0.444 V at typical, and the swing falls under 0.35 V only at an offset of 22 mV (0.349 V; 0.353 V at 21 mV). The level rows bind first: the low level moves by up to 39 mV at 3 mV and 49.8 mV at 4 mV, against the 50 mV that the rows allow. These figures are from ``signoff sim signoff/ipfold.toml buf_levels --at drop=...`` at typical, the worse of the two gating corners. The offset rows of fscl_xor2_1 and fscl_maj3_1 (signoff/ipfold.cells.toml) run every input state. The swing holds at 3 mV in both, at least 0.414 V (fscl_maj3_1, typical). The low level of fscl_maj3_1 does not: it lies up to 68.3 mV (typical) and 74.4 mV (slow) above vl, against 50 mV, because its three-deep tail carries less current and sits 37 to 45 mV high without any offset. Its two rows and the block's drop check are pending (``ipfold:spec:maj3_offset_y_low_level``, ``ipfold:spec:maj3_offset_yn_low_level``, ``plan:review:T3``).
   * - T4
     - The ir check puts a two-supply cell's whole power on its lower supply, so a bar tightened to 3 mV fails every block with a converter.
     - The tool's bar is left as it is, and the drop against the bias cell is a check of the project's own on the pin voltages that the ir check writes.
     - Not yet. Pending row ``plan:review:T4``.

Review of the first built cells and block
-----------------------------------------

Four reviewers looked at the first landed library and its routed block, and a fifth read the plan as revised for their findings (V1 to V4). Each row gives the failing case that the review measured, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 32 32 30

   * - Finding
     - Failing case
     - Fix
     - Covered by
   * - U1
     - fscl_maj3_1 needed a 0.5 by 23.5 um rhigh resistor in each of its B and B_N shifters, and the 7.56 um row had no place for it, so the first three-level cell could not be drawn.
     - A diode-connected hv NMOS of 10/0.45 um on five fingers, from the follower's source up to the second-level tap and fed by the PMOS feed on VBP, takes the resistor's place. A third-level input has a follower and a sink of 4/2 um on two fingers alone. With the diode the headroom calculation passes all 15 corners: the worst margin is 64.2 mV (Qp at slow, which the shifter does not reach) and the least of the devices that the shifters set is 86.1 mV (second-level pair, sf, 3.0 V, 125 C). A diode of 4/0.45 um gave 33.1 mV there and 6/0.45 um 58.3 mV. The second-level tap's depth below VH moves 80.4 mV over the corners, and a three-level cell draws 45.6 uA in its shifters at typical.
     - ``make headroom`` (cells/headroom/report.md) and ``make roles``, whose cases hold the diode and the third-level sink to their record within 5 nm. fscl_maj3_1 is drawn at 133 sites with its four shifters and passes the drawn checks of ``signoff run signoff/ipfold.toml``, as does fscl_xor2_1 at 100 sites.
   * - U2
     - The generator minimised the width with an optimize call, which answered unknown at the project's rlimit (2e8) from 15 devices up: a two-level xor2 tree after 60 s, and the 25 MOS devices of fscl_maj3_1 even at 2e9. fscl_buf_1 was widened from 26 to 27 sites after its routing answered unsat.
     - A lower bound from the devices, and ``make widths``, a ladder of plain sat questions (placement, then routing of the placement found) from the bound upward at the project's rlimit. Each cell's width is committed in cells/NAME/width.toml with the bound, every rung's answer and the netlist's hash. The optimize call and the widening are gone.
     - The CI stage ``widths`` asks the ladder of every cell again and compares it with the committed record: fscl_xor2_1 at 100 sites against a bound of 98 (proven) and fscl_maj3_1 at 133 against 130 (undecided, its three lower rungs answered unknown). In tests/fsclgen.sh, at an rlimit of 6e6 the ladder of fscl_xor2_1 records a placement rung as unknown and its width as undecided.
   * - U3
     - In fscl_buf_1, Y coupled 0.472 fF to VBP and Y_N 0.188 fF, and Y 0.025 fF to VBN against 0.172 fF, because the two outputs ran over different gates. The two Qp were placed AAAA BBBB (centroids 3.3 um apart) and the input pair at both ends of the row, 10.35 um apart.
     - The devices of a matched pair form one unit, a mirror pair or a common-centroid pattern. A differential cell is drawn mirror-symmetric about its centre line, with the mirror pairs on the line and the other units in halves, and X and X_N run on neighbouring tracks that swap once on the line (doc/cells.rst, Layout).
     - ``make symmetry`` in ``make check``. On fscl_buf_1 as now drawn the centroids of the two Qp lie 0.000 um apart, those of the input pair 0.830 um and those of the two Qb 1.880 um, each within one gate pitch, and every coupling of X and X_N to VBN, VBP and the other nets agrees within 10%.
   * - U4
     - Each input pin was a 0.26 by 0.36 um pad with room for one Via1, off the router's grid and boxed in by the output strips, and the router reached one of them only by a wrong-way Metal2 jog. The outputs were Metal2 strips off the Metal3 grid, and the LEF had no antenna data.
     - Internal tracks on the router's Metal3 grid. An input pin is a Metal1 stripe over two Metal2 grid points on its own track, X and X_N side by side, and an output's track reaches two grid points. A port with a track offers only its track and stripe in the LEF. Every signal and analog pin carries ANTENNAGATEAREA and ANTENNADIFFAREA.
     - The pin cases of tests/fsclgen.sh (both input stripes centred on the 0.42 um grid over two Metal2 grid points, and the LEF's antenna areas of A and Y against a hand count, 0.9 and 2.54 um2), and ``signoff``'s routed check on block/chain.toml, which the router now reaches through these pins.
   * - U5
     - In the routed block, the Y and Y_N nets of a stage differed by a median of 7 um of wire and at most 21 um, more than 5 um in 29 of 39 pairs, while every Liberty table is made with equal loads.
     - X and X_N pins side by side. Both nets of a pair take the one layer range of signal nets, and improve_placement shortens every net. block/pairs.py holds each pair's load imbalance, from the block's extracted parasitics, to 10% of the pair's mean.
     - ``make block-pairs`` in ``make check``: median 3.1%, largest 43.6%, 6 of 40 pairs over 10%, each a row of signoff/pending with its figure (doc/block.rst).
   * - U6
     - Each TopMetal1 strap reached the Metal1 rails through a 1 by 5 cut stack of about 8 ohm, and a resistor model of the placed block gave about 2.3 mV per interior rail at 125 C and 3.6 mV for full rows, past the 3 mV limit.
     - Rails 1.0 um wide with two rows of cuts, straps 3.2 um wide every 18 um, 14 cuts a stack on Via1 to Via4.
     - ``make block-drop`` (block/drop.py, tested against hand figures by tests/drop.sh), an estimate: 1.15 mV on VDD and 1.01 mV on VSS at most as placed, 1.33 and 1.24 mV for rows full of buffers, at 125 C. The check on ``signoff``'s ir voltages stays pending (``plan:part:block_rail_drop``).
   * - U7
     - The datasheet's fanout-of-four delay was read from the Liberty tables, and its toggle rate came from a chain whose driver carried one load. A chain where every stage drives four loads gave other delays, with the edges in the other order, and lost the swing at about 239 MHz instead of 272 MHz.
     - The delays, slews and toggle rate come from a chain in which every stage drives four loads, both edges and both outputs, and any figure read from the Liberty is named so.
     - The datasheet's chain benches, compared with a deck written apart (tests/cases/datasheet/fo4_chain.sp) by crates/fsclchar/tests/datasheet.rs.
   * - U8
     - The Liberty gave 3.10 fF per input, while an input in the chain presented 3.9 to 4.6 fF.
     - Each input's capacitance is the greatest charge over swing over every table point, taken while both outputs switch into the point's load, and the datasheet sets it beside the charge an input draws in the chain.
     - The datasheet's input capacitance table (3.96 fF in the Liberty against 3.90 to 3.93 fF in the chain at both corners, for the cells as now drawn) and ``signoff``'s arcs check of pin capacitance. On the first cell the chain gave 3.00 to 3.09 fF, so the review's 3.9 to 4.6 fF was not reproduced.
   * - V1
     - A ladder built into the build would build after unsat and unknown answers, each costing the whole rlimit, and the generator already widened a cell after an unsat routing answer, against the rule that every solver answer is sat.
     - The build asks one placement and one routing question at the committed width, and any answer but sat stops it with the cell's name and the answer and leaves no GDS or LEF. It refuses a record made for another netlist or another rlimit.
     - tests/fsclgen.sh: a record one site under the width that fits stops the build with no views left, and records made for another netlist, at another rlimit, missing or garbled are refused.
   * - V2
     - Nothing in OpenROAD makes the two nets of a pair alike, so side-by-side pins only make equal routes possible.
     - As U5, with the misses listed and the check not eased. Bundle routing of each pair is the next step if misses remain.
     - As U5.
   * - V3
     - The encoder placed each device as one unit, so the two Qp could only be two blocks, and AAAA BBBB about a centre met a mirror-pair rule while the coupling check could not see it.
     - Common-centroid units (A^k B^2k A^k), and a check of the centroid distance of every matched pair on the drawn layout.
     - As U3, the centroid part of ``make symmetry``.
   * - V4
     - A uniform chain run costs about eight single-cell runs, so one run per toggle rate overran the budget of runs.
     - One transient per cell and corner with bursts at rising rates, each read in its own window, and every CI stage that simulates counts its simulated nanoseconds beside its runs.
     - .ci/run, which states and checks both counts for the characterisation and datasheet stages and prints them.
   * - D1
     - fscl_dlat_1's setups and least G pulse held only with 1 fF on Q and Q_N.
     - Searched up to their max_capacitance (50 fF), the greatest taken.
     - Spec bench ``dlat_fo4``.

Rules for parts not built yet
-----------------------------

Flip rule of the upset study (case 1)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

A flip is counted when an output stands on the wrong side of its threshold, by at least a stated share of its normal level, for at least 100 ps. For a differential FSCL output the threshold is a differential voltage of zero and the normal level is the stated swing. For example, with a swing of 0.4 V and a share of one half, an output that should read +0.4 V is flipped once it stays below -0.2 V for 100 ps. For the kit's single-ended cells the threshold is VDD/2 and the normal level is the distance from VDD/2 to the rail, and the same share and duration apply. The share is chosen once for both families and is printed with every result of the study.

A latch whose stored state is inverted at the end of the run is always a flip, also when both outputs collapsed together on the way. An excursion in which both outputs collapse together and the state ends correct is a common-mode event, counted and reported as its own figure. The coarse sweep, the bisection, the confirmation runs and the report of nodes above the top charge all use this rule.

Strikes on the bias (case 2)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The upset study holds a bias bench. The extracted fscl_bias_1, fed with the nominal IREF, drives a row of extracted cells that loads VBN and VBP as the largest block row of the die does, with the row's end cells and their decoupling and with fscl_dlat_1 latches holding both states. Strikes are injected on VBN, on VBP and on every inner node of fscl_bias_1, with the polarity that each node's diffusion collects, by the same charge sweep, search and charge check as every other node. A strike is an upset when any latch or output of the row flips under the rule of case 1. For each struck node the report gives the critical charge and the number of cells upset at the top charge, beside the cell results. The inner nodes of fscl_bias_1 are labelled on metal so that the bench can name them.

Rail drop along a row (case 4)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The static drop of VDD and of VSS between the bias cell and any cell that it serves, with every cell drawing its DC supply current, must stay within a limit stated with the block flow. The power straps of every block are sized for that limit. The drop is checked on each routed block from its extracted rail resistance and the cells' supply currents. Every cell's levels and characterisation are also run with its rails offset by the limit (VSS raised and VDD lowered, with VBN and VBP referred to the bias cell's rails), and the cell must still meet the library's swing limit at every gating corner.

Hold at the fast corner (case 5)
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Every routed block of the die is timed by OpenSTA for hold at fast_3p6V_m40C, with that corner's Liberty and the block's extracted parasitics, besides setup and hold at typical and slow. A negative hold slack at any of these corners stops the release.
