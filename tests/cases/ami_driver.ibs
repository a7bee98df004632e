[IBIS Ver]      5.1
[File Name]     ami_driver.ibs
[File Rev]      1.0
[Source]        An ideal linear driver for tests/test_ami_eye.py, its V/t tables computed.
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
C_comp          1.8p    1.9p    1.7p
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
dV/dt_r         0.36/80p    0.3109/90p      0.42/70p
dV/dt_f         0.36/80p    0.3109/90p      0.42/70p
R_load = 50
| V/t into 50 ohm: a 100 ps source ramp from 50 ps behind C_comp, the pin's pole
| C_comp / (1/Z + 1/50) being 45.0, 51.8 and 37.8 ps at typ, min and max
[Rising Waveform]
R_fixture = 50
V_fixture = 0
V_fixture_min = 0
V_fixture_max = 0
| time      V(typ)    V(min)    V(max)
    0.0p  0.000000  0.000000  0.000000
   10.0p  0.000000  0.000000  0.000000
   20.0p  0.000000  0.000000  0.000000
   30.0p  0.000000  0.000000  0.000000
   40.0p  0.000000  0.000000  0.000000
   50.0p  0.000000  0.000000  0.000000
   60.0p  0.006199  0.004693  0.008499
   70.0p  0.023119  0.017657  0.031300
   80.0p  0.048623  0.037440  0.065079
   90.0p  0.081000  0.062845  0.107282
  100.0p  0.118882  0.092886  0.155949
  110.0p  0.161171  0.126749  0.209578
  120.0p  0.206989  0.163763  0.267014
  130.0p  0.255634  0.203375  0.327372
  140.0p  0.306541  0.245130  0.389973
  150.0p  0.359259  0.288650  0.454294
  160.0p  0.407230  0.328934  0.511437
  170.0p  0.445642  0.362148  0.555291
  180.0p  0.476400  0.389532  0.588946
  190.0p  0.501029  0.412111  0.614773
  200.0p  0.520750  0.430727  0.634594
  210.0p  0.536541  0.446075  0.649806
  220.0p  0.549186  0.458730  0.661479
  230.0p  0.559312  0.469164  0.670438
  240.0p  0.567419  0.477767  0.677313
  250.0p  0.573911  0.484860  0.682589
  260.0p  0.579110  0.490708  0.686639
  270.0p  0.583273  0.495530  0.689746
  280.0p  0.586606  0.499505  0.692131
  290.0p  0.589275  0.502783  0.693961
  300.0p  0.591412  0.505486  0.695365
  310.0p  0.593123  0.507714  0.696443
  320.0p  0.594493  0.509551  0.697270
  330.0p  0.595591  0.511066  0.697905
  340.0p  0.596469  0.512315  0.698392
  350.0p  0.597173  0.513344  0.698766
  360.0p  0.597736  0.514193  0.699053
  370.0p  0.598187  0.514893  0.699273
  380.0p  0.598548  0.515470  0.699442
  390.0p  0.598838  0.515946  0.699572
  400.0p  0.599069  0.516339  0.699672
  410.0p  0.599255  0.516662  0.699748
  420.0p  0.599403  0.516929  0.699807
  430.0p  0.599522  0.517149  0.699852
  440.0p  0.599617  0.517330  0.699886
  450.0p  0.599694  0.517480  0.699913
  460.0p  0.599755  0.517603  0.699933
  470.0p  0.599804  0.517704  0.699949
  480.0p  0.599843  0.517788  0.699960
  490.0p  0.599874  0.517857  0.699970
  500.0p  0.599899  0.517914  0.699977
  510.0p  0.599919  0.517961  0.699982
  520.0p  0.599935  0.518000  0.699986
  530.0p  0.599948  0.518032  0.699989
  540.0p  0.599959  0.518058  0.699992
  550.0p  0.599967  0.518080  0.699994
  560.0p  0.599973  0.518098  0.699995
  570.0p  0.599979  0.518113  0.699996
  580.0p  0.599983  0.518125  0.699997
  590.0p  0.599986  0.518135  0.699998
  600.0p  0.599989  0.518143  0.699998
  610.0p  0.599991  0.518150  0.699999
  620.0p  0.599993  0.518155  0.699999
  630.0p  0.599994  0.518160  0.699999
  640.0p  0.599996  0.518164  0.699999
  650.0p  0.599996  0.518167  0.700000
  660.0p  0.599997  0.518170  0.700000
  670.0p  0.599998  0.518172  0.700000
  680.0p  0.599998  0.518174  0.700000
  690.0p  0.599999  0.518175  0.700000
  700.0p  0.599999  0.518176  0.700000
  710.0p  0.599999  0.518177  0.700000
  720.0p  0.599999  0.518178  0.700000
  730.0p  0.599999  0.518179  0.700000
  740.0p  0.600000  0.518179  0.700000
  750.0p  0.600000  0.518180  0.700000
  760.0p  0.600000  0.518180  0.700000
  770.0p  0.600000  0.518180  0.700000
  780.0p  0.600000  0.518181  0.700000
  790.0p  0.600000  0.518181  0.700000
  800.0p  0.600000  0.518181  0.700000
  810.0p  0.600000  0.518181  0.700000
  820.0p  0.600000  0.518181  0.700000
  830.0p  0.600000  0.518181  0.700000
  840.0p  0.600000  0.518181  0.700000
  850.0p  0.600000  0.518182  0.700000
  860.0p  0.600000  0.518182  0.700000
  870.0p  0.600000  0.518182  0.700000
  880.0p  0.600000  0.518182  0.700000
  890.0p  0.600000  0.518182  0.700000
  900.0p  0.600000  0.518182  0.700000
  910.0p  0.600000  0.518182  0.700000
  920.0p  0.600000  0.518182  0.700000
  930.0p  0.600000  0.518182  0.700000
  940.0p  0.600000  0.518182  0.700000
  950.0p  0.600000  0.518182  0.700000
  960.0p  0.600000  0.518182  0.700000
  970.0p  0.600000  0.518182  0.700000
  980.0p  0.600000  0.518182  0.700000
  990.0p  0.600000  0.518182  0.700000
 1000.0p  0.600000  0.518182  0.700000
 1010.0p  0.600000  0.518182  0.700000
 1020.0p  0.600000  0.518182  0.700000
 1030.0p  0.600000  0.518182  0.700000
 1040.0p  0.600000  0.518182  0.700000
 1050.0p  0.600000  0.518182  0.700000
 1060.0p  0.600000  0.518182  0.700000
 1070.0p  0.600000  0.518182  0.700000
 1080.0p  0.600000  0.518182  0.700000
 1090.0p  0.600000  0.518182  0.700000
 1100.0p  0.600000  0.518182  0.700000
 1110.0p  0.600000  0.518182  0.700000
 1120.0p  0.600000  0.518182  0.700000
 1130.0p  0.600000  0.518182  0.700000
 1140.0p  0.600000  0.518182  0.700000
 1150.0p  0.600000  0.518182  0.700000
 1160.0p  0.600000  0.518182  0.700000
 1170.0p  0.600000  0.518182  0.700000
 1180.0p  0.600000  0.518182  0.700000
 1190.0p  0.600000  0.518182  0.700000
 1200.0p  0.600000  0.518182  0.700000
[Falling Waveform]
R_fixture = 50
V_fixture = 1.2
V_fixture_min = 1.14
V_fixture_max = 1.26
| time      V(typ)    V(min)    V(max)
    0.0p  1.200000  1.140000  1.260000
   10.0p  1.200000  1.140000  1.260000
   20.0p  1.200000  1.140000  1.260000
   30.0p  1.200000  1.140000  1.260000
   40.0p  1.200000  1.140000  1.260000
   50.0p  1.200000  1.140000  1.260000
   60.0p  1.193801  1.135307  1.251501
   70.0p  1.176881  1.122343  1.228700
   80.0p  1.151377  1.102560  1.194921
   90.0p  1.119000  1.077155  1.152718
  100.0p  1.081118  1.047114  1.104051
  110.0p  1.038829  1.013251  1.050422
  120.0p  0.993011  0.976237  0.992986
  130.0p  0.944366  0.936625  0.932628
  140.0p  0.893459  0.894870  0.870027
  150.0p  0.840741  0.851350  0.805706
  160.0p  0.792770  0.811066  0.748563
  170.0p  0.754358  0.777852  0.704709
  180.0p  0.723600  0.750468  0.671054
  190.0p  0.698971  0.727889  0.645227
  200.0p  0.679250  0.709273  0.625406
  210.0p  0.663459  0.693925  0.610194
  220.0p  0.650814  0.681270  0.598521
  230.0p  0.640688  0.670836  0.589562
  240.0p  0.632581  0.662233  0.582687
  250.0p  0.626089  0.655140  0.577411
  260.0p  0.620890  0.649292  0.573361
  270.0p  0.616727  0.644470  0.570254
  280.0p  0.613394  0.640495  0.567869
  290.0p  0.610725  0.637217  0.566039
  300.0p  0.608588  0.634514  0.564635
  310.0p  0.606877  0.632286  0.563557
  320.0p  0.605507  0.630449  0.562730
  330.0p  0.604409  0.628934  0.562095
  340.0p  0.603531  0.627685  0.561608
  350.0p  0.602827  0.626656  0.561234
  360.0p  0.602264  0.625807  0.560947
  370.0p  0.601813  0.625107  0.560727
  380.0p  0.601452  0.624530  0.560558
  390.0p  0.601162  0.624054  0.560428
  400.0p  0.600931  0.623661  0.560328
  410.0p  0.600745  0.623338  0.560252
  420.0p  0.600597  0.623071  0.560193
  430.0p  0.600478  0.622851  0.560148
  440.0p  0.600383  0.622670  0.560114
  450.0p  0.600306  0.622520  0.560087
  460.0p  0.600245  0.622397  0.560067
  470.0p  0.600196  0.622296  0.560051
  480.0p  0.600157  0.622212  0.560040
  490.0p  0.600126  0.622143  0.560030
  500.0p  0.600101  0.622086  0.560023
  510.0p  0.600081  0.622039  0.560018
  520.0p  0.600065  0.622000  0.560014
  530.0p  0.600052  0.621968  0.560011
  540.0p  0.600041  0.621942  0.560008
  550.0p  0.600033  0.621920  0.560006
  560.0p  0.600027  0.621902  0.560005
  570.0p  0.600021  0.621887  0.560004
  580.0p  0.600017  0.621875  0.560003
  590.0p  0.600014  0.621865  0.560002
  600.0p  0.600011  0.621857  0.560002
  610.0p  0.600009  0.621850  0.560001
  620.0p  0.600007  0.621845  0.560001
  630.0p  0.600006  0.621840  0.560001
  640.0p  0.600004  0.621836  0.560001
  650.0p  0.600004  0.621833  0.560000
  660.0p  0.600003  0.621830  0.560000
  670.0p  0.600002  0.621828  0.560000
  680.0p  0.600002  0.621826  0.560000
  690.0p  0.600001  0.621825  0.560000
  700.0p  0.600001  0.621824  0.560000
  710.0p  0.600001  0.621823  0.560000
  720.0p  0.600001  0.621822  0.560000
  730.0p  0.600001  0.621821  0.560000
  740.0p  0.600000  0.621821  0.560000
  750.0p  0.600000  0.621820  0.560000
  760.0p  0.600000  0.621820  0.560000
  770.0p  0.600000  0.621820  0.560000
  780.0p  0.600000  0.621819  0.560000
  790.0p  0.600000  0.621819  0.560000
  800.0p  0.600000  0.621819  0.560000
  810.0p  0.600000  0.621819  0.560000
  820.0p  0.600000  0.621819  0.560000
  830.0p  0.600000  0.621819  0.560000
  840.0p  0.600000  0.621819  0.560000
  850.0p  0.600000  0.621818  0.560000
  860.0p  0.600000  0.621818  0.560000
  870.0p  0.600000  0.621818  0.560000
  880.0p  0.600000  0.621818  0.560000
  890.0p  0.600000  0.621818  0.560000
  900.0p  0.600000  0.621818  0.560000
  910.0p  0.600000  0.621818  0.560000
  920.0p  0.600000  0.621818  0.560000
  930.0p  0.600000  0.621818  0.560000
  940.0p  0.600000  0.621818  0.560000
  950.0p  0.600000  0.621818  0.560000
  960.0p  0.600000  0.621818  0.560000
  970.0p  0.600000  0.621818  0.560000
  980.0p  0.600000  0.621818  0.560000
  990.0p  0.600000  0.621818  0.560000
 1000.0p  0.600000  0.621818  0.560000
 1010.0p  0.600000  0.621818  0.560000
 1020.0p  0.600000  0.621818  0.560000
 1030.0p  0.600000  0.621818  0.560000
 1040.0p  0.600000  0.621818  0.560000
 1050.0p  0.600000  0.621818  0.560000
 1060.0p  0.600000  0.621818  0.560000
 1070.0p  0.600000  0.621818  0.560000
 1080.0p  0.600000  0.621818  0.560000
 1090.0p  0.600000  0.621818  0.560000
 1100.0p  0.600000  0.621818  0.560000
 1110.0p  0.600000  0.621818  0.560000
 1120.0p  0.600000  0.621818  0.560000
 1130.0p  0.600000  0.621818  0.560000
 1140.0p  0.600000  0.621818  0.560000
 1150.0p  0.600000  0.621818  0.560000
 1160.0p  0.600000  0.621818  0.560000
 1170.0p  0.600000  0.621818  0.560000
 1180.0p  0.600000  0.621818  0.560000
 1190.0p  0.600000  0.621818  0.560000
 1200.0p  0.600000  0.621818  0.560000
[Algorithmic Model]
Executable Linux_gcc_64 inseries_tx.so inseries_tx.ami
[End Algorithmic Model]
|
[End]
