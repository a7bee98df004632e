[IBIS Ver]      5.1
[File Name]     ami_driver_fast.ibs
[File Rev]      1.0
[Source]        An ideal linear driver with a fast edge for tests/test_ami_eye.py, its V/t tables computed.
|
[Component]     ami_driver
[Manufacturer]  inseries
[Package]
| variable      typ     min     max
R_pkg           0       0       0
L_pkg           0       0       0
C_pkg           0       0       0
[Pin]   signal_name     model_name
1       pad_p           ami_driver
2       pad_n           ami_driver
3       vdd             POWER
4       vss             GND
[Diff Pin]  inv_pin  vdiff  tdelay_typ  tdelay_min  tdelay_max
1           2        NA     NA          NA          NA
|
[Model]         ami_driver
Model_type      Output
| variable      typ     min     max
C_comp          0.2p    0.2p    0.2p
[Voltage Range] 1.2     1.14    1.26
| 50, 60 and 40 ohm a side at typ, min and max
[Pulldown]
| voltage   I(typ)      I(min)      I(max)
 -1.20   -24.0000m  -20.0000m  -30.0000m
 -0.90   -18.0000m  -15.0000m  -22.5000m
 -0.60   -12.0000m  -10.0000m  -15.0000m
 -0.30    -6.0000m   -5.0000m   -7.5000m
  0.00     0.0000m    0.0000m    0.0000m
  0.30     6.0000m    5.0000m    7.5000m
  0.60    12.0000m   10.0000m   15.0000m
  0.90    18.0000m   15.0000m   22.5000m
  1.20    24.0000m   20.0000m   30.0000m
  1.50    30.0000m   25.0000m   37.5000m
  1.80    36.0000m   30.0000m   45.0000m
  2.10    42.0000m   35.0000m   52.5000m
  2.40    48.0000m   40.0000m   60.0000m
[Pullup]
| voltage   I(typ)      I(min)      I(max)
 -1.20    24.0000m   20.0000m   30.0000m
 -0.90    18.0000m   15.0000m   22.5000m
 -0.60    12.0000m   10.0000m   15.0000m
 -0.30     6.0000m    5.0000m    7.5000m
  0.00     0.0000m    0.0000m    0.0000m
  0.30    -6.0000m   -5.0000m   -7.5000m
  0.60   -12.0000m  -10.0000m  -15.0000m
  0.90   -18.0000m  -15.0000m  -22.5000m
  1.20   -24.0000m  -20.0000m  -30.0000m
  1.50   -30.0000m  -25.0000m  -37.5000m
  1.80   -36.0000m  -30.0000m  -45.0000m
  2.10   -42.0000m  -35.0000m  -52.5000m
  2.40   -48.0000m  -40.0000m  -60.0000m
| 20-80 % of the swing into 50 ohm: 0.36 V, 0.3109 V and 0.42 V
[Ramp]
| variable      typ         min             max
dV/dt_r         0.36/24.5p  0.3109/24.6p    0.42/24.3p
dV/dt_f         0.36/24.5p  0.3109/24.6p    0.42/24.3p
R_load = 50
| V/t into 50 ohm: a 40 ps source ramp from 50 ps behind C_comp, the pin's pole
| C_comp / (1/Z + 1/50) being 5.0, 5.5 and 4.4 ps at typ, min and max
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time      V(typ)    V(min)    V(max)
    0.0p  0.000000  0.000000  0.000000
    5.0p  0.000000  0.000000  0.000000
   10.0p  0.000000  0.000000  0.000000
   15.0p  0.000000  0.000000  0.000000
   20.0p  0.000000  0.000000  0.000000
   25.0p  0.000000  0.000000  0.000000
   30.0p  0.000000  0.000000  0.000000
   35.0p  0.000000  0.000000  0.000000
   40.0p  0.000000  0.000000  0.000000
   45.0p  0.000000  0.000000  0.000000
   50.0p  0.000000  0.000000  0.000000
   55.0p  0.027591  0.022365  0.034973
   60.0p  0.085150  0.070182  0.105420
   65.0p  0.153734  0.128174  0.187384
   70.0p  0.226374  0.190236  0.273086
   75.0p  0.300505  0.253925  0.360003
   80.0p  0.375186  0.318264  0.447313
   85.0p  0.450068  0.382863  0.534752
   90.0p  0.525025  0.447567  0.622232
   95.0p  0.572418  0.489946  0.674752
  100.0p  0.589853  0.506892  0.691803
  105.0p  0.596267  0.513668  0.697339
  110.0p  0.598627  0.516377  0.699136
  115.0p  0.599495  0.517460  0.699720
  120.0p  0.599814  0.517893  0.699909
  125.0p  0.599932  0.518066  0.699970
  130.0p  0.599975  0.518136  0.699990
  135.0p  0.599991  0.518163  0.699997
  140.0p  0.599997  0.518174  0.699999
  145.0p  0.599999  0.518179  0.700000
  150.0p  0.600000  0.518181  0.700000
  155.0p  0.600000  0.518181  0.700000
  160.0p  0.600000  0.518182  0.700000
  165.0p  0.600000  0.518182  0.700000
  170.0p  0.600000  0.518182  0.700000
  175.0p  0.600000  0.518182  0.700000
  180.0p  0.600000  0.518182  0.700000
  185.0p  0.600000  0.518182  0.700000
  190.0p  0.600000  0.518182  0.700000
  195.0p  0.600000  0.518182  0.700000
  200.0p  0.600000  0.518182  0.700000
  205.0p  0.600000  0.518182  0.700000
  210.0p  0.600000  0.518182  0.700000
  215.0p  0.600000  0.518182  0.700000
  220.0p  0.600000  0.518182  0.700000
  225.0p  0.600000  0.518182  0.700000
  230.0p  0.600000  0.518182  0.700000
  235.0p  0.600000  0.518182  0.700000
  240.0p  0.600000  0.518182  0.700000
  245.0p  0.600000  0.518182  0.700000
  250.0p  0.600000  0.518182  0.700000
  255.0p  0.600000  0.518182  0.700000
  260.0p  0.600000  0.518182  0.700000
  265.0p  0.600000  0.518182  0.700000
  270.0p  0.600000  0.518182  0.700000
  275.0p  0.600000  0.518182  0.700000
  280.0p  0.600000  0.518182  0.700000
  285.0p  0.600000  0.518182  0.700000
  290.0p  0.600000  0.518182  0.700000
  295.0p  0.600000  0.518182  0.700000
  300.0p  0.600000  0.518182  0.700000
  305.0p  0.600000  0.518182  0.700000
  310.0p  0.600000  0.518182  0.700000
  315.0p  0.600000  0.518182  0.700000
  320.0p  0.600000  0.518182  0.700000
  325.0p  0.600000  0.518182  0.700000
  330.0p  0.600000  0.518182  0.700000
  335.0p  0.600000  0.518182  0.700000
  340.0p  0.600000  0.518182  0.700000
  345.0p  0.600000  0.518182  0.700000
  350.0p  0.600000  0.518182  0.700000
  355.0p  0.600000  0.518182  0.700000
  360.0p  0.600000  0.518182  0.700000
  365.0p  0.600000  0.518182  0.700000
  370.0p  0.600000  0.518182  0.700000
  375.0p  0.600000  0.518182  0.700000
  380.0p  0.600000  0.518182  0.700000
  385.0p  0.600000  0.518182  0.700000
  390.0p  0.600000  0.518182  0.700000
  395.0p  0.600000  0.518182  0.700000
  400.0p  0.600000  0.518182  0.700000
[Falling Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
| time      V(typ)    V(min)    V(max)
    0.0p  1.200000  1.140000  1.260000
    5.0p  1.200000  1.140000  1.260000
   10.0p  1.200000  1.140000  1.260000
   15.0p  1.200000  1.140000  1.260000
   20.0p  1.200000  1.140000  1.260000
   25.0p  1.200000  1.140000  1.260000
   30.0p  1.200000  1.140000  1.260000
   35.0p  1.200000  1.140000  1.260000
   40.0p  1.200000  1.140000  1.260000
   45.0p  1.200000  1.140000  1.260000
   50.0p  1.200000  1.140000  1.260000
   55.0p  1.172409  1.117635  1.225027
   60.0p  1.114850  1.069818  1.154580
   65.0p  1.046266  1.011826  1.072616
   70.0p  0.973626  0.949764  0.986914
   75.0p  0.899495  0.886075  0.899997
   80.0p  0.824814  0.821736  0.812687
   85.0p  0.749932  0.757137  0.725248
   90.0p  0.674975  0.692433  0.637768
   95.0p  0.627582  0.650054  0.585248
  100.0p  0.610147  0.633108  0.568197
  105.0p  0.603733  0.626332  0.562661
  110.0p  0.601373  0.623623  0.560864
  115.0p  0.600505  0.622540  0.560280
  120.0p  0.600186  0.622107  0.560091
  125.0p  0.600068  0.621934  0.560030
  130.0p  0.600025  0.621864  0.560010
  135.0p  0.600009  0.621837  0.560003
  140.0p  0.600003  0.621826  0.560001
  145.0p  0.600001  0.621821  0.560000
  150.0p  0.600000  0.621819  0.560000
  155.0p  0.600000  0.621819  0.560000
  160.0p  0.600000  0.621818  0.560000
  165.0p  0.600000  0.621818  0.560000
  170.0p  0.600000  0.621818  0.560000
  175.0p  0.600000  0.621818  0.560000
  180.0p  0.600000  0.621818  0.560000
  185.0p  0.600000  0.621818  0.560000
  190.0p  0.600000  0.621818  0.560000
  195.0p  0.600000  0.621818  0.560000
  200.0p  0.600000  0.621818  0.560000
  205.0p  0.600000  0.621818  0.560000
  210.0p  0.600000  0.621818  0.560000
  215.0p  0.600000  0.621818  0.560000
  220.0p  0.600000  0.621818  0.560000
  225.0p  0.600000  0.621818  0.560000
  230.0p  0.600000  0.621818  0.560000
  235.0p  0.600000  0.621818  0.560000
  240.0p  0.600000  0.621818  0.560000
  245.0p  0.600000  0.621818  0.560000
  250.0p  0.600000  0.621818  0.560000
  255.0p  0.600000  0.621818  0.560000
  260.0p  0.600000  0.621818  0.560000
  265.0p  0.600000  0.621818  0.560000
  270.0p  0.600000  0.621818  0.560000
  275.0p  0.600000  0.621818  0.560000
  280.0p  0.600000  0.621818  0.560000
  285.0p  0.600000  0.621818  0.560000
  290.0p  0.600000  0.621818  0.560000
  295.0p  0.600000  0.621818  0.560000
  300.0p  0.600000  0.621818  0.560000
  305.0p  0.600000  0.621818  0.560000
  310.0p  0.600000  0.621818  0.560000
  315.0p  0.600000  0.621818  0.560000
  320.0p  0.600000  0.621818  0.560000
  325.0p  0.600000  0.621818  0.560000
  330.0p  0.600000  0.621818  0.560000
  335.0p  0.600000  0.621818  0.560000
  340.0p  0.600000  0.621818  0.560000
  345.0p  0.600000  0.621818  0.560000
  350.0p  0.600000  0.621818  0.560000
  355.0p  0.600000  0.621818  0.560000
  360.0p  0.600000  0.621818  0.560000
  365.0p  0.600000  0.621818  0.560000
  370.0p  0.600000  0.621818  0.560000
  375.0p  0.600000  0.621818  0.560000
  380.0p  0.600000  0.621818  0.560000
  385.0p  0.600000  0.621818  0.560000
  390.0p  0.600000  0.621818  0.560000
  395.0p  0.600000  0.621818  0.560000
  400.0p  0.600000  0.621818  0.560000
[Algorithmic Model]
Executable Linux_gcc_64 inseries_tx.so inseries_tx.ami
[End Algorithmic Model]
|
[End]
