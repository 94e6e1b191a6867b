# Headroom calculation

The supply of the FSCL cells is sg13_hv at 3.3 V. The sg13_lv candidate at 1.2 V fails at every corner.

The figures below were made by `make headroom` (cells/headroom/run.sh, 30 ngspice runs) on the sizes.toml of the commit that holds this page, and are copied from build/headroom/check.txt. The same run is repeated in every CI, which fails when the recorded levels differ from it by more than 1 mV or when the hv candidate fails.

## Circuit

The deck builds a whole three-level gate from the kit's devices: the output stage (Qp1, Qp2, Qb1, Qb2), a three-deep pair tree with one path on, the tail, and a two-tap shifter for each of the lower inputs (follower, sink, rhigh resistor and PMOS feed on VBP). The top input and the shifters are driven by a buffer (d1) that is itself driven by a buffer, so d1 gives the library's levels. VBN and VBP come from diodes of the tail and Qp sizes fed by ideal 15 uA and 25 uA references. The gate is run in both output states. Each device's Vds is compared with its vdss from the PSP operating point.

A candidate passes when every device keeps Vds at least 50 mV above vdss and every swing (d1, Y, Y_N) is at least 0.35 V, at each of 15 corners: typical, slow (ss, wcs, 3.0 V, 125 C), fast (ff, bcs, 3.6 V, -40 C), and sf and fs with each resistor extreme at the typical, hot and cold supply and temperature.

## Result

| candidate | worst margin | where | least swing | where | result |
|---|---|---|---|---|---|
| hv | 64.2 mV | Qp of the high output, slow | 0.370 V | Y_N, sf with bcs resistors, 3.6 V, -40 C | pass |
| lv | -179.0 mV | Qp of the high output, slow | 0.009 V | Y_N, slow | fail |

| corner | worst device | margin (mV) | least swing (V) |
|---|---|---|---|
| typ | tail | 203.1 | 0.417 |
| slow | Qp2 at VH | 64.2 | 0.459 |
| fast | tail | 304.4 | 0.374 |
| sf_wcs | tail | 129.5 | 0.407 |
| sf_wcs_hot | tail | 98.2 | 0.455 |
| sf_wcs_cold | second-level pair | 122.5 | 0.370 |
| sf_bcs | tail | 124.2 | 0.406 |
| sf_bcs_hot | third-level pair | 82.8 | 0.454 |
| sf_bcs_cold | tail | 163.4 | 0.370 |
| fs_wcs | second-level pair | 183.7 | 0.427 |
| fs_wcs_hot | Qp2 at VH | 95.4 | 0.471 |
| fs_wcs_cold | second-level pair | 109.7 | 0.388 |
| fs_bcs | third-level pair | 226.2 | 0.426 |
| fs_bcs_hot | third-level pair | 80.5 | 0.471 |
| fs_bcs_cold | tail | 320.6 | 0.388 |

The skewed corners (sf, fs) were added for the second review's case 3. None of them is the worst corner of the hv candidate. The least tail margin of the three-level gate is 101 mV, at slow.

## Sizes

The sizes are recorded in sizes.toml, and `make roles` holds every device of every cell to the record of its role. Widths are the total over all fingers.

| role | W/L (um) | fingers | note |
|---|---|---|---|
| Qp | 8.0/0.45 | 4 | 2.0 um fingers, within the 2.04 um PMOS row |
| Qb | 1.0/1.5 | 1 | |
| pair | 2.0/0.45 | 1 | |
| tail | 8.0/2.0 | 4 | |
| follower | 2.0/1.5 | 1 | |
| sink | 8.0/2.0 | 4 | |
| feed | 2.56/0.45 | 2 | mirrors 8.0 uA from Qp |
| resistor | rhigh 0.5/23.5 | 1 | |

Qp and Qb are sized together (finding R7 of the design review). A longer Qb raises VH and with it the swing at fast, and Qp must then stay saturated at the higher VH at slow. Qp is drawn with the least hv length that holds its gate contact between its Metal1 strips (0.45 um) and on four fingers, because the PMOS row holds 2.04 um. At 0.40 um on two fingers a Qp finger (3.6 um) did not fit the row, and 0.50 um left Qp 46 mV above vdss at slow, under the limit. The recorded levels are those of d1:

| corner | VH (V) | VL (V) |
|---|---|---|
| typ | 2.584 | 2.137 |
| slow | 2.670 | 2.170 |

## First guess

first_guess.toml holds the sizes of the architecture's first table. They fail for both candidates: the hv candidate's worst margin is -95.2 mV (second-level pair, fs with wcs resistors, 3.6 V, -40 C), from `SIZES=cells/headroom/first_guess.toml cells/headroom/run.sh`.
