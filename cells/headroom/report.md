# Headroom calculation

The supply of the FSCL cells is sg13_hv at 3.3 V. The sg13_lv candidate at 1.2 V fails at every corner.

The figures below were made by `make headroom` (cells/headroom/run.sh, 30 ngspice runs of operating points only) on the sizes.toml of the commit that holds this page, and are copied from build/headroom/check.txt. The same run is repeated in every CI, which fails when the recorded levels differ from it by more than 1 mV or when the hv candidate fails.

## Circuit

The deck builds a whole three-level gate from the kit's devices: the output stage (Qp1, Qp2, Qb1, Qb2), a three-deep pair tree with one path on, and the tail. The second-level inputs (B, B_N) come from second-level shifters and the third-level inputs (C, C_N) from third-level shifters, as in fscl_maj3_1. The top input and the shifters are driven by a buffer (d1) that is itself driven by a buffer, so d1 gives the library's levels. VBN and VBP come from diodes of the tail and Qp sizes fed by ideal 15 uA and 25 uA references. The gate is run in both output states. Each device's Vds is compared with its vdss from the PSP operating point.

| shifter | instances | devices | tap to the gate |
|---|---|---|---|
| second-level | xsb, xsbn | PMOS feed on VBP into t2, diode-connected hv NMOS from t2 to t3, follower from VDD with its source on t3, sink on VBN | t2 |
| third-level | xsc, xscn | follower from VDD with its source on t3, third-level sink on VBN | t3 |

The second-level tap lies below its input by the follower's Vgs less the diode's. Both are hv NMOS, so the shift tracks the follower over the corners.

No resistor is left in the deck. The corners keep the names of the specification and still load the kit's resistor sections, but the resistor extreme changes nothing but the corner's name, so each sf and fs corner gives the same figures with wcs and with bcs.

A candidate passes when every device keeps Vds at least 50 mV above vdss and every swing (d1, Y, Y_N) is at least 0.35 V, at each of 15 corners: typical, slow (ss, wcs, 3.0 V, 125 C), fast (ff, bcs, 3.6 V, -40 C), and sf and fs with each resistor extreme at the typical, hot and cold supply and temperature.

## Result

| candidate | worst margin | where | least swing | where | result |
|---|---|---|---|---|---|
| hv | 64.2 mV | Qp of the high output (xg2.xout.xqp2), slow | 0.370 V | Y_N, sf with wcs resistors, 3.6 V, -40 C | pass |
| lv | -177.0 mV | Qp of the high output (xg2.xout.xqp2), slow | 0.012 V | Y_N, slow | fail |

The worst margin of the hv candidate is that of the resistor shifter too, because the shifters do not reach the output stage. Among the devices that the shifters set, the least margin is 86.1 mV, at the second-level pair (xg2.xm2a) at sf with wcs resistors, 3.0 V, 125 C.

| corner | worst device | part | margin (mV) | least swing (V) |
|---|---|---|---|---|
| typ | xg2.xm2a | second-level pair | 124.7 | 0.417 |
| slow | xg2.xout.xqp2 | Qp | 64.2 | 0.462 |
| fast | xg2.xm2a | second-level pair | 155.8 | 0.374 |
| sf_wcs | xg2.xm2a | second-level pair | 114.0 | 0.407 |
| sf_wcs_hot | xg2.xm2a | second-level pair | 86.1 | 0.458 |
| sf_wcs_cold | xg2.xm2a | second-level pair | 139.3 | 0.370 |
| sf_bcs | xg2.xm2a | second-level pair | 114.0 | 0.407 |
| sf_bcs_hot | xg2.xm2a | second-level pair | 86.1 | 0.458 |
| sf_bcs_cold | xg2.xm2a | second-level pair | 139.3 | 0.370 |
| fs_wcs | xg2.xm2a | second-level pair | 134.7 | 0.427 |
| fs_wcs_hot | xg2.xout.xqp2 | Qp | 95.4 | 0.474 |
| fs_wcs_cold | xg2.xm2a | second-level pair | 160.4 | 0.388 |
| fs_bcs | xg2.xm2a | second-level pair | 134.7 | 0.427 |
| fs_bcs_hot | xg2.xout.xqp2 | Qp | 95.4 | 0.474 |
| fs_bcs_cold | xg2.xm2a | second-level pair | 160.4 | 0.388 |

The least margin of each part that a shifter holds or feeds, over the 15 corners of the hv candidate, is read from the device lines of check.txt:

| part | least margin (mV) | device | corner |
|---|---|---|---|
| second-level pair | 86.1 | xg2.xm2a | sf_wcs_hot |
| tail | 90.1 | xg2.xtail | sf_wcs_hot |
| third-level pair | 441.7 | xg2.xm3a | fs_wcs_hot |
| shifter feed | 452.0 | xsb.xfeed | slow |
| shifter diode | 593.1 | xsbn.xdiode | fs_wcs_hot |
| third-level sink | 610.4 | xscn.xsink | sf_wcs_hot |
| second-level sink | 631.6 | xsbn.xsink | sf_wcs_hot |
| second-level follower | 1239.8 | xsb.xfollower | fs_wcs_hot |
| third-level follower | 1242.2 | xsc.xfollower | fs_wcs_hot |

## Shifters

The second-level tap of the B input (b2, driven from VH) moves from 2.1716 V (fast) to 2.2810 V (slow), a spread of 109.4 mV over the 15 corners. Its depth below VH, where the top gate sits, moves from 0.3249 V (sf_wcs_cold) to 0.4054 V (fs_wcs_hot), a spread of 80.4 mV. This depth is the figure that the architecture quotes as 80 mV. At slow it is 0.3894 V, within the 0.36 to 0.67 V that the second level needs there.

The currents are the drain currents of the deck's sinks and feeds at the operating point. A shifter draws its sink's current from VDD, and a second-level shifter's feed current flows through its diode.

| cell kind | shifters | current at typ (uA) | over the 15 corners (uA) |
|---|---|---|---|
| second-level shifter | feed, diode, follower, sink | 15.29 (B), 15.08 (B_N), of which the feed 8.30 and 8.47 | |
| third-level shifter | follower, third-level sink | 7.64 (C), 7.53 (C_N) | |
| two-level gate (fscl_xor2_1) | two second-level | 30.37 | 30.27 (sf_wcs) to 30.52 (fs_wcs_cold) |
| three-level gate (fscl_maj3_1) | two second-level, two third-level | 45.55 | 45.40 (sf_wcs) to 45.77 (fs_wcs_cold) |

### Sizes tried

Each size was run at all 15 corners with `SIZES=FILE cells/headroom/run.sh DIR`, FILE being sizes.toml with the one entry changed. Every diode has 2.0 um fingers.

| diode W/L (um) | fingers | second-level pair, least margin (mV) | depth of b2 below VH, spread (mV) | hv result |
|---|---|---|---|---|
| 4.0/0.45 | 2 | 33.1 | 57.7 | fail |
| 6.0/0.45 | 3 | 58.3 | 68.4 | pass |
| 8.0/0.45 | 4 | 74.4 | 75.3 | pass |
| 10.0/0.45 | 5 | 86.1 | 80.4 | pass |
| 12.0/0.45 | 6 | 95.1 | 84.4 | pass |

Every least margin of the second-level pair falls at sf_wcs_hot (xg2.xm2a). The diode of 10u/0.45u on five fingers is recorded. It keeps the second-level pair 21.9 mV above the Qp margin, and a sixth finger would add 9.0 mV.

| third-level sink W/L (um) | fingers | tail, least margin (mV) | third-level pair, least margin (mV) | three-level gate at typ (uA) | hv result |
|---|---|---|---|---|---|
| 2.0/2.0 | 1 | 172.7 | 356.8 | 37.98 | pass |
| 4.0/2.0 | 2 | 90.1 | 441.7 | 45.55 | pass |
| 6.0/2.0 | 3 | 29.8 | 504.4 | 53.08 | fail |
| 8.0/2.0 | 4 | -18.8 | 556.3 | 60.58 | fail |

The tail's least margins fall at sf_wcs_hot (xg2.xtail) and the third-level pair's at fs_wcs_hot (xg2.xm3a). A third-level input cannot take the full sink, because its follower's larger Vgs then lowers the third-level tap and with it the tail's Vds. The sink of 4u/2u on two fingers is recorded. Its follower then carries 7.6 uA, about what the follower of a second-level shifter carries (its sink's current less the feed's), so the B and C taps are driven alike.

## Sizes

The sizes are recorded in sizes.toml, and `make roles` holds every device of every cell to the record of its role. Widths are the total over all fingers.

| role | W/L (um) | fingers | note |
|---|---|---|---|
| Qp | 8.0/0.45 | 4 | 2.0 um fingers, within the 2.04 um PMOS row |
| Qb | 1.0/1.5 | 1 | |
| pair | 2.0/0.45 | 1 | |
| tail | 8.0/2.0 | 4 | |
| follower | 2.0/1.5 | 1 | every shifter |
| sink | 8.0/2.0 | 4 | second-level shifter |
| feed | 2.56/0.45 | 2 | mirrors 8.0 uA from Qp, second-level shifter |
| diode | 10.0/0.45 | 5 | second-level shifter, 2.0 um fingers in the 2.0 um NMOS row |
| third_sink | 4.0/2.0 | 2 | third-level shifter |

The role check tells the shifter devices apart by their connections. A diode is an hv NMOS with its gate on its drain and its source on a follower's source. A sink (gate on VBN, source on VSS) whose drain also carries a diode's source is held to the sink record, and one whose drain is a follower's source with no diode on it to the third_sink record.

Qp and Qb are sized together (finding R7 of the design review). A longer Qb raises VH and with it the swing at fast, and Qp must then stay saturated at the higher VH at slow. Qp is drawn with the least hv length that holds its gate contact between its Metal1 strips (0.45 um) and on four fingers, because the PMOS row holds 2.04 um. At 0.40 um on two fingers a Qp finger (3.6 um) did not fit the row, and 0.50 um left Qp 46 mV above vdss at slow, under the limit. The recorded levels are those of d1:

| corner | VH (V) | VL (V) |
|---|---|---|
| typ | 2.584 | 2.137 |
| slow | 2.670 | 2.170 |

## First guess

first_guess.toml holds the sizes of the architecture's first table, with the architecture's diode (10u/0.45u on five fingers) in place of the resistor and the first plan's sink at the third-level tap. They fail for both candidates: the hv candidate's worst margin is -207.4 mV (second-level pair, sf with wcs resistors, 3.0 V, 125 C), from `SIZES=cells/headroom/first_guess.toml cells/headroom/run.sh build/headroom-first-guess`. Its short 4u/0.45u follower has about the diode's Vgs, so the second-level tap lies within 15 mV of VH at every corner and the second-level pair cannot saturate.
