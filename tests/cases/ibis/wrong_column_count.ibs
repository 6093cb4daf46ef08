| Output pad case for the parser tests
[IBIS Ver]      4.2
[File Name]     suffixes.ibs
[File Rev]      0.1
[Source]        Parser test case.
[Component]     sg13g2_io
[Manufacturer]  IHP

[Package]
| variable      typ       min       max
R_pkg           250mOhm   NA        2M
L_pkg           2.0nH     1.5nH     NA
C_pkg           1.5pF     NA        NA
|
[Pin]  signal_name  model_name
1      PAD          pad_out
2      IOVDD        POWER
3      IOVSS        GND
|
[Model]         pad_out
Model_type      Output
Polarity        Non-Inverting
|               typ       min       max
C_comp          1.5pF     1.2pF     1.8pF
[Temperature Range]  25   125   -40
[Voltage Range]      3.3V 3.0V  3.6V

[Pulldown]
| Voltage  I(typ)   I(min)   I(max)
-3.3V      -1.5mA   -1.0mA   -2.0mA
0          0        0        0
1.65       10u      8u
3.3        +1.2e-2A 1.0E-2   .014
[Ramp]
| variable  typ         min         max
dV/dt_r     1.0/0.5n    0.9/0.7ns   1.1V/0.3n
dV/dt_f     1.0/0.4n    0.9/0.6n    1.1/200p
[End]
