* array_bias
.include ../cells/array_bias.sp
.include ../cells/cell7t.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp

* supply ramp of the block, and the input buffers on their own supply
* The ramp is cut into short segments to keep the time step small while the array powers up.
Vblock VDD 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vbias VDDB 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vbuffers VDDIO 0 pwl(0 0 10n {vdd})

* standby for 1 ms, then a read of row 0 and a write of row 1 under one ACT pulse
* ACT_SRC has a point every 10 ps through the wake, so that the time step there stays short.
Vact ACT_SRC 0 pwl(0 0 1000000n 0 1000000.05n {vdd} 1000000.06n {vdd} 1000000.07n {vdd} 1000000.08n {vdd} 1000000.09n {vdd} 1000000.10n {vdd} 1000000.11n {vdd} 1000000.12n {vdd} 1000000.13n {vdd} 1000000.14n {vdd} 1000000.15n {vdd} 1000000.16n {vdd} 1000000.17n {vdd} 1000000.18n {vdd} 1000000.19n {vdd} 1000000.20n {vdd} 1000000.21n {vdd} 1000000.22n {vdd} 1000000.23n {vdd} 1000000.24n {vdd} 1000000.25n {vdd} 1000000.26n {vdd} 1000000.27n {vdd} 1000000.28n {vdd} 1000000.29n {vdd} 1000000.30n {vdd} 1000000.31n {vdd} 1000000.32n {vdd} 1000000.33n {vdd} 1000000.34n {vdd} 1000000.35n {vdd} 1000000.36n {vdd} 1000000.37n {vdd} 1000000.38n {vdd} 1000000.39n {vdd} 1000000.40n {vdd} 1000000.41n {vdd} 1000000.42n {vdd} 1000000.43n {vdd} 1000000.44n {vdd} 1000000.45n {vdd} 1000000.46n {vdd} 1000000.47n {vdd} 1000000.48n {vdd} 1000000.49n {vdd} 1000000.50n {vdd} 1000000.51n {vdd} 1000000.52n {vdd} 1000000.53n {vdd} 1000000.54n {vdd} 1000000.55n {vdd} 1000000.56n {vdd} 1000000.57n {vdd} 1000000.58n {vdd} 1000000.59n {vdd} 1000000.60n {vdd} 1000000.61n {vdd} 1000000.62n {vdd} 1000000.63n {vdd} 1000000.64n {vdd} 1000000.65n {vdd} 1000000.66n {vdd} 1000000.67n {vdd} 1000000.68n {vdd} 1000000.69n {vdd} 1000000.70n {vdd} 1000000.71n {vdd} 1000000.72n {vdd} 1000000.73n {vdd} 1000000.74n {vdd} 1000000.75n {vdd} 1000000.76n {vdd} 1000000.77n {vdd} 1000000.78n {vdd} 1000000.79n {vdd} 1000000.80n {vdd} 1000000.81n {vdd} 1000000.82n {vdd} 1000000.83n {vdd} 1000000.84n {vdd} 1000000.85n {vdd} 1000000.86n {vdd} 1000000.87n {vdd} 1000000.88n {vdd} 1000000.89n {vdd} 1000000.90n {vdd} 1000000.91n {vdd} 1000000.92n {vdd} 1000000.93n {vdd} 1000000.94n {vdd} 1000000.95n {vdd} 1000000.96n {vdd} 1000000.97n {vdd} 1000000.98n {vdd} 1000000.99n {vdd} 1000001n {vdd} 1000001.01n {vdd} 1000001.02n {vdd} 1000001.03n {vdd} 1000001.04n {vdd} 1000001.05n {vdd} 1000001.06n {vdd} 1000001.07n {vdd} 1000001.08n {vdd} 1000001.09n {vdd} 1000001.10n {vdd} 1000001.11n {vdd} 1000001.12n {vdd} 1000001.13n {vdd} 1000001.14n {vdd} 1000001.15n {vdd} 1000001.16n {vdd} 1000001.17n {vdd} 1000001.18n {vdd} 1000001.19n {vdd} 1000001.20n {vdd} 1000001.21n {vdd} 1000001.22n {vdd} 1000001.23n {vdd} 1000001.24n {vdd} 1000010n {vdd} 1000010.05n 0)
Vpchb PCHB_SRC 0 pwl(0 0 1000002n 0 1000002.05n {vdd} 1000004.40n {vdd} 1000004.45n 0 1000006n 0 1000006.05n {vdd} 1000009n {vdd} 1000009.05n 0)
Vrd RD_SRC 0 pwl(0 0 1000002.20n 0 1000002.25n {vdd} 1000003.70n {vdd} 1000003.75n 0)
Vfb FB_SRC 0 pwl(0 {vdd} 1000006.10n {vdd} 1000006.15n 0 1000008.60n 0 1000008.65n {vdd})
Vwl WL_SRC 0 pwl(0 0 1000006.30n 0 1000006.35n {vdd} 1000008.20n {vdd} 1000008.25n 0)
Vwen WEN_SRC 0 pwl(0 0 1000006.40n 0 1000006.45n {vdd} 1000008.10n {vdd} 1000008.15n 0)
Xbufact ACT ACT_SRC VDDIO 0 sg13g2_buf_4
Xbufpchb PCHB PCHB_SRC VDDIO 0 sg13g2_buf_4
Xbufwl0 WL0 RD_SRC VDDIO 0 sg13g2_buf_4
Xbufrwl0 RWL0 RD_SRC VDDIO 0 sg13g2_buf_4
Xbufwl1 WL1 WL_SRC VDDIO 0 sg13g2_buf_4
Xbuffb1 FB1 FB_SRC VDDIO 0 sg13g2_buf_4
Xbufwen WEN WEN_SRC VDDIO 0 sg13g2_buf_4

* block under test
Xdut ACT VSSA VDDB 0 array_bias
Cvssa VSSA 0 20f

* array of 16 by 16 cells in a checkerboard, with precharge, write drivers and 40 um of bitline wire
* Row 0 is read and row 1 written; the other rows idle with their lines at the standby levels.
Xcell0_0 BL0 BLB0 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_0 BL0 BLB0 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_0 BL0 BLB0 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl0 BL0 0 8f
Cblb0 BLB0 0 8f
Xpre0 BL0 BLB0 PCHB VDD precharge
Xwrite0 BLB0 WEN 0 0 write_driver
Xcell0_1 BL1 BLB1 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_1 BL1 BLB1 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_1 BL1 BLB1 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl1 BL1 0 8f
Cblb1 BLB1 0 8f
Xpre1 BL1 BLB1 PCHB VDD precharge
Xwrite1 BLB1 WEN VDD 0 write_driver
Xcell0_2 BL2 BLB2 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_2 BL2 BLB2 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_2 BL2 BLB2 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl2 BL2 0 8f
Cblb2 BLB2 0 8f
Xpre2 BL2 BLB2 PCHB VDD precharge
Xwrite2 BLB2 WEN 0 0 write_driver
Xcell0_3 BL3 BLB3 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_3 BL3 BLB3 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_3 BL3 BLB3 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl3 BL3 0 8f
Cblb3 BLB3 0 8f
Xpre3 BL3 BLB3 PCHB VDD precharge
Xwrite3 BLB3 WEN VDD 0 write_driver
Xcell0_4 BL4 BLB4 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_4 BL4 BLB4 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_4 BL4 BLB4 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl4 BL4 0 8f
Cblb4 BLB4 0 8f
Xpre4 BL4 BLB4 PCHB VDD precharge
Xwrite4 BLB4 WEN 0 0 write_driver
Xcell0_5 BL5 BLB5 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_5 BL5 BLB5 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_5 BL5 BLB5 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl5 BL5 0 8f
Cblb5 BLB5 0 8f
Xpre5 BL5 BLB5 PCHB VDD precharge
Xwrite5 BLB5 WEN VDD 0 write_driver
Xcell0_6 BL6 BLB6 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_6 BL6 BLB6 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_6 BL6 BLB6 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl6 BL6 0 8f
Cblb6 BLB6 0 8f
Xpre6 BL6 BLB6 PCHB VDD precharge
Xwrite6 BLB6 WEN 0 0 write_driver
Xcell0_7 BL7 BLB7 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_7 BL7 BLB7 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_7 BL7 BLB7 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl7 BL7 0 8f
Cblb7 BLB7 0 8f
Xpre7 BL7 BLB7 PCHB VDD precharge
Xwrite7 BLB7 WEN VDD 0 write_driver
Xcell0_8 BL8 BLB8 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_8 BL8 BLB8 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_8 BL8 BLB8 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl8 BL8 0 8f
Cblb8 BLB8 0 8f
Xpre8 BL8 BLB8 PCHB VDD precharge
Xwrite8 BLB8 WEN 0 0 write_driver
Xcell0_9 BL9 BLB9 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_9 BL9 BLB9 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_9 BL9 BLB9 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl9 BL9 0 8f
Cblb9 BLB9 0 8f
Xpre9 BL9 BLB9 PCHB VDD precharge
Xwrite9 BLB9 WEN VDD 0 write_driver
Xcell0_10 BL10 BLB10 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_10 BL10 BLB10 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_10 BL10 BLB10 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl10 BL10 0 8f
Cblb10 BLB10 0 8f
Xpre10 BL10 BLB10 PCHB VDD precharge
Xwrite10 BLB10 WEN 0 0 write_driver
Xcell0_11 BL11 BLB11 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_11 BL11 BLB11 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_11 BL11 BLB11 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl11 BL11 0 8f
Cblb11 BLB11 0 8f
Xpre11 BL11 BLB11 PCHB VDD precharge
Xwrite11 BLB11 WEN VDD 0 write_driver
Xcell0_12 BL12 BLB12 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_12 BL12 BLB12 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_12 BL12 BLB12 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl12 BL12 0 8f
Cblb12 BLB12 0 8f
Xpre12 BL12 BLB12 PCHB VDD precharge
Xwrite12 BLB12 WEN 0 0 write_driver
Xcell0_13 BL13 BLB13 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_13 BL13 BLB13 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_13 BL13 BLB13 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl13 BL13 0 8f
Cblb13 BLB13 0 8f
Xpre13 BL13 BLB13 PCHB VDD precharge
Xwrite13 BLB13 WEN VDD 0 write_driver
Xcell0_14 BL14 BLB14 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_14 BL14 BLB14 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_14 BL14 BLB14 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl14 BL14 0 8f
Cblb14 BLB14 0 8f
Xpre14 BL14 BLB14 PCHB VDD precharge
Xwrite14 BLB14 WEN 0 0 write_driver
Xcell0_15 BL15 BLB15 WL0 RWL0 VDD VDD VDD VSSA 0 cell7t
Xcell1_15 BL15 BLB15 WL1 0 FB1 VDD VDD VSSA 0 cell7t
Xcell2_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell3_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell4_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell5_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell6_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell7_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell8_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell9_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell10_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell11_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell12_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell13_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell14_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Xcell15_15 BL15 BLB15 0 0 VDD VDD VDD VSSA 0 cell7t
Cbl15 BL15 0 8f
Cblb15 BLB15 0 8f
Xpre15 BL15 BLB15 PCHB VDD precharge
Xwrite15 BLB15 WEN VDD 0 write_driver

* replica column on the same VSSA: 6 cells held at a written 0, 10 idle
Xreplica0 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica1 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica2 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica3 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica4 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica5 VDD VDD VDD 0 0 VDD VDD VSSA 0 cell7t
Xreplica6 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica7 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica8 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica9 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica10 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica11 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica12 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica13 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica14 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t
Xreplica15 VDD VDD 0 0 VDD VDD VDD VSSA 0 cell7t

* checkerboard states forced at the start of the ramp, because a plain ramp leaves every cell in one state
.ic v(xcell0_0.q)={vdd} v(xcell0_0.qb)={0} v(xcell0_0.q2)={0}
.ic v(xcell1_0.q)={0} v(xcell1_0.qb)={vdd} v(xcell1_0.q2)={vdd-0.6}
.ic v(xcell2_0.q)={vdd} v(xcell2_0.qb)={0} v(xcell2_0.q2)={0}
.ic v(xcell3_0.q)={0} v(xcell3_0.qb)={vdd} v(xcell3_0.q2)={vdd-0.6}
.ic v(xcell4_0.q)={vdd} v(xcell4_0.qb)={0} v(xcell4_0.q2)={0}
.ic v(xcell5_0.q)={0} v(xcell5_0.qb)={vdd} v(xcell5_0.q2)={vdd-0.6}
.ic v(xcell6_0.q)={vdd} v(xcell6_0.qb)={0} v(xcell6_0.q2)={0}
.ic v(xcell7_0.q)={0} v(xcell7_0.qb)={vdd} v(xcell7_0.q2)={vdd-0.6}
.ic v(xcell8_0.q)={vdd} v(xcell8_0.qb)={0} v(xcell8_0.q2)={0}
.ic v(xcell9_0.q)={0} v(xcell9_0.qb)={vdd} v(xcell9_0.q2)={vdd-0.6}
.ic v(xcell10_0.q)={vdd} v(xcell10_0.qb)={0} v(xcell10_0.q2)={0}
.ic v(xcell11_0.q)={0} v(xcell11_0.qb)={vdd} v(xcell11_0.q2)={vdd-0.6}
.ic v(xcell12_0.q)={vdd} v(xcell12_0.qb)={0} v(xcell12_0.q2)={0}
.ic v(xcell13_0.q)={0} v(xcell13_0.qb)={vdd} v(xcell13_0.q2)={vdd-0.6}
.ic v(xcell14_0.q)={vdd} v(xcell14_0.qb)={0} v(xcell14_0.q2)={0}
.ic v(xcell15_0.q)={0} v(xcell15_0.qb)={vdd} v(xcell15_0.q2)={vdd-0.6}
.ic v(xcell0_1.q)={0} v(xcell0_1.qb)={vdd} v(xcell0_1.q2)={vdd-0.6}
.ic v(xcell1_1.q)={vdd} v(xcell1_1.qb)={0} v(xcell1_1.q2)={0}
.ic v(xcell2_1.q)={0} v(xcell2_1.qb)={vdd} v(xcell2_1.q2)={vdd-0.6}
.ic v(xcell3_1.q)={vdd} v(xcell3_1.qb)={0} v(xcell3_1.q2)={0}
.ic v(xcell4_1.q)={0} v(xcell4_1.qb)={vdd} v(xcell4_1.q2)={vdd-0.6}
.ic v(xcell5_1.q)={vdd} v(xcell5_1.qb)={0} v(xcell5_1.q2)={0}
.ic v(xcell6_1.q)={0} v(xcell6_1.qb)={vdd} v(xcell6_1.q2)={vdd-0.6}
.ic v(xcell7_1.q)={vdd} v(xcell7_1.qb)={0} v(xcell7_1.q2)={0}
.ic v(xcell8_1.q)={0} v(xcell8_1.qb)={vdd} v(xcell8_1.q2)={vdd-0.6}
.ic v(xcell9_1.q)={vdd} v(xcell9_1.qb)={0} v(xcell9_1.q2)={0}
.ic v(xcell10_1.q)={0} v(xcell10_1.qb)={vdd} v(xcell10_1.q2)={vdd-0.6}
.ic v(xcell11_1.q)={vdd} v(xcell11_1.qb)={0} v(xcell11_1.q2)={0}
.ic v(xcell12_1.q)={0} v(xcell12_1.qb)={vdd} v(xcell12_1.q2)={vdd-0.6}
.ic v(xcell13_1.q)={vdd} v(xcell13_1.qb)={0} v(xcell13_1.q2)={0}
.ic v(xcell14_1.q)={0} v(xcell14_1.qb)={vdd} v(xcell14_1.q2)={vdd-0.6}
.ic v(xcell15_1.q)={vdd} v(xcell15_1.qb)={0} v(xcell15_1.q2)={0}
.ic v(xcell0_2.q)={vdd} v(xcell0_2.qb)={0} v(xcell0_2.q2)={0}
.ic v(xcell1_2.q)={0} v(xcell1_2.qb)={vdd} v(xcell1_2.q2)={vdd-0.6}
.ic v(xcell2_2.q)={vdd} v(xcell2_2.qb)={0} v(xcell2_2.q2)={0}
.ic v(xcell3_2.q)={0} v(xcell3_2.qb)={vdd} v(xcell3_2.q2)={vdd-0.6}
.ic v(xcell4_2.q)={vdd} v(xcell4_2.qb)={0} v(xcell4_2.q2)={0}
.ic v(xcell5_2.q)={0} v(xcell5_2.qb)={vdd} v(xcell5_2.q2)={vdd-0.6}
.ic v(xcell6_2.q)={vdd} v(xcell6_2.qb)={0} v(xcell6_2.q2)={0}
.ic v(xcell7_2.q)={0} v(xcell7_2.qb)={vdd} v(xcell7_2.q2)={vdd-0.6}
.ic v(xcell8_2.q)={vdd} v(xcell8_2.qb)={0} v(xcell8_2.q2)={0}
.ic v(xcell9_2.q)={0} v(xcell9_2.qb)={vdd} v(xcell9_2.q2)={vdd-0.6}
.ic v(xcell10_2.q)={vdd} v(xcell10_2.qb)={0} v(xcell10_2.q2)={0}
.ic v(xcell11_2.q)={0} v(xcell11_2.qb)={vdd} v(xcell11_2.q2)={vdd-0.6}
.ic v(xcell12_2.q)={vdd} v(xcell12_2.qb)={0} v(xcell12_2.q2)={0}
.ic v(xcell13_2.q)={0} v(xcell13_2.qb)={vdd} v(xcell13_2.q2)={vdd-0.6}
.ic v(xcell14_2.q)={vdd} v(xcell14_2.qb)={0} v(xcell14_2.q2)={0}
.ic v(xcell15_2.q)={0} v(xcell15_2.qb)={vdd} v(xcell15_2.q2)={vdd-0.6}
.ic v(xcell0_3.q)={0} v(xcell0_3.qb)={vdd} v(xcell0_3.q2)={vdd-0.6}
.ic v(xcell1_3.q)={vdd} v(xcell1_3.qb)={0} v(xcell1_3.q2)={0}
.ic v(xcell2_3.q)={0} v(xcell2_3.qb)={vdd} v(xcell2_3.q2)={vdd-0.6}
.ic v(xcell3_3.q)={vdd} v(xcell3_3.qb)={0} v(xcell3_3.q2)={0}
.ic v(xcell4_3.q)={0} v(xcell4_3.qb)={vdd} v(xcell4_3.q2)={vdd-0.6}
.ic v(xcell5_3.q)={vdd} v(xcell5_3.qb)={0} v(xcell5_3.q2)={0}
.ic v(xcell6_3.q)={0} v(xcell6_3.qb)={vdd} v(xcell6_3.q2)={vdd-0.6}
.ic v(xcell7_3.q)={vdd} v(xcell7_3.qb)={0} v(xcell7_3.q2)={0}
.ic v(xcell8_3.q)={0} v(xcell8_3.qb)={vdd} v(xcell8_3.q2)={vdd-0.6}
.ic v(xcell9_3.q)={vdd} v(xcell9_3.qb)={0} v(xcell9_3.q2)={0}
.ic v(xcell10_3.q)={0} v(xcell10_3.qb)={vdd} v(xcell10_3.q2)={vdd-0.6}
.ic v(xcell11_3.q)={vdd} v(xcell11_3.qb)={0} v(xcell11_3.q2)={0}
.ic v(xcell12_3.q)={0} v(xcell12_3.qb)={vdd} v(xcell12_3.q2)={vdd-0.6}
.ic v(xcell13_3.q)={vdd} v(xcell13_3.qb)={0} v(xcell13_3.q2)={0}
.ic v(xcell14_3.q)={0} v(xcell14_3.qb)={vdd} v(xcell14_3.q2)={vdd-0.6}
.ic v(xcell15_3.q)={vdd} v(xcell15_3.qb)={0} v(xcell15_3.q2)={0}
.ic v(xcell0_4.q)={vdd} v(xcell0_4.qb)={0} v(xcell0_4.q2)={0}
.ic v(xcell1_4.q)={0} v(xcell1_4.qb)={vdd} v(xcell1_4.q2)={vdd-0.6}
.ic v(xcell2_4.q)={vdd} v(xcell2_4.qb)={0} v(xcell2_4.q2)={0}
.ic v(xcell3_4.q)={0} v(xcell3_4.qb)={vdd} v(xcell3_4.q2)={vdd-0.6}
.ic v(xcell4_4.q)={vdd} v(xcell4_4.qb)={0} v(xcell4_4.q2)={0}
.ic v(xcell5_4.q)={0} v(xcell5_4.qb)={vdd} v(xcell5_4.q2)={vdd-0.6}
.ic v(xcell6_4.q)={vdd} v(xcell6_4.qb)={0} v(xcell6_4.q2)={0}
.ic v(xcell7_4.q)={0} v(xcell7_4.qb)={vdd} v(xcell7_4.q2)={vdd-0.6}
.ic v(xcell8_4.q)={vdd} v(xcell8_4.qb)={0} v(xcell8_4.q2)={0}
.ic v(xcell9_4.q)={0} v(xcell9_4.qb)={vdd} v(xcell9_4.q2)={vdd-0.6}
.ic v(xcell10_4.q)={vdd} v(xcell10_4.qb)={0} v(xcell10_4.q2)={0}
.ic v(xcell11_4.q)={0} v(xcell11_4.qb)={vdd} v(xcell11_4.q2)={vdd-0.6}
.ic v(xcell12_4.q)={vdd} v(xcell12_4.qb)={0} v(xcell12_4.q2)={0}
.ic v(xcell13_4.q)={0} v(xcell13_4.qb)={vdd} v(xcell13_4.q2)={vdd-0.6}
.ic v(xcell14_4.q)={vdd} v(xcell14_4.qb)={0} v(xcell14_4.q2)={0}
.ic v(xcell15_4.q)={0} v(xcell15_4.qb)={vdd} v(xcell15_4.q2)={vdd-0.6}
.ic v(xcell0_5.q)={0} v(xcell0_5.qb)={vdd} v(xcell0_5.q2)={vdd-0.6}
.ic v(xcell1_5.q)={vdd} v(xcell1_5.qb)={0} v(xcell1_5.q2)={0}
.ic v(xcell2_5.q)={0} v(xcell2_5.qb)={vdd} v(xcell2_5.q2)={vdd-0.6}
.ic v(xcell3_5.q)={vdd} v(xcell3_5.qb)={0} v(xcell3_5.q2)={0}
.ic v(xcell4_5.q)={0} v(xcell4_5.qb)={vdd} v(xcell4_5.q2)={vdd-0.6}
.ic v(xcell5_5.q)={vdd} v(xcell5_5.qb)={0} v(xcell5_5.q2)={0}
.ic v(xcell6_5.q)={0} v(xcell6_5.qb)={vdd} v(xcell6_5.q2)={vdd-0.6}
.ic v(xcell7_5.q)={vdd} v(xcell7_5.qb)={0} v(xcell7_5.q2)={0}
.ic v(xcell8_5.q)={0} v(xcell8_5.qb)={vdd} v(xcell8_5.q2)={vdd-0.6}
.ic v(xcell9_5.q)={vdd} v(xcell9_5.qb)={0} v(xcell9_5.q2)={0}
.ic v(xcell10_5.q)={0} v(xcell10_5.qb)={vdd} v(xcell10_5.q2)={vdd-0.6}
.ic v(xcell11_5.q)={vdd} v(xcell11_5.qb)={0} v(xcell11_5.q2)={0}
.ic v(xcell12_5.q)={0} v(xcell12_5.qb)={vdd} v(xcell12_5.q2)={vdd-0.6}
.ic v(xcell13_5.q)={vdd} v(xcell13_5.qb)={0} v(xcell13_5.q2)={0}
.ic v(xcell14_5.q)={0} v(xcell14_5.qb)={vdd} v(xcell14_5.q2)={vdd-0.6}
.ic v(xcell15_5.q)={vdd} v(xcell15_5.qb)={0} v(xcell15_5.q2)={0}
.ic v(xcell0_6.q)={vdd} v(xcell0_6.qb)={0} v(xcell0_6.q2)={0}
.ic v(xcell1_6.q)={0} v(xcell1_6.qb)={vdd} v(xcell1_6.q2)={vdd-0.6}
.ic v(xcell2_6.q)={vdd} v(xcell2_6.qb)={0} v(xcell2_6.q2)={0}
.ic v(xcell3_6.q)={0} v(xcell3_6.qb)={vdd} v(xcell3_6.q2)={vdd-0.6}
.ic v(xcell4_6.q)={vdd} v(xcell4_6.qb)={0} v(xcell4_6.q2)={0}
.ic v(xcell5_6.q)={0} v(xcell5_6.qb)={vdd} v(xcell5_6.q2)={vdd-0.6}
.ic v(xcell6_6.q)={vdd} v(xcell6_6.qb)={0} v(xcell6_6.q2)={0}
.ic v(xcell7_6.q)={0} v(xcell7_6.qb)={vdd} v(xcell7_6.q2)={vdd-0.6}
.ic v(xcell8_6.q)={vdd} v(xcell8_6.qb)={0} v(xcell8_6.q2)={0}
.ic v(xcell9_6.q)={0} v(xcell9_6.qb)={vdd} v(xcell9_6.q2)={vdd-0.6}
.ic v(xcell10_6.q)={vdd} v(xcell10_6.qb)={0} v(xcell10_6.q2)={0}
.ic v(xcell11_6.q)={0} v(xcell11_6.qb)={vdd} v(xcell11_6.q2)={vdd-0.6}
.ic v(xcell12_6.q)={vdd} v(xcell12_6.qb)={0} v(xcell12_6.q2)={0}
.ic v(xcell13_6.q)={0} v(xcell13_6.qb)={vdd} v(xcell13_6.q2)={vdd-0.6}
.ic v(xcell14_6.q)={vdd} v(xcell14_6.qb)={0} v(xcell14_6.q2)={0}
.ic v(xcell15_6.q)={0} v(xcell15_6.qb)={vdd} v(xcell15_6.q2)={vdd-0.6}
.ic v(xcell0_7.q)={0} v(xcell0_7.qb)={vdd} v(xcell0_7.q2)={vdd-0.6}
.ic v(xcell1_7.q)={vdd} v(xcell1_7.qb)={0} v(xcell1_7.q2)={0}
.ic v(xcell2_7.q)={0} v(xcell2_7.qb)={vdd} v(xcell2_7.q2)={vdd-0.6}
.ic v(xcell3_7.q)={vdd} v(xcell3_7.qb)={0} v(xcell3_7.q2)={0}
.ic v(xcell4_7.q)={0} v(xcell4_7.qb)={vdd} v(xcell4_7.q2)={vdd-0.6}
.ic v(xcell5_7.q)={vdd} v(xcell5_7.qb)={0} v(xcell5_7.q2)={0}
.ic v(xcell6_7.q)={0} v(xcell6_7.qb)={vdd} v(xcell6_7.q2)={vdd-0.6}
.ic v(xcell7_7.q)={vdd} v(xcell7_7.qb)={0} v(xcell7_7.q2)={0}
.ic v(xcell8_7.q)={0} v(xcell8_7.qb)={vdd} v(xcell8_7.q2)={vdd-0.6}
.ic v(xcell9_7.q)={vdd} v(xcell9_7.qb)={0} v(xcell9_7.q2)={0}
.ic v(xcell10_7.q)={0} v(xcell10_7.qb)={vdd} v(xcell10_7.q2)={vdd-0.6}
.ic v(xcell11_7.q)={vdd} v(xcell11_7.qb)={0} v(xcell11_7.q2)={0}
.ic v(xcell12_7.q)={0} v(xcell12_7.qb)={vdd} v(xcell12_7.q2)={vdd-0.6}
.ic v(xcell13_7.q)={vdd} v(xcell13_7.qb)={0} v(xcell13_7.q2)={0}
.ic v(xcell14_7.q)={0} v(xcell14_7.qb)={vdd} v(xcell14_7.q2)={vdd-0.6}
.ic v(xcell15_7.q)={vdd} v(xcell15_7.qb)={0} v(xcell15_7.q2)={0}
.ic v(xcell0_8.q)={vdd} v(xcell0_8.qb)={0} v(xcell0_8.q2)={0}
.ic v(xcell1_8.q)={0} v(xcell1_8.qb)={vdd} v(xcell1_8.q2)={vdd-0.6}
.ic v(xcell2_8.q)={vdd} v(xcell2_8.qb)={0} v(xcell2_8.q2)={0}
.ic v(xcell3_8.q)={0} v(xcell3_8.qb)={vdd} v(xcell3_8.q2)={vdd-0.6}
.ic v(xcell4_8.q)={vdd} v(xcell4_8.qb)={0} v(xcell4_8.q2)={0}
.ic v(xcell5_8.q)={0} v(xcell5_8.qb)={vdd} v(xcell5_8.q2)={vdd-0.6}
.ic v(xcell6_8.q)={vdd} v(xcell6_8.qb)={0} v(xcell6_8.q2)={0}
.ic v(xcell7_8.q)={0} v(xcell7_8.qb)={vdd} v(xcell7_8.q2)={vdd-0.6}
.ic v(xcell8_8.q)={vdd} v(xcell8_8.qb)={0} v(xcell8_8.q2)={0}
.ic v(xcell9_8.q)={0} v(xcell9_8.qb)={vdd} v(xcell9_8.q2)={vdd-0.6}
.ic v(xcell10_8.q)={vdd} v(xcell10_8.qb)={0} v(xcell10_8.q2)={0}
.ic v(xcell11_8.q)={0} v(xcell11_8.qb)={vdd} v(xcell11_8.q2)={vdd-0.6}
.ic v(xcell12_8.q)={vdd} v(xcell12_8.qb)={0} v(xcell12_8.q2)={0}
.ic v(xcell13_8.q)={0} v(xcell13_8.qb)={vdd} v(xcell13_8.q2)={vdd-0.6}
.ic v(xcell14_8.q)={vdd} v(xcell14_8.qb)={0} v(xcell14_8.q2)={0}
.ic v(xcell15_8.q)={0} v(xcell15_8.qb)={vdd} v(xcell15_8.q2)={vdd-0.6}
.ic v(xcell0_9.q)={0} v(xcell0_9.qb)={vdd} v(xcell0_9.q2)={vdd-0.6}
.ic v(xcell1_9.q)={vdd} v(xcell1_9.qb)={0} v(xcell1_9.q2)={0}
.ic v(xcell2_9.q)={0} v(xcell2_9.qb)={vdd} v(xcell2_9.q2)={vdd-0.6}
.ic v(xcell3_9.q)={vdd} v(xcell3_9.qb)={0} v(xcell3_9.q2)={0}
.ic v(xcell4_9.q)={0} v(xcell4_9.qb)={vdd} v(xcell4_9.q2)={vdd-0.6}
.ic v(xcell5_9.q)={vdd} v(xcell5_9.qb)={0} v(xcell5_9.q2)={0}
.ic v(xcell6_9.q)={0} v(xcell6_9.qb)={vdd} v(xcell6_9.q2)={vdd-0.6}
.ic v(xcell7_9.q)={vdd} v(xcell7_9.qb)={0} v(xcell7_9.q2)={0}
.ic v(xcell8_9.q)={0} v(xcell8_9.qb)={vdd} v(xcell8_9.q2)={vdd-0.6}
.ic v(xcell9_9.q)={vdd} v(xcell9_9.qb)={0} v(xcell9_9.q2)={0}
.ic v(xcell10_9.q)={0} v(xcell10_9.qb)={vdd} v(xcell10_9.q2)={vdd-0.6}
.ic v(xcell11_9.q)={vdd} v(xcell11_9.qb)={0} v(xcell11_9.q2)={0}
.ic v(xcell12_9.q)={0} v(xcell12_9.qb)={vdd} v(xcell12_9.q2)={vdd-0.6}
.ic v(xcell13_9.q)={vdd} v(xcell13_9.qb)={0} v(xcell13_9.q2)={0}
.ic v(xcell14_9.q)={0} v(xcell14_9.qb)={vdd} v(xcell14_9.q2)={vdd-0.6}
.ic v(xcell15_9.q)={vdd} v(xcell15_9.qb)={0} v(xcell15_9.q2)={0}
.ic v(xcell0_10.q)={vdd} v(xcell0_10.qb)={0} v(xcell0_10.q2)={0}
.ic v(xcell1_10.q)={0} v(xcell1_10.qb)={vdd} v(xcell1_10.q2)={vdd-0.6}
.ic v(xcell2_10.q)={vdd} v(xcell2_10.qb)={0} v(xcell2_10.q2)={0}
.ic v(xcell3_10.q)={0} v(xcell3_10.qb)={vdd} v(xcell3_10.q2)={vdd-0.6}
.ic v(xcell4_10.q)={vdd} v(xcell4_10.qb)={0} v(xcell4_10.q2)={0}
.ic v(xcell5_10.q)={0} v(xcell5_10.qb)={vdd} v(xcell5_10.q2)={vdd-0.6}
.ic v(xcell6_10.q)={vdd} v(xcell6_10.qb)={0} v(xcell6_10.q2)={0}
.ic v(xcell7_10.q)={0} v(xcell7_10.qb)={vdd} v(xcell7_10.q2)={vdd-0.6}
.ic v(xcell8_10.q)={vdd} v(xcell8_10.qb)={0} v(xcell8_10.q2)={0}
.ic v(xcell9_10.q)={0} v(xcell9_10.qb)={vdd} v(xcell9_10.q2)={vdd-0.6}
.ic v(xcell10_10.q)={vdd} v(xcell10_10.qb)={0} v(xcell10_10.q2)={0}
.ic v(xcell11_10.q)={0} v(xcell11_10.qb)={vdd} v(xcell11_10.q2)={vdd-0.6}
.ic v(xcell12_10.q)={vdd} v(xcell12_10.qb)={0} v(xcell12_10.q2)={0}
.ic v(xcell13_10.q)={0} v(xcell13_10.qb)={vdd} v(xcell13_10.q2)={vdd-0.6}
.ic v(xcell14_10.q)={vdd} v(xcell14_10.qb)={0} v(xcell14_10.q2)={0}
.ic v(xcell15_10.q)={0} v(xcell15_10.qb)={vdd} v(xcell15_10.q2)={vdd-0.6}
.ic v(xcell0_11.q)={0} v(xcell0_11.qb)={vdd} v(xcell0_11.q2)={vdd-0.6}
.ic v(xcell1_11.q)={vdd} v(xcell1_11.qb)={0} v(xcell1_11.q2)={0}
.ic v(xcell2_11.q)={0} v(xcell2_11.qb)={vdd} v(xcell2_11.q2)={vdd-0.6}
.ic v(xcell3_11.q)={vdd} v(xcell3_11.qb)={0} v(xcell3_11.q2)={0}
.ic v(xcell4_11.q)={0} v(xcell4_11.qb)={vdd} v(xcell4_11.q2)={vdd-0.6}
.ic v(xcell5_11.q)={vdd} v(xcell5_11.qb)={0} v(xcell5_11.q2)={0}
.ic v(xcell6_11.q)={0} v(xcell6_11.qb)={vdd} v(xcell6_11.q2)={vdd-0.6}
.ic v(xcell7_11.q)={vdd} v(xcell7_11.qb)={0} v(xcell7_11.q2)={0}
.ic v(xcell8_11.q)={0} v(xcell8_11.qb)={vdd} v(xcell8_11.q2)={vdd-0.6}
.ic v(xcell9_11.q)={vdd} v(xcell9_11.qb)={0} v(xcell9_11.q2)={0}
.ic v(xcell10_11.q)={0} v(xcell10_11.qb)={vdd} v(xcell10_11.q2)={vdd-0.6}
.ic v(xcell11_11.q)={vdd} v(xcell11_11.qb)={0} v(xcell11_11.q2)={0}
.ic v(xcell12_11.q)={0} v(xcell12_11.qb)={vdd} v(xcell12_11.q2)={vdd-0.6}
.ic v(xcell13_11.q)={vdd} v(xcell13_11.qb)={0} v(xcell13_11.q2)={0}
.ic v(xcell14_11.q)={0} v(xcell14_11.qb)={vdd} v(xcell14_11.q2)={vdd-0.6}
.ic v(xcell15_11.q)={vdd} v(xcell15_11.qb)={0} v(xcell15_11.q2)={0}
.ic v(xcell0_12.q)={vdd} v(xcell0_12.qb)={0} v(xcell0_12.q2)={0}
.ic v(xcell1_12.q)={0} v(xcell1_12.qb)={vdd} v(xcell1_12.q2)={vdd-0.6}
.ic v(xcell2_12.q)={vdd} v(xcell2_12.qb)={0} v(xcell2_12.q2)={0}
.ic v(xcell3_12.q)={0} v(xcell3_12.qb)={vdd} v(xcell3_12.q2)={vdd-0.6}
.ic v(xcell4_12.q)={vdd} v(xcell4_12.qb)={0} v(xcell4_12.q2)={0}
.ic v(xcell5_12.q)={0} v(xcell5_12.qb)={vdd} v(xcell5_12.q2)={vdd-0.6}
.ic v(xcell6_12.q)={vdd} v(xcell6_12.qb)={0} v(xcell6_12.q2)={0}
.ic v(xcell7_12.q)={0} v(xcell7_12.qb)={vdd} v(xcell7_12.q2)={vdd-0.6}
.ic v(xcell8_12.q)={vdd} v(xcell8_12.qb)={0} v(xcell8_12.q2)={0}
.ic v(xcell9_12.q)={0} v(xcell9_12.qb)={vdd} v(xcell9_12.q2)={vdd-0.6}
.ic v(xcell10_12.q)={vdd} v(xcell10_12.qb)={0} v(xcell10_12.q2)={0}
.ic v(xcell11_12.q)={0} v(xcell11_12.qb)={vdd} v(xcell11_12.q2)={vdd-0.6}
.ic v(xcell12_12.q)={vdd} v(xcell12_12.qb)={0} v(xcell12_12.q2)={0}
.ic v(xcell13_12.q)={0} v(xcell13_12.qb)={vdd} v(xcell13_12.q2)={vdd-0.6}
.ic v(xcell14_12.q)={vdd} v(xcell14_12.qb)={0} v(xcell14_12.q2)={0}
.ic v(xcell15_12.q)={0} v(xcell15_12.qb)={vdd} v(xcell15_12.q2)={vdd-0.6}
.ic v(xcell0_13.q)={0} v(xcell0_13.qb)={vdd} v(xcell0_13.q2)={vdd-0.6}
.ic v(xcell1_13.q)={vdd} v(xcell1_13.qb)={0} v(xcell1_13.q2)={0}
.ic v(xcell2_13.q)={0} v(xcell2_13.qb)={vdd} v(xcell2_13.q2)={vdd-0.6}
.ic v(xcell3_13.q)={vdd} v(xcell3_13.qb)={0} v(xcell3_13.q2)={0}
.ic v(xcell4_13.q)={0} v(xcell4_13.qb)={vdd} v(xcell4_13.q2)={vdd-0.6}
.ic v(xcell5_13.q)={vdd} v(xcell5_13.qb)={0} v(xcell5_13.q2)={0}
.ic v(xcell6_13.q)={0} v(xcell6_13.qb)={vdd} v(xcell6_13.q2)={vdd-0.6}
.ic v(xcell7_13.q)={vdd} v(xcell7_13.qb)={0} v(xcell7_13.q2)={0}
.ic v(xcell8_13.q)={0} v(xcell8_13.qb)={vdd} v(xcell8_13.q2)={vdd-0.6}
.ic v(xcell9_13.q)={vdd} v(xcell9_13.qb)={0} v(xcell9_13.q2)={0}
.ic v(xcell10_13.q)={0} v(xcell10_13.qb)={vdd} v(xcell10_13.q2)={vdd-0.6}
.ic v(xcell11_13.q)={vdd} v(xcell11_13.qb)={0} v(xcell11_13.q2)={0}
.ic v(xcell12_13.q)={0} v(xcell12_13.qb)={vdd} v(xcell12_13.q2)={vdd-0.6}
.ic v(xcell13_13.q)={vdd} v(xcell13_13.qb)={0} v(xcell13_13.q2)={0}
.ic v(xcell14_13.q)={0} v(xcell14_13.qb)={vdd} v(xcell14_13.q2)={vdd-0.6}
.ic v(xcell15_13.q)={vdd} v(xcell15_13.qb)={0} v(xcell15_13.q2)={0}
.ic v(xcell0_14.q)={vdd} v(xcell0_14.qb)={0} v(xcell0_14.q2)={0}
.ic v(xcell1_14.q)={0} v(xcell1_14.qb)={vdd} v(xcell1_14.q2)={vdd-0.6}
.ic v(xcell2_14.q)={vdd} v(xcell2_14.qb)={0} v(xcell2_14.q2)={0}
.ic v(xcell3_14.q)={0} v(xcell3_14.qb)={vdd} v(xcell3_14.q2)={vdd-0.6}
.ic v(xcell4_14.q)={vdd} v(xcell4_14.qb)={0} v(xcell4_14.q2)={0}
.ic v(xcell5_14.q)={0} v(xcell5_14.qb)={vdd} v(xcell5_14.q2)={vdd-0.6}
.ic v(xcell6_14.q)={vdd} v(xcell6_14.qb)={0} v(xcell6_14.q2)={0}
.ic v(xcell7_14.q)={0} v(xcell7_14.qb)={vdd} v(xcell7_14.q2)={vdd-0.6}
.ic v(xcell8_14.q)={vdd} v(xcell8_14.qb)={0} v(xcell8_14.q2)={0}
.ic v(xcell9_14.q)={0} v(xcell9_14.qb)={vdd} v(xcell9_14.q2)={vdd-0.6}
.ic v(xcell10_14.q)={vdd} v(xcell10_14.qb)={0} v(xcell10_14.q2)={0}
.ic v(xcell11_14.q)={0} v(xcell11_14.qb)={vdd} v(xcell11_14.q2)={vdd-0.6}
.ic v(xcell12_14.q)={vdd} v(xcell12_14.qb)={0} v(xcell12_14.q2)={0}
.ic v(xcell13_14.q)={0} v(xcell13_14.qb)={vdd} v(xcell13_14.q2)={vdd-0.6}
.ic v(xcell14_14.q)={vdd} v(xcell14_14.qb)={0} v(xcell14_14.q2)={0}
.ic v(xcell15_14.q)={0} v(xcell15_14.qb)={vdd} v(xcell15_14.q2)={vdd-0.6}
.ic v(xcell0_15.q)={0} v(xcell0_15.qb)={vdd} v(xcell0_15.q2)={vdd-0.6}
.ic v(xcell1_15.q)={vdd} v(xcell1_15.qb)={0} v(xcell1_15.q2)={0}
.ic v(xcell2_15.q)={0} v(xcell2_15.qb)={vdd} v(xcell2_15.q2)={vdd-0.6}
.ic v(xcell3_15.q)={vdd} v(xcell3_15.qb)={0} v(xcell3_15.q2)={0}
.ic v(xcell4_15.q)={0} v(xcell4_15.qb)={vdd} v(xcell4_15.q2)={vdd-0.6}
.ic v(xcell5_15.q)={vdd} v(xcell5_15.qb)={0} v(xcell5_15.q2)={0}
.ic v(xcell6_15.q)={0} v(xcell6_15.qb)={vdd} v(xcell6_15.q2)={vdd-0.6}
.ic v(xcell7_15.q)={vdd} v(xcell7_15.qb)={0} v(xcell7_15.q2)={0}
.ic v(xcell8_15.q)={0} v(xcell8_15.qb)={vdd} v(xcell8_15.q2)={vdd-0.6}
.ic v(xcell9_15.q)={vdd} v(xcell9_15.qb)={0} v(xcell9_15.q2)={0}
.ic v(xcell10_15.q)={0} v(xcell10_15.qb)={vdd} v(xcell10_15.q2)={vdd-0.6}
.ic v(xcell11_15.q)={vdd} v(xcell11_15.qb)={0} v(xcell11_15.q2)={0}
.ic v(xcell12_15.q)={0} v(xcell12_15.qb)={vdd} v(xcell12_15.q2)={vdd-0.6}
.ic v(xcell13_15.q)={vdd} v(xcell13_15.qb)={0} v(xcell13_15.q2)={0}
.ic v(xcell14_15.q)={0} v(xcell14_15.qb)={vdd} v(xcell14_15.q2)={vdd-0.6}
.ic v(xcell15_15.q)={vdd} v(xcell15_15.qb)={0} v(xcell15_15.q2)={0}
.ic v(xreplica6.q)=0 v(xreplica6.qb)={vdd} v(xreplica6.q2)={vdd-0.6}
.ic v(xreplica7.q)=0 v(xreplica7.qb)={vdd} v(xreplica7.q2)={vdd-0.6}
.ic v(xreplica8.q)=0 v(xreplica8.qb)={vdd} v(xreplica8.q2)={vdd-0.6}
.ic v(xreplica9.q)=0 v(xreplica9.qb)={vdd} v(xreplica9.q2)={vdd-0.6}
.ic v(xreplica10.q)=0 v(xreplica10.qb)={vdd} v(xreplica10.q2)={vdd-0.6}
.ic v(xreplica11.q)=0 v(xreplica11.qb)={vdd} v(xreplica11.q2)={vdd-0.6}
.ic v(xreplica12.q)=0 v(xreplica12.qb)={vdd} v(xreplica12.q2)={vdd-0.6}
.ic v(xreplica13.q)=0 v(xreplica13.qb)={vdd} v(xreplica13.q2)={vdd-0.6}
.ic v(xreplica14.q)=0 v(xreplica14.qb)={vdd} v(xreplica14.q2)={vdd-0.6}
.ic v(xreplica15.q)=0 v(xreplica15.qb)={vdd} v(xreplica15.q2)={vdd-0.6}

.save v(VSSA) v(ACT) v(VDD) v(WL0) v(WL1) i(Vblock) i(Vbias) v(xcell8_0.q) v(xcell8_1.q) v(xcell8_2.q) v(xcell8_3.q) v(xcell8_4.q) v(xcell8_5.q) v(xcell8_6.q) v(xcell8_7.q) v(xcell8_8.q) v(xcell8_9.q) v(xcell8_10.q) v(xcell8_11.q) v(xcell8_12.q) v(xcell8_13.q) v(xcell8_14.q) v(xcell8_15.q)

.control
tran 1n 1000012n 0 5u

let half = 0.5 * v(vdd)[length(v(vdd)) - 1]

* settled standby level, two instants a decade apart
meas tran vssa_1u find v(vssa) at=1u
meas tran vssa_early find v(vssa) at=99.99u
meas tran vssa_late find v(vssa) at=999.99u
let vssa_1u_mv = 1000 * vssa_1u
echo "vssa_1u_mv = $&vssa_1u_mv"
let vssa_standby_mv = 1000 * vssa_late
let vssa_drift_mv = 1000 * abs(vssa_late - vssa_early)
echo "vssa_standby_mv = $&vssa_standby_mv"
echo "vssa_drift_mv = $&vssa_drift_mv"

* cells of row 8 that lost the checkerboard
let pattern_errors = 0
meas tran q8_0 find v(xcell8_0.q) at=999.99u
let pattern_errors = pattern_errors + (q8_0 lt half)
meas tran q8_1 find v(xcell8_1.q) at=999.99u
let pattern_errors = pattern_errors + (q8_1 gt half)
meas tran q8_2 find v(xcell8_2.q) at=999.99u
let pattern_errors = pattern_errors + (q8_2 lt half)
meas tran q8_3 find v(xcell8_3.q) at=999.99u
let pattern_errors = pattern_errors + (q8_3 gt half)
meas tran q8_4 find v(xcell8_4.q) at=999.99u
let pattern_errors = pattern_errors + (q8_4 lt half)
meas tran q8_5 find v(xcell8_5.q) at=999.99u
let pattern_errors = pattern_errors + (q8_5 gt half)
meas tran q8_6 find v(xcell8_6.q) at=999.99u
let pattern_errors = pattern_errors + (q8_6 lt half)
meas tran q8_7 find v(xcell8_7.q) at=999.99u
let pattern_errors = pattern_errors + (q8_7 gt half)
meas tran q8_8 find v(xcell8_8.q) at=999.99u
let pattern_errors = pattern_errors + (q8_8 lt half)
meas tran q8_9 find v(xcell8_9.q) at=999.99u
let pattern_errors = pattern_errors + (q8_9 gt half)
meas tran q8_10 find v(xcell8_10.q) at=999.99u
let pattern_errors = pattern_errors + (q8_10 lt half)
meas tran q8_11 find v(xcell8_11.q) at=999.99u
let pattern_errors = pattern_errors + (q8_11 gt half)
meas tran q8_12 find v(xcell8_12.q) at=999.99u
let pattern_errors = pattern_errors + (q8_12 lt half)
meas tran q8_13 find v(xcell8_13.q) at=999.99u
let pattern_errors = pattern_errors + (q8_13 gt half)
meas tran q8_14 find v(xcell8_14.q) at=999.99u
let pattern_errors = pattern_errors + (q8_14 lt half)
meas tran q8_15 find v(xcell8_15.q) at=999.99u
let pattern_errors = pattern_errors + (q8_15 gt half)
echo "pattern_errors = $&pattern_errors"

* standby current of the load, and of the block alone
meas tran idd_late avg i(vblock) from=990u to=999.99u
let standby_na = -1e9 * idd_late
echo "standby_na = $&standby_na"
meas tran ibias_late avg i(vbias) from=990u to=999.99u
let bias_na = -1e9 * ibias_late
echo "bias_na = $&bias_na"

* wake from ACT at half VDD to VSSA within 20 mV
* Time points are subtracted inside meas, because its own results keep only seven digits.
let wake_s = 0
if vssa_late gt 0.02
  meas tran wake_s trig v(act) val=$&half rise=1 targ v(vssa) val=0.02 fall=1 td=999999n
end
let wake_ns = 1e9 * wake_s
echo "wake_ns = $&wake_ns"

* drop while the array carries a read, then a write
meas tran read_peak max v(vssa) from=1000002.20n to=1000004.20n
meas tran write_peak max v(vssa) from=1000006.10n to=1000008.80n
let drop_mv = 1000 * read_peak
let write_drop_mv = 1000 * write_peak
echo "drop_mv = $&drop_mv"
echo "write_drop_mv = $&write_drop_mv"
.endc

.end
