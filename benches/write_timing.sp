* write_timing
.include ../cells/control.sp
.include ../cells/row_decoder.sp
.include ../cells/wl_driver.sp
.include ../cells/trim_delay.sp
.include ../cells/cell7t.sp

* supply ramp, and the input buffers on their own supply
Vmacro VDD 0 pwl(0 0 5n {vdd})
Vbuffers VDDIO 0 pwl(0 0 5n {vdd})

* clock at 100 MHz: a read of row 5, writes of rows 4 and 6, a read of row 4, then an idle edge
* Every input takes its value 1.0 ns before an edge, holds it until 0.2 ns after, and is the
* complement in between, so each figure is taken at the setup and hold limits.
Vclk CLK_SRC 0 pwl(0 0 9.95n 0 10.05n {vdd} 14.95n {vdd} 15.05n 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0 39.95n 0 40.05n {vdd} 44.95n {vdd} 45.05n 0 49.95n 0 50.05n {vdd})
Ven EN_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vwe WE_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 40.15n 0 40.25n {vdd} 48.95n {vdd} 49.05n 0 50.15n 0 50.25n {vdd})
Va0 A0_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 38.95n {vdd} 39.05n 0 40.15n 0 40.25n {vdd} 50.15n {vdd} 50.25n 0)
Va1 A1_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 30.15n {vdd} 30.25n 0 40.15n 0 40.25n {vdd} 48.95n {vdd} 49.05n 0 50.15n 0 50.25n {vdd})
Va2 A2_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Va3 A3_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 38.95n {vdd} 39.05n 0 40.15n 0 40.25n {vdd} 50.15n {vdd} 50.25n 0)
Vd0 D0_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 20.15n 0 20.25n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd1 D1_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd2 D2_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd3 D3_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd4 D4_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd5 D5_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd6 D6_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd7 D7_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 20.15n {vdd} 20.25n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd8 D8_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 20.15n 0 20.25n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd9 D9_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd10 D10_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd11 D11_SRC 0 pwl(0 0 5n 0 5.1n 0 8.95n 0 9.05n {vdd} 10.15n {vdd} 10.25n 0 18.95n 0 19.05n {vdd} 20.15n {vdd} 20.25n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd12 D12_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd13 D13_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 20.15n {vdd} 20.25n 0 28.95n 0 29.05n {vdd} 30.15n {vdd} 30.25n 0 38.95n 0 39.05n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd14 D14_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 18.95n {vdd} 19.05n 0 20.15n 0 20.25n {vdd} 28.95n {vdd} 29.05n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vd15 D15_SRC 0 pwl(0 0 5n 0 5.1n {vdd} 8.95n {vdd} 9.05n 0 10.15n 0 10.25n {vdd} 20.15n {vdd} 20.25n 0 30.15n 0 30.25n {vdd} 40.15n {vdd} 40.25n 0 50.15n 0 50.25n {vdd})
Vone ONE_SRC 0 pwl(0 0 5n 0 5.1n {vdd})
Xbufclk CLK CLK_SRC VDDIO 0 sg13g2_buf_4
Xbufen EN EN_SRC VDDIO 0 sg13g2_buf_4
Xbufwe WE WE_SRC VDDIO 0 sg13g2_buf_4
Xbufa0 A0 A0_SRC VDDIO 0 sg13g2_buf_4
Xbufa1 A1 A1_SRC VDDIO 0 sg13g2_buf_4
Xbufa2 A2 A2_SRC VDDIO 0 sg13g2_buf_4
Xbufa3 A3 A3_SRC VDDIO 0 sg13g2_buf_4
Xbufd0 D0 D0_SRC VDDIO 0 sg13g2_buf_4
Xbufd1 D1 D1_SRC VDDIO 0 sg13g2_buf_4
Xbufd2 D2 D2_SRC VDDIO 0 sg13g2_buf_4
Xbufd3 D3 D3_SRC VDDIO 0 sg13g2_buf_4
Xbufd4 D4 D4_SRC VDDIO 0 sg13g2_buf_4
Xbufd5 D5 D5_SRC VDDIO 0 sg13g2_buf_4
Xbufd6 D6 D6_SRC VDDIO 0 sg13g2_buf_4
Xbufd7 D7 D7_SRC VDDIO 0 sg13g2_buf_4
Xbufd8 D8 D8_SRC VDDIO 0 sg13g2_buf_4
Xbufd9 D9 D9_SRC VDDIO 0 sg13g2_buf_4
Xbufd10 D10 D10_SRC VDDIO 0 sg13g2_buf_4
Xbufd11 D11 D11_SRC VDDIO 0 sg13g2_buf_4
Xbufd12 D12 D12_SRC VDDIO 0 sg13g2_buf_4
Xbufd13 D13 D13_SRC VDDIO 0 sg13g2_buf_4
Xbufd14 D14 D14_SRC VDDIO 0 sg13g2_buf_4
Xbufd15 D15 D15_SRC VDDIO 0 sg13g2_buf_4
Xbuftrim0 TRIM0 ONE_SRC VDDIO 0 sg13g2_buf_4
Xbuftrim1 TRIM1 0 VDDIO 0 sg13g2_buf_4
Xbuftrim2 TRIM2 0 VDDIO 0 sg13g2_buf_4

* control, decoder and row drivers
Xcontrol CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAET AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 RDP WRP WRW WEN PCHB RWLR SAE ACT VDD 0 control
Xdecoder AR0 AR1 AR2 AR3 ROWSEL_B0 ROWSEL_B1 ROWSEL_B2 ROWSEL_B3 ROWSEL_B4 ROWSEL_B5 ROWSEL_B6 ROWSEL_B7 ROWSEL_B8 ROWSEL_B9 ROWSEL_B10 ROWSEL_B11 ROWSEL_B12 ROWSEL_B13 ROWSEL_B14 ROWSEL_B15 VDD 0 row_decoder
Xrow0 ROWSEL_B0 RDP WRP WRW WL0 RWL0 FB0 VDDW0 VDD 0 wl_driver
Xrow1 ROWSEL_B1 RDP WRP WRW WL1 RWL1 FB1 VDDW1 VDD 0 wl_driver
Xrow2 ROWSEL_B2 RDP WRP WRW WL2 RWL2 FB2 VDDW2 VDD 0 wl_driver
Xrow3 ROWSEL_B3 RDP WRP WRW WL3 RWL3 FB3 VDDW3 VDD 0 wl_driver
Xrow4 ROWSEL_B4 RDP WRP WRW WL4 RWL4 FB4 VDDW4 VDD 0 wl_driver
Xrow5 ROWSEL_B5 RDP WRP WRW WL5 RWL5 FB5 VDDW5 VDD 0 wl_driver
Xrow6 ROWSEL_B6 RDP WRP WRW WL6 RWL6 FB6 VDDW6 VDD 0 wl_driver
Xrow7 ROWSEL_B7 RDP WRP WRW WL7 RWL7 FB7 VDDW7 VDD 0 wl_driver
Xrow8 ROWSEL_B8 RDP WRP WRW WL8 RWL8 FB8 VDDW8 VDD 0 wl_driver
Xrow9 ROWSEL_B9 RDP WRP WRW WL9 RWL9 FB9 VDDW9 VDD 0 wl_driver
Xrow10 ROWSEL_B10 RDP WRP WRW WL10 RWL10 FB10 VDDW10 VDD 0 wl_driver
Xrow11 ROWSEL_B11 RDP WRP WRW WL11 RWL11 FB11 VDDW11 VDD 0 wl_driver
Xrow12 ROWSEL_B12 RDP WRP WRW WL12 RWL12 FB12 VDDW12 VDD 0 wl_driver
Xrow13 ROWSEL_B13 RDP WRP WRW WL13 RWL13 FB13 VDDW13 VDD 0 wl_driver
Xrow14 ROWSEL_B14 RDP WRP WRW WL14 RWL14 FB14 VDDW14 VDD 0 wl_driver
Xrow15 ROWSEL_B15 RDP WRP WRW WL15 RWL15 FB15 VDDW15 VDD 0 wl_driver

* cells of the read and the written row on their own bitlines, with a precharge pull-up each
Xcell5_0 BL0 BLB0 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_0 BL0 BLB0 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl0 BL0 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb0 BLB0 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq0 BL0 PCHB BLB0 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl0 BL0 0 12f
Cblb0 BLB0 0 12f
Xcell5_1 BL1 BLB1 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_1 BL1 BLB1 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl1 BL1 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb1 BLB1 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq1 BL1 PCHB BLB1 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl1 BL1 0 12f
Cblb1 BLB1 0 12f
Xcell5_2 BL2 BLB2 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_2 BL2 BLB2 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl2 BL2 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb2 BLB2 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq2 BL2 PCHB BLB2 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl2 BL2 0 12f
Cblb2 BLB2 0 12f
Xcell5_3 BL3 BLB3 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_3 BL3 BLB3 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl3 BL3 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb3 BLB3 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq3 BL3 PCHB BLB3 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl3 BL3 0 12f
Cblb3 BLB3 0 12f
Xcell5_4 BL4 BLB4 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_4 BL4 BLB4 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl4 BL4 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb4 BLB4 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq4 BL4 PCHB BLB4 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl4 BL4 0 12f
Cblb4 BLB4 0 12f
Xcell5_5 BL5 BLB5 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_5 BL5 BLB5 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl5 BL5 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb5 BLB5 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq5 BL5 PCHB BLB5 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl5 BL5 0 12f
Cblb5 BLB5 0 12f
Xcell5_6 BL6 BLB6 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_6 BL6 BLB6 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl6 BL6 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb6 BLB6 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq6 BL6 PCHB BLB6 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl6 BL6 0 12f
Cblb6 BLB6 0 12f
Xcell5_7 BL7 BLB7 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_7 BL7 BLB7 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl7 BL7 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb7 BLB7 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq7 BL7 PCHB BLB7 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl7 BL7 0 12f
Cblb7 BLB7 0 12f
Xcell5_8 BL8 BLB8 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_8 BL8 BLB8 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl8 BL8 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb8 BLB8 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq8 BL8 PCHB BLB8 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl8 BL8 0 12f
Cblb8 BLB8 0 12f
Xcell5_9 BL9 BLB9 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_9 BL9 BLB9 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl9 BL9 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb9 BLB9 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq9 BL9 PCHB BLB9 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl9 BL9 0 12f
Cblb9 BLB9 0 12f
Xcell5_10 BL10 BLB10 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_10 BL10 BLB10 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl10 BL10 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb10 BLB10 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq10 BL10 PCHB BLB10 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl10 BL10 0 12f
Cblb10 BLB10 0 12f
Xcell5_11 BL11 BLB11 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_11 BL11 BLB11 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl11 BL11 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb11 BLB11 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq11 BL11 PCHB BLB11 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl11 BL11 0 12f
Cblb11 BLB11 0 12f
Xcell5_12 BL12 BLB12 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_12 BL12 BLB12 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl12 BL12 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb12 BLB12 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq12 BL12 PCHB BLB12 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl12 BL12 0 12f
Cblb12 BLB12 0 12f
Xcell5_13 BL13 BLB13 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_13 BL13 BLB13 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl13 BL13 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb13 BLB13 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq13 BL13 PCHB BLB13 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl13 BL13 0 12f
Cblb13 BLB13 0 12f
Xcell5_14 BL14 BLB14 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_14 BL14 BLB14 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl14 BL14 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb14 BLB14 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq14 BL14 PCHB BLB14 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl14 BL14 0 12f
Cblb14 BLB14 0 12f
Xcell5_15 BL15 BLB15 WL5 RWL5 FB5 VDDW5 VDD 0 0 cell7t
Xcell4_15 BL15 BLB15 WL4 RWL4 FB4 VDDW4 VDD 0 0 cell7t
Xpbl15 BL15 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpblb15 BLB15 PCHB VDD VDD sg13_lv_pmos w=1.5u l=0.18u ad=0.51p as=0.51p pd=3.68u ps=3.68u
Xpeq15 BL15 PCHB BLB15 VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u
Cbl15 BL15 0 12f
Cblb15 BLB15 0 12f

* gate and wire loads of the other rows (16 cells plus 40 um of wire)
Cwl0 WL0 0 35f
Crwl0 RWL0 0 24f
Cfb0 FB0 0 24f
Cvddw0 VDDW0 0 13f
Cwl1 WL1 0 35f
Crwl1 RWL1 0 24f
Cfb1 FB1 0 24f
Cvddw1 VDDW1 0 13f
Cwl2 WL2 0 35f
Crwl2 RWL2 0 24f
Cfb2 FB2 0 24f
Cvddw2 VDDW2 0 13f
Cwl3 WL3 0 35f
Crwl3 RWL3 0 24f
Cfb3 FB3 0 24f
Cvddw3 VDDW3 0 13f
Cwl4 WL4 0 6f
Crwl4 RWL4 0 6f
Cfb4 FB4 0 6f
Cvddw4 VDDW4 0 6f
Cwl5 WL5 0 6f
Crwl5 RWL5 0 6f
Cfb5 FB5 0 6f
Cvddw5 VDDW5 0 6f
Cwl6 WL6 0 35f
Crwl6 RWL6 0 24f
Cfb6 FB6 0 24f
Cvddw6 VDDW6 0 13f
Cwl7 WL7 0 35f
Crwl7 RWL7 0 24f
Cfb7 FB7 0 24f
Cvddw7 VDDW7 0 13f
Cwl8 WL8 0 35f
Crwl8 RWL8 0 24f
Cfb8 FB8 0 24f
Cvddw8 VDDW8 0 13f
Cwl9 WL9 0 35f
Crwl9 RWL9 0 24f
Cfb9 FB9 0 24f
Cvddw9 VDDW9 0 13f
Cwl10 WL10 0 35f
Crwl10 RWL10 0 24f
Cfb10 FB10 0 24f
Cvddw10 VDDW10 0 13f
Cwl11 WL11 0 35f
Crwl11 RWL11 0 24f
Cfb11 FB11 0 24f
Cvddw11 VDDW11 0 13f
Cwl12 WL12 0 35f
Crwl12 RWL12 0 24f
Cfb12 FB12 0 24f
Cvddw12 VDDW12 0 13f
Cwl13 WL13 0 35f
Crwl13 RWL13 0 24f
Cfb13 FB13 0 24f
Cvddw13 VDDW13 0 13f
Cwl14 WL14 0 35f
Crwl14 RWL14 0 24f
Cfb14 FB14 0 24f
Cvddw14 VDDW14 0 13f
Cwl15 WL15 0 35f
Crwl15 RWL15 0 24f
Cfb15 FB15 0 24f
Cvddw15 VDDW15 0 13f

* loads of the column buses: wire, 16 write drivers, 16 sense amplifiers, replica precharge
Cwrdp RDP 0 5f
Cwwrp WRP 0 5f
Cwwrw WRW 0 5f
Cwpchb PCHB 0 8f
Cwwen WEN 0 8f
Cwsae SAE 0 8f
Xwenload 0 WEN 0 0 sg13_lv_nmos w=19.2u l=0.13u ad=6.528p as=6.528p pd=39.08u ps=39.08u
Xsaeloadn 0 SAE 0 0 sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u
Xsaeloadp VDD SAE VDD VDD sg13_lv_pmos w=22.4u l=0.13u ad=7.616p as=7.616p pd=45.48u ps=45.48u
Xactload 0 ACT 0 0 sg13_lv_nmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u
Xrepchb VDD PCHB VDD VDD sg13_lv_pmos w=3.8u l=0.18u ad=1.292p as=1.292p pd=8.28u ps=8.28u
Xdrload0 0 DR0 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr0 DR0 0 3f
Xdrload1 0 DR1 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr1 DR1 0 3f
Xdrload2 0 DR2 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr2 DR2 0 3f
Xdrload3 0 DR3 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr3 DR3 0 3f
Xdrload4 0 DR4 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr4 DR4 0 3f
Xdrload5 0 DR5 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr5 DR5 0 3f
Xdrload6 0 DR6 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr6 DR6 0 3f
Xdrload7 0 DR7 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr7 DR7 0 3f
Xdrload8 0 DR8 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr8 DR8 0 3f
Xdrload9 0 DR9 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr9 DR9 0 3f
Xdrload10 0 DR10 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr10 DR10 0 3f
Xdrload11 0 DR11 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr11 DR11 0 3f
Xdrload12 0 DR12 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr12 DR12 0 3f
Xdrload13 0 DR13 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr13 DR13 0 3f
Xdrload14 0 DR14 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr14 DR14 0 3f
Xdrload15 0 DR15 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwdr15 DR15 0 3f

* stand-in for the replica: its word line load, a discharge delay, and a detector that
* falls with precharge; then the trim delay at code 1
Xrwlrload 0 RWLR 0 0 sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u
Cwrwlr RWLR 0 3f
Xreplica1 REPLICA1 RWLR VDD 0 sg13g2_inv_1
Xreplica2 REPLICA2 REPLICA1 VDD 0 sg13g2_inv_1
Xreplica3 REPLICA3 REPLICA2 VDD 0 sg13g2_inv_1
Xreplica4 REPLICA4 REPLICA3 VDD 0 sg13g2_inv_1
Xdetector RDONE REPLICA4 PCHB VDD 0 sg13g2_and2_1
Xtrim RDONE TRIM0 TRIM1 TRIM2 SAET VDD 0 trim_delay

.control
save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(fb4) v(vdd) v(rdp) v(wrw) v(xrow4.sel) v(xrow5.sel) v(vddw4) v(vddw5) v(pchb) v(xcontrol.xwrite_timer.tendb)
save v(vddw0) v(vddw1) v(vddw2) v(vddw3) v(vddw6) v(vddw7) v(vddw8) v(vddw9) v(vddw10) v(vddw11) v(vddw12) v(vddw13) v(vddw14) v(vddw15)
save v(clk) v(d1) v(wrp) v(xcontrol.rstb) v(xcontrol.enr) v(xcontrol.wer) v(ar0) v(ar1) v(ar2) v(ar3)
save v(dr0) v(dr1) v(dr2) v(dr3) v(dr4) v(dr5) v(dr6) v(dr7) v(dr8) v(dr9) v(dr10) v(dr11) v(dr12) v(dr13) v(dr14) v(dr15)
tran 20p 50.5n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* write pulse and feedback cut of the written row
let wrp_s = -1
let lead_s = -1
let trail_s = -1
meas tran wrp_s trig v(wl4) val=$&half rise=1 td=19n targ v(wl4) val=$&half fall=1 td=19n
meas tran lead_s trig v(fb4) val=$&half fall=1 td=19n targ v(wl4) val=$&half rise=1 td=19n
meas tran trail_s trig v(wl4) val=$&half fall=1 td=19n targ v(fb4) val=$&half rise=1 td=19n
let wrp_ns = wrp_s * 1e9
let fb_lead_ns = lead_s * 1e9
let fb_trail_ns = trail_s * 1e9
echo "wrp_ns = $&wrp_ns"
echo "fb_lead_ns = $&fb_lead_ns"
echo "fb_trail_ns = $&fb_trail_ns"

* write assist of the written row: drop during the pulse, then VDDW back after WL and before FB
let vddw_drop_v = -1
let vddw_lag_s = -1
let fb_lag_s = -1
meas tran vddw_min min v(vddw4) from=19n to=29n
let vddw_drop_v = v(vdd)[length(v(vdd)) - 1] - vddw_min
let restored = v(vdd)[length(v(vdd)) - 1] - 0.1
meas tran vddw_lag_s trig v(wl4) val=$&half fall=1 td=19n targ v(vddw4) val=$&restored rise=1 td=19n
meas tran fb_lag_s trig v(vddw4) val=$&restored rise=1 td=19n targ v(fb4) val=$&half rise=1 td=19n
let vddw_lag_ns = vddw_lag_s * 1e9
let fb_after_vddw_ns = fb_lag_s * 1e9
echo "vddw_drop_v = $&vddw_drop_v"
echo "vddw_lag_ns = $&vddw_lag_ns"
echo "fb_after_vddw_ns = $&fb_after_vddw_ns"

* VDDW of every other row in the write, and of the read row in the read
let others = 0
meas tran vmin0 min v(vddw0) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin0) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin0)))
meas tran vmin1 min v(vddw1) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin1) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin1)))
meas tran vmin2 min v(vddw2) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin2) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin2)))
meas tran vmin3 min v(vddw3) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin3) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin3)))
meas tran vmin5 min v(vddw5) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin5) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin5)))
meas tran vmin6 min v(vddw6) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin6) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin6)))
meas tran vmin7 min v(vddw7) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin7) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin7)))
meas tran vmin8 min v(vddw8) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin8) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin8)))
meas tran vmin9 min v(vddw9) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin9) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin9)))
meas tran vmin10 min v(vddw10) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin10) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin10)))
meas tran vmin11 min v(vddw11) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin11) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin11)))
meas tran vmin12 min v(vddw12) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin12) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin12)))
meas tran vmin13 min v(vddw13) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin13) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin13)))
meas tran vmin14 min v(vddw14) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin14) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin14)))
meas tran vmin15 min v(vddw15) from=19n to=29n
let others = 0.5 * (others + (v(vdd)[length(v(vdd)) - 1] - vmin15) + abs(others - (v(vdd)[length(v(vdd)) - 1] - vmin15)))
echo "vddw_unselected_drop_v = $&others"
meas tran vread_min min v(vddw5) from=9n to=19n
let vddw_read_drop_v = v(vdd)[length(v(vdd)) - 1] - vread_min
echo "vddw_read_drop_v = $&vddw_read_drop_v"

* end of the write cycle: precharge back on, and the timer ready for the next cycle
let pch_s = -1
let timer_s = -1
meas tran pch_s when v(pchb)=$&half fall=1 td=24n
meas tran timer_s when v(xcontrol.xwrite_timer.tendb)=$&half rise=1 td=21n
let precharge_on_ns = pch_s * 1e9 - 20
let timer_ready_ns = timer_s * 1e9 - 20
echo "precharge_on_ns = $&precharge_on_ns"
echo "timer_ready_ns = $&timer_ready_ns"

* highest word line of any other row during the write cycle
let unselected = 0
meas tran peak0 max v(wl0) from=19n to=29n
let unselected = 0.5 * (unselected + peak0 + abs(unselected - peak0))
meas tran peak1 max v(wl1) from=19n to=29n
let unselected = 0.5 * (unselected + peak1 + abs(unselected - peak1))
meas tran peak2 max v(wl2) from=19n to=29n
let unselected = 0.5 * (unselected + peak2 + abs(unselected - peak2))
meas tran peak3 max v(wl3) from=19n to=29n
let unselected = 0.5 * (unselected + peak3 + abs(unselected - peak3))
meas tran peak5 max v(wl5) from=19n to=29n
let unselected = 0.5 * (unselected + peak5 + abs(unselected - peak5))
meas tran peak6 max v(wl6) from=19n to=29n
let unselected = 0.5 * (unselected + peak6 + abs(unselected - peak6))
meas tran peak7 max v(wl7) from=19n to=29n
let unselected = 0.5 * (unselected + peak7 + abs(unselected - peak7))
meas tran peak8 max v(wl8) from=19n to=29n
let unselected = 0.5 * (unselected + peak8 + abs(unselected - peak8))
meas tran peak9 max v(wl9) from=19n to=29n
let unselected = 0.5 * (unselected + peak9 + abs(unselected - peak9))
meas tran peak10 max v(wl10) from=19n to=29n
let unselected = 0.5 * (unselected + peak10 + abs(unselected - peak10))
meas tran peak11 max v(wl11) from=19n to=29n
let unselected = 0.5 * (unselected + peak11 + abs(unselected - peak11))
meas tran peak12 max v(wl12) from=19n to=29n
let unselected = 0.5 * (unselected + peak12 + abs(unselected - peak12))
meas tran peak13 max v(wl13) from=19n to=29n
let unselected = 0.5 * (unselected + peak13 + abs(unselected - peak13))
meas tran peak14 max v(wl14) from=19n to=29n
let unselected = 0.5 * (unselected + peak14 + abs(unselected - peak14))
meas tran peak15 max v(wl15) from=19n to=29n
let unselected = 0.5 * (unselected + peak15 + abs(unselected - peak15))
echo "unselected_wl_max_v = $&unselected"

* decode margin: select settled to pulse at the row drivers, read and write
let read_margin_s = -1
let write_margin_s = -1
let deselect_margin_s = -1
meas tran read_margin_s trig v(xrow5.sel) val=$&half rise=1 td=9n targ v(rdp) val=$&half rise=1 td=9n
meas tran write_margin_s trig v(xrow4.sel) val=$&half rise=1 td=19n targ v(wrw) val=$&half rise=1 td=19n
meas tran deselect_margin_s trig v(xrow5.sel) val=$&half fall=1 td=19n targ v(wrw) val=$&half rise=1 td=19n
let read_decode_margin_ns = read_margin_s * 1e9
let write_decode_margin_ns = write_margin_s * 1e9
let deselect_margin_ns = deselect_margin_s * 1e9
* At power-up row 5 can come up selected, and its select then makes no rise to time
if read_margin_s gt 0
  echo "read_decode_margin_ns = $&read_decode_margin_ns"
end
echo "write_decode_margin_ns = $&write_decode_margin_ns"
echo "deselect_margin_ns = $&deselect_margin_ns"

* deck inputs at the pins: setup and hold of D1 around the write edge at 20 ns
let setup_s = -1
let hold_s = -1
meas tran setup_s trig v(d1) val=$&half rise=1 td=18n targ v(clk) val=$&half rise=2
meas tran hold_s trig v(clk) val=$&half rise=2 targ v(d1) val=$&half fall=1 td=20n
let input_setup_ns = setup_s * 1e9
let input_hold_ns = hold_s * 1e9
echo "input_setup_ns = $&input_setup_ns"
echo "input_hold_ns = $&input_hold_ns"

* clock edges at the pin
meas tran edge1 when v(clk)=$&half rise=1
meas tran edge2 when v(clk)=$&half rise=2
meas tran edge3 when v(clk)=$&half rise=3
meas tran edge4 when v(clk)=$&half rise=4
meas tran edge5 when v(clk)=$&half rise=5

* latch reset back high before the next edge, each access; an access without its reset scores -1
let write_cycle_slack_ns = 10
let fall_s = -1
let rise_s = -1
meas tran fall_s when v(xcontrol.rstb)=$&half fall=1 td=$&edge1
let rise_s = 1
meas tran rise_s when v(xcontrol.rstb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge1
  let slack = (edge2 - rise_s) * 1e9
end
echo "read_slack_ns = $&slack"
let write_cycle_slack_ns = 0.5 * (write_cycle_slack_ns + slack - abs(write_cycle_slack_ns - slack))
let fall_s = -1
meas tran fall_s when v(xcontrol.rstb)=$&half fall=1 td=$&edge2
let rise_s = 1
meas tran rise_s when v(xcontrol.rstb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge2
  let slack = (edge3 - rise_s) * 1e9
end
echo "write_slack_ns = $&slack"
let write_cycle_slack_ns = 0.5 * (write_cycle_slack_ns + slack - abs(write_cycle_slack_ns - slack))
let fall_s = -1
meas tran fall_s when v(xcontrol.rstb)=$&half fall=1 td=$&edge3
let rise_s = 1
meas tran rise_s when v(xcontrol.rstb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge3
  let slack = (edge4 - rise_s) * 1e9
end
echo "second_write_slack_ns = $&slack"
let write_cycle_slack_ns = 0.5 * (write_cycle_slack_ns + slack - abs(write_cycle_slack_ns - slack))
let fall_s = -1
meas tran fall_s when v(xcontrol.rstb)=$&half fall=1 td=$&edge4
let rise_s = 1
meas tran rise_s when v(xcontrol.rstb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge4
  let slack = (edge5 - rise_s) * 1e9
end
echo "read_after_write_slack_ns = $&slack"
let write_cycle_slack_ns = 0.5 * (write_cycle_slack_ns + slack - abs(write_cycle_slack_ns - slack))
echo "write_cycle_slack_ns = $&write_cycle_slack_ns"

* write timer back at rest before the next edge, both writes
let timer_slack_ns = 10
let fall_s = -1
meas tran fall_s when v(xcontrol.xwrite_timer.tendb)=$&half fall=1 td=$&edge2
let rise_s = 1
meas tran rise_s when v(xcontrol.xwrite_timer.tendb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge2
  let slack = (edge3 - rise_s) * 1e9
end
let timer_slack_ns = 0.5 * (timer_slack_ns + slack - abs(timer_slack_ns - slack))
let fall_s = -1
meas tran fall_s when v(xcontrol.xwrite_timer.tendb)=$&half fall=1 td=$&edge3
let rise_s = 1
meas tran rise_s when v(xcontrol.xwrite_timer.tendb)=$&half rise=1 td=$&fall_s
let slack = -1
if fall_s gt edge3
  let slack = (edge4 - rise_s) * 1e9
end
let timer_slack_ns = 0.5 * (timer_slack_ns + slack - abs(timer_slack_ns - slack))
echo "timer_slack_ns = $&timer_slack_ns"

* write pulse of the second of two back-to-back writes
let second_s = -1
meas tran second_s trig v(wl6) val=$&half rise=1 td=29n targ v(wl6) val=$&half fall=1 td=29n
let second_wrp_ns = second_s * 1e9
echo "second_wrp_ns = $&second_wrp_ns"

* registers of every access, 2 ns after its edge
let register_errors = 0
meas tran sample find v(xcontrol.enr) at=12n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(xcontrol.wer) at=12n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar0) at=12n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar1) at=12n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar2) at=12n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar3) at=12n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(xcontrol.enr) at=22n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(xcontrol.wer) at=22n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar0) at=22n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar1) at=22n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar2) at=22n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar3) at=22n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(xcontrol.enr) at=32n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(xcontrol.wer) at=32n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar0) at=32n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar1) at=32n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar2) at=32n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar3) at=32n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(xcontrol.enr) at=42n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(xcontrol.wer) at=42n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar0) at=42n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar1) at=42n
let register_errors = register_errors + abs((sample gt half) - 0)
meas tran sample find v(ar2) at=42n
let register_errors = register_errors + abs((sample gt half) - 1)
meas tran sample find v(ar3) at=42n
let register_errors = register_errors + abs((sample gt half) - 0)
* data registers as the write pulse of edge 20 starts
let opened = -1
meas tran opened when v(wrp)=$&half rise=1 td=20n
if opened lt 20e-9
  let register_errors = register_errors + 16
else
  meas tran sample find v(dr0) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr1) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr2) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr3) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr4) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr5) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr6) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr7) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr8) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr9) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr10) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr11) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr12) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr13) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr14) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr15) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
end
* data registers as the write pulse of edge 30 starts
let opened = -1
meas tran opened when v(wrp)=$&half rise=1 td=30n
if opened lt 30e-9
  let register_errors = register_errors + 16
else
  meas tran sample find v(dr0) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr1) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr2) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr3) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr4) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr5) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr6) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr7) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr8) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr9) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr10) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr11) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr12) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr13) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 1)
  meas tran sample find v(dr14) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
  meas tran sample find v(dr15) at=$&opened
  let register_errors = register_errors + abs((sample gt half) - 0)
end
echo "register_errors = $&register_errors"

* report the run's processor time
shell python3 $ROOT/scripts/cpu_seconds.py
.endc
.end
