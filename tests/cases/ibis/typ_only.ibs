[IBIS Ver]          4.2
[File Name]         typ_only.ibs
[File Rev]          0.1
[Source]            Synthetic tables for the plivet parser and checker tests.
[Notes]             Every min and max column is NA, so a reader takes the typ value in its place.
[Disclaimer]        The tables model no silicon and no simulation.
|
[Component]         typ_only
[Manufacturer]      IHP open PDK ihp-sg13g2
[Package]
| variable          typ               min               max
R_pkg               2.000000000e-1    NA                NA
L_pkg               2.000000000e-9    NA                NA
C_pkg               1.000000000e-12   NA                NA
|
[Pin]   signal_name             model_name
1       PAD                     typ_out
2       IOVDD                   POWER
3       IOVSS                   GND
|
[Model]             typ_out
Model_type          3-state
Polarity            Non-Inverting
|                   typ               min               max
C_comp              1.500000000e-12   NA                NA
|
|                   typ               min               max
[Temperature Range] 2.500000000e1     NA                NA
[Voltage Range]     3.300000000e0     NA                NA
|
[Pulldown]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    -8.250000000e-2   NA                NA
-3.000000000e0    -7.500000000e-2   NA                NA
-2.700000000e0    -6.750000000e-2   NA                NA
-2.400000000e0    -6.000000000e-2   NA                NA
-2.100000000e0    -5.250000000e-2   NA                NA
-1.800000000e0    -4.500000000e-2   NA                NA
-1.500000000e0    -3.750000000e-2   NA                NA
-1.200000000e0    -3.000000000e-2   NA                NA
-9.000000000e-1   -2.250000000e-2   NA                NA
-6.000000000e-1   -1.500000000e-2   NA                NA
-3.000000000e-1   -7.500000000e-3   NA                NA
0.000000000e0     0.000000000e0     NA                NA
3.000000000e-1    7.500000000e-3    NA                NA
6.000000000e-1    1.500000000e-2    NA                NA
9.000000000e-1    2.250000000e-2    NA                NA
1.200000000e0     3.000000000e-2    NA                NA
1.500000000e0     3.750000000e-2    NA                NA
1.800000000e0     4.500000000e-2    NA                NA
2.100000000e0     5.250000000e-2    NA                NA
2.400000000e0     6.000000000e-2    NA                NA
2.700000000e0     6.750000000e-2    NA                NA
3.000000000e0     7.500000000e-2    NA                NA
3.300000000e0     8.250000000e-2    NA                NA
3.600000000e0     9.000000000e-2    NA                NA
3.900000000e0     9.750000000e-2    NA                NA
4.200000000e0     1.050000000e-1    NA                NA
4.500000000e0     1.125000000e-1    NA                NA
4.800000000e0     1.200000000e-1    NA                NA
5.100000000e0     1.275000000e-1    NA                NA
5.400000000e0     1.350000000e-1    NA                NA
5.700000000e0     1.425000000e-1    NA                NA
6.000000000e0     1.500000000e-1    NA                NA
6.300000000e0     1.575000000e-1    NA                NA
6.600000000e0     1.650000000e-1    NA                NA
|
[Pullup]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    8.250000000e-2    NA                NA
-3.000000000e0    7.500000000e-2    NA                NA
-2.700000000e0    6.750000000e-2    NA                NA
-2.400000000e0    6.000000000e-2    NA                NA
-2.100000000e0    5.250000000e-2    NA                NA
-1.800000000e0    4.500000000e-2    NA                NA
-1.500000000e0    3.750000000e-2    NA                NA
-1.200000000e0    3.000000000e-2    NA                NA
-9.000000000e-1   2.250000000e-2    NA                NA
-6.000000000e-1   1.500000000e-2    NA                NA
-3.000000000e-1   7.500000000e-3    NA                NA
0.000000000e0     0.000000000e0     NA                NA
3.000000000e-1    -7.500000000e-3   NA                NA
6.000000000e-1    -1.500000000e-2   NA                NA
9.000000000e-1    -2.250000000e-2   NA                NA
1.200000000e0     -3.000000000e-2   NA                NA
1.500000000e0     -3.750000000e-2   NA                NA
1.800000000e0     -4.500000000e-2   NA                NA
2.100000000e0     -5.250000000e-2   NA                NA
2.400000000e0     -6.000000000e-2   NA                NA
2.700000000e0     -6.750000000e-2   NA                NA
3.000000000e0     -7.500000000e-2   NA                NA
3.300000000e0     -8.250000000e-2   NA                NA
3.600000000e0     -9.000000000e-2   NA                NA
3.900000000e0     -9.750000000e-2   NA                NA
4.200000000e0     -1.050000000e-1   NA                NA
4.500000000e0     -1.125000000e-1   NA                NA
4.800000000e0     -1.200000000e-1   NA                NA
5.100000000e0     -1.275000000e-1   NA                NA
5.400000000e0     -1.350000000e-1   NA                NA
5.700000000e0     -1.425000000e-1   NA                NA
6.000000000e0     -1.500000000e-1   NA                NA
6.300000000e0     -1.575000000e-1   NA                NA
6.600000000e0     -1.650000000e-1   NA                NA
|
[GND Clamp]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    -5.400000000e-1   NA                NA
-3.000000000e0    -4.800000000e-1   NA                NA
-2.700000000e0    -4.200000000e-1   NA                NA
-2.400000000e0    -3.600000000e-1   NA                NA
-2.100000000e0    -3.000000000e-1   NA                NA
-1.800000000e0    -2.400000000e-1   NA                NA
-1.500000000e0    -1.800000000e-1   NA                NA
-1.200000000e0    -1.200000000e-1   NA                NA
-9.000000000e-1   -6.000000000e-2   NA                NA
-6.000000000e-1   0.000000000e0     NA                NA
-3.000000000e-1   0.000000000e0     NA                NA
0.000000000e0     0.000000000e0     NA                NA
3.000000000e-1    0.000000000e0     NA                NA
6.000000000e-1    0.000000000e0     NA                NA
9.000000000e-1    0.000000000e0     NA                NA
1.200000000e0     0.000000000e0     NA                NA
1.500000000e0     0.000000000e0     NA                NA
1.800000000e0     0.000000000e0     NA                NA
2.100000000e0     0.000000000e0     NA                NA
2.400000000e0     0.000000000e0     NA                NA
2.700000000e0     0.000000000e0     NA                NA
3.000000000e0     0.000000000e0     NA                NA
3.300000000e0     0.000000000e0     NA                NA
|
[POWER Clamp]
| Voltage         I(typ)            I(min)            I(max)
-3.300000000e0    5.400000000e-1    NA                NA
-3.000000000e0    4.800000000e-1    NA                NA
-2.700000000e0    4.200000000e-1    NA                NA
-2.400000000e0    3.600000000e-1    NA                NA
-2.100000000e0    3.000000000e-1    NA                NA
-1.800000000e0    2.400000000e-1    NA                NA
-1.500000000e0    1.800000000e-1    NA                NA
-1.200000000e0    1.200000000e-1    NA                NA
-9.000000000e-1   6.000000000e-2    NA                NA
-6.000000000e-1   0.000000000e0     NA                NA
-3.000000000e-1   0.000000000e0     NA                NA
0.000000000e0     0.000000000e0     NA                NA
|
[Ramp]
| variable typ                                 min                                 max
dV/dt_r    1.100000000e0/5.000000000e-10       NA                                  NA
dV/dt_f    1.100000000e0/4.500000000e-10       NA                                  NA
R_load = 5.000000000e1
|
[End]
