* block_leakage
.include ../cells/control.sp
.include ../cells/row_decoder.sp
.include ../cells/wl_driver.sp
.include ../cells/trim_delay.sp
.include ../cells/replica.sp
.include ../cells/array_bias.sp
.include ../cells/cell7t.sp
.include ../cells/precharge.sp
.include ../cells/write_driver.sp
.include ../cells/sense_amp.sp

* one supply for each block, all on the same ramp, and the input buffers on their own
* The ramp is cut into short segments to keep the time step small while the blocks power up.
Vvddc VDDC 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddr VDDR 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddl VDDL 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddt VDDT 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddp VDDP 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvdds VDDS 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddpc VDDPC 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvdda VDDA 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvddb VDDB 0 pwl(0n {0*vdd} 0.5n {0.05*vdd} 1n {0.1*vdd} 1.5n {0.15*vdd} 2n {0.2*vdd} 2.5n {0.25*vdd} 3n {0.3*vdd} 3.5n {0.35*vdd} 4n {0.4*vdd} 4.5n {0.45*vdd} 5n {0.5*vdd} 5.5n {0.55*vdd} 6n {0.6*vdd} 6.5n {0.65*vdd} 7n {0.7*vdd} 7.5n {0.75*vdd} 8n {0.8*vdd} 8.5n {0.85*vdd} 9n {0.9*vdd} 9.5n {0.95*vdd} 10n {1*vdd})
Vvssb VSSB 0 0
Vbuffers VDDIO 0 pwl(0 0 10n {vdd})

* a write of word 5 at 20 ns and its read at 30 ns, then the clock stops low with EN low
Vclk CLK_SRC 0 pwl(0 0 19.95n 0 20.05n {vdd} 24.95n {vdd} 25.05n 0 29.95n 0 30.05n {vdd} 34.95n {vdd} 35.05n 0)
Ven EN_SRC 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
Vwe WE_SRC 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
Vword WORD_SRC 0 pwl(0 0 15n 0 15.1n {vdd})
Vdata DATA_SRC 0 pwl(0 0 15n 0 15.1n {vdd} 25n {vdd} 25.1n 0)
Xbufclk CLK CLK_SRC VDDIO 0 sg13g2_buf_4
Xbufen EN EN_SRC VDDIO 0 sg13g2_buf_4
Xbufwe WE WE_SRC VDDIO 0 sg13g2_buf_4
Xbufa0 A0 WORD_SRC VDDIO 0 sg13g2_buf_4
Xbufa1 A1 0 VDDIO 0 sg13g2_buf_4
Xbufa2 A2 WORD_SRC VDDIO 0 sg13g2_buf_4
Xbufa3 A3 0 VDDIO 0 sg13g2_buf_4
Xbufd0 D0 0 VDDIO 0 sg13g2_buf_4
Xbufd1 D1 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd2 D2 0 VDDIO 0 sg13g2_buf_4
Xbufd3 D3 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd4 D4 0 VDDIO 0 sg13g2_buf_4
Xbufd5 D5 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd6 D6 0 VDDIO 0 sg13g2_buf_4
Xbufd7 D7 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd8 D8 0 VDDIO 0 sg13g2_buf_4
Xbufd9 D9 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd10 D10 0 VDDIO 0 sg13g2_buf_4
Xbufd11 D11 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd12 D12 0 VDDIO 0 sg13g2_buf_4
Xbufd13 D13 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbufd14 D14 0 VDDIO 0 sg13g2_buf_4
Xbufd15 D15 DATA_SRC VDDIO 0 sg13g2_buf_4
Xbuftrim0 TRIM0 WORD_SRC VDDIO 0 sg13g2_buf_4
Xbuftrim1 TRIM1 0 VDDIO 0 sg13g2_buf_4
Xbuftrim2 TRIM2 0 VDDIO 0 sg13g2_buf_4

* control, timing and array ground
Xcontrol CLK EN WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 SAET AR0 AR1 AR2 AR3 DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15 RDP WRP WRW WEN PCHB RWLR SAE ACT VDDC 0 control
Xreplica RWLR PCHB RDONE VDDP VSSA 0 replica
Xtrim RDONE TRIM0 TRIM1 TRIM2 SAET VDDT 0 trim_delay
Xbias ACT VSSA VDDB VSSB array_bias

* row decode and drivers
Xdecoder AR0 AR1 AR2 AR3 ROWSEL_B0 ROWSEL_B1 ROWSEL_B2 ROWSEL_B3 ROWSEL_B4 ROWSEL_B5 ROWSEL_B6 ROWSEL_B7 ROWSEL_B8 ROWSEL_B9 ROWSEL_B10 ROWSEL_B11 ROWSEL_B12 ROWSEL_B13 ROWSEL_B14 ROWSEL_B15 VDDR 0 row_decoder
Xrow0 ROWSEL_B0 RDP WRP WRW WL0 RWL0 FB0 VDDW0 VDDL 0 wl_driver
Xrow1 ROWSEL_B1 RDP WRP WRW WL1 RWL1 FB1 VDDW1 VDDL 0 wl_driver
Xrow2 ROWSEL_B2 RDP WRP WRW WL2 RWL2 FB2 VDDW2 VDDL 0 wl_driver
Xrow3 ROWSEL_B3 RDP WRP WRW WL3 RWL3 FB3 VDDW3 VDDL 0 wl_driver
Xrow4 ROWSEL_B4 RDP WRP WRW WL4 RWL4 FB4 VDDW4 VDDL 0 wl_driver
Xrow5 ROWSEL_B5 RDP WRP WRW WL5 RWL5 FB5 VDDW5 VDDL 0 wl_driver
Xrow6 ROWSEL_B6 RDP WRP WRW WL6 RWL6 FB6 VDDW6 VDDL 0 wl_driver
Xrow7 ROWSEL_B7 RDP WRP WRW WL7 RWL7 FB7 VDDW7 VDDL 0 wl_driver
Xrow8 ROWSEL_B8 RDP WRP WRW WL8 RWL8 FB8 VDDW8 VDDL 0 wl_driver
Xrow9 ROWSEL_B9 RDP WRP WRW WL9 RWL9 FB9 VDDW9 VDDL 0 wl_driver
Xrow10 ROWSEL_B10 RDP WRP WRW WL10 RWL10 FB10 VDDW10 VDDL 0 wl_driver
Xrow11 ROWSEL_B11 RDP WRP WRW WL11 RWL11 FB11 VDDW11 VDDL 0 wl_driver
Xrow12 ROWSEL_B12 RDP WRP WRW WL12 RWL12 FB12 VDDW12 VDDL 0 wl_driver
Xrow13 ROWSEL_B13 RDP WRP WRW WL13 RWL13 FB13 VDDW13 VDDL 0 wl_driver
Xrow14 ROWSEL_B14 RDP WRP WRW WL14 RWL14 FB14 VDDW14 VDDL 0 wl_driver
Xrow15 ROWSEL_B15 RDP WRP WRW WL15 RWL15 FB15 VDDW15 VDDL 0 wl_driver

* columns from their parts, so that cells, precharge and sense have supplies of their own
* The write driver has no supply, and its leakage is drawn through BLB from the precharge.
Xcell0_0 BL0 BLB0 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_0 BL0 BLB0 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_0 BL0 BLB0 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_0 BL0 BLB0 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_0 BL0 BLB0 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_0 BL0 BLB0 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_0 BL0 BLB0 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_0 BL0 BLB0 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_0 BL0 BLB0 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_0 BL0 BLB0 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_0 BL0 BLB0 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_0 BL0 BLB0 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_0 BL0 BLB0 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_0 BL0 BLB0 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_0 BL0 BLB0 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_0 BL0 BLB0 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl0 BL0 0 8f
Cblb0 BLB0 0 8f
Xprecharge0 BL0 BLB0 PCHB VDDPC precharge
Xwrite0 BLB0 WEN DR0 0 write_driver
Xwritedummy0 BL0 0 0 0 write_driver
Xsense0 BL0 BLB0 SAE SENSEQ0 VDDS 0 sense_amp
Xqdriver0 SENSEQ0 Q0 VDDS 0 q_driver
Cq0 Q0 0 10f
Xcell0_1 BL1 BLB1 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_1 BL1 BLB1 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_1 BL1 BLB1 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_1 BL1 BLB1 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_1 BL1 BLB1 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_1 BL1 BLB1 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_1 BL1 BLB1 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_1 BL1 BLB1 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_1 BL1 BLB1 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_1 BL1 BLB1 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_1 BL1 BLB1 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_1 BL1 BLB1 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_1 BL1 BLB1 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_1 BL1 BLB1 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_1 BL1 BLB1 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_1 BL1 BLB1 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl1 BL1 0 8f
Cblb1 BLB1 0 8f
Xprecharge1 BL1 BLB1 PCHB VDDPC precharge
Xwrite1 BLB1 WEN DR1 0 write_driver
Xwritedummy1 BL1 0 0 0 write_driver
Xsense1 BL1 BLB1 SAE SENSEQ1 VDDS 0 sense_amp
Xqdriver1 SENSEQ1 Q1 VDDS 0 q_driver
Cq1 Q1 0 10f
Xcell0_2 BL2 BLB2 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_2 BL2 BLB2 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_2 BL2 BLB2 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_2 BL2 BLB2 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_2 BL2 BLB2 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_2 BL2 BLB2 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_2 BL2 BLB2 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_2 BL2 BLB2 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_2 BL2 BLB2 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_2 BL2 BLB2 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_2 BL2 BLB2 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_2 BL2 BLB2 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_2 BL2 BLB2 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_2 BL2 BLB2 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_2 BL2 BLB2 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_2 BL2 BLB2 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl2 BL2 0 8f
Cblb2 BLB2 0 8f
Xprecharge2 BL2 BLB2 PCHB VDDPC precharge
Xwrite2 BLB2 WEN DR2 0 write_driver
Xwritedummy2 BL2 0 0 0 write_driver
Xsense2 BL2 BLB2 SAE SENSEQ2 VDDS 0 sense_amp
Xqdriver2 SENSEQ2 Q2 VDDS 0 q_driver
Cq2 Q2 0 10f
Xcell0_3 BL3 BLB3 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_3 BL3 BLB3 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_3 BL3 BLB3 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_3 BL3 BLB3 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_3 BL3 BLB3 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_3 BL3 BLB3 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_3 BL3 BLB3 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_3 BL3 BLB3 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_3 BL3 BLB3 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_3 BL3 BLB3 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_3 BL3 BLB3 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_3 BL3 BLB3 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_3 BL3 BLB3 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_3 BL3 BLB3 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_3 BL3 BLB3 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_3 BL3 BLB3 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl3 BL3 0 8f
Cblb3 BLB3 0 8f
Xprecharge3 BL3 BLB3 PCHB VDDPC precharge
Xwrite3 BLB3 WEN DR3 0 write_driver
Xwritedummy3 BL3 0 0 0 write_driver
Xsense3 BL3 BLB3 SAE SENSEQ3 VDDS 0 sense_amp
Xqdriver3 SENSEQ3 Q3 VDDS 0 q_driver
Cq3 Q3 0 10f
Xcell0_4 BL4 BLB4 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_4 BL4 BLB4 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_4 BL4 BLB4 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_4 BL4 BLB4 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_4 BL4 BLB4 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_4 BL4 BLB4 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_4 BL4 BLB4 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_4 BL4 BLB4 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_4 BL4 BLB4 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_4 BL4 BLB4 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_4 BL4 BLB4 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_4 BL4 BLB4 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_4 BL4 BLB4 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_4 BL4 BLB4 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_4 BL4 BLB4 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_4 BL4 BLB4 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl4 BL4 0 8f
Cblb4 BLB4 0 8f
Xprecharge4 BL4 BLB4 PCHB VDDPC precharge
Xwrite4 BLB4 WEN DR4 0 write_driver
Xwritedummy4 BL4 0 0 0 write_driver
Xsense4 BL4 BLB4 SAE SENSEQ4 VDDS 0 sense_amp
Xqdriver4 SENSEQ4 Q4 VDDS 0 q_driver
Cq4 Q4 0 10f
Xcell0_5 BL5 BLB5 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_5 BL5 BLB5 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_5 BL5 BLB5 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_5 BL5 BLB5 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_5 BL5 BLB5 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_5 BL5 BLB5 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_5 BL5 BLB5 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_5 BL5 BLB5 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_5 BL5 BLB5 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_5 BL5 BLB5 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_5 BL5 BLB5 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_5 BL5 BLB5 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_5 BL5 BLB5 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_5 BL5 BLB5 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_5 BL5 BLB5 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_5 BL5 BLB5 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl5 BL5 0 8f
Cblb5 BLB5 0 8f
Xprecharge5 BL5 BLB5 PCHB VDDPC precharge
Xwrite5 BLB5 WEN DR5 0 write_driver
Xwritedummy5 BL5 0 0 0 write_driver
Xsense5 BL5 BLB5 SAE SENSEQ5 VDDS 0 sense_amp
Xqdriver5 SENSEQ5 Q5 VDDS 0 q_driver
Cq5 Q5 0 10f
Xcell0_6 BL6 BLB6 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_6 BL6 BLB6 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_6 BL6 BLB6 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_6 BL6 BLB6 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_6 BL6 BLB6 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_6 BL6 BLB6 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_6 BL6 BLB6 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_6 BL6 BLB6 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_6 BL6 BLB6 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_6 BL6 BLB6 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_6 BL6 BLB6 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_6 BL6 BLB6 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_6 BL6 BLB6 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_6 BL6 BLB6 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_6 BL6 BLB6 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_6 BL6 BLB6 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl6 BL6 0 8f
Cblb6 BLB6 0 8f
Xprecharge6 BL6 BLB6 PCHB VDDPC precharge
Xwrite6 BLB6 WEN DR6 0 write_driver
Xwritedummy6 BL6 0 0 0 write_driver
Xsense6 BL6 BLB6 SAE SENSEQ6 VDDS 0 sense_amp
Xqdriver6 SENSEQ6 Q6 VDDS 0 q_driver
Cq6 Q6 0 10f
Xcell0_7 BL7 BLB7 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_7 BL7 BLB7 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_7 BL7 BLB7 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_7 BL7 BLB7 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_7 BL7 BLB7 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_7 BL7 BLB7 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_7 BL7 BLB7 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_7 BL7 BLB7 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_7 BL7 BLB7 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_7 BL7 BLB7 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_7 BL7 BLB7 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_7 BL7 BLB7 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_7 BL7 BLB7 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_7 BL7 BLB7 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_7 BL7 BLB7 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_7 BL7 BLB7 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl7 BL7 0 8f
Cblb7 BLB7 0 8f
Xprecharge7 BL7 BLB7 PCHB VDDPC precharge
Xwrite7 BLB7 WEN DR7 0 write_driver
Xwritedummy7 BL7 0 0 0 write_driver
Xsense7 BL7 BLB7 SAE SENSEQ7 VDDS 0 sense_amp
Xqdriver7 SENSEQ7 Q7 VDDS 0 q_driver
Cq7 Q7 0 10f
Xcell0_8 BL8 BLB8 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_8 BL8 BLB8 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_8 BL8 BLB8 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_8 BL8 BLB8 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_8 BL8 BLB8 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_8 BL8 BLB8 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_8 BL8 BLB8 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_8 BL8 BLB8 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_8 BL8 BLB8 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_8 BL8 BLB8 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_8 BL8 BLB8 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_8 BL8 BLB8 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_8 BL8 BLB8 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_8 BL8 BLB8 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_8 BL8 BLB8 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_8 BL8 BLB8 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl8 BL8 0 8f
Cblb8 BLB8 0 8f
Xprecharge8 BL8 BLB8 PCHB VDDPC precharge
Xwrite8 BLB8 WEN DR8 0 write_driver
Xwritedummy8 BL8 0 0 0 write_driver
Xsense8 BL8 BLB8 SAE SENSEQ8 VDDS 0 sense_amp
Xqdriver8 SENSEQ8 Q8 VDDS 0 q_driver
Cq8 Q8 0 10f
Xcell0_9 BL9 BLB9 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_9 BL9 BLB9 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_9 BL9 BLB9 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_9 BL9 BLB9 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_9 BL9 BLB9 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_9 BL9 BLB9 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_9 BL9 BLB9 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_9 BL9 BLB9 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_9 BL9 BLB9 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_9 BL9 BLB9 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_9 BL9 BLB9 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_9 BL9 BLB9 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_9 BL9 BLB9 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_9 BL9 BLB9 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_9 BL9 BLB9 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_9 BL9 BLB9 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl9 BL9 0 8f
Cblb9 BLB9 0 8f
Xprecharge9 BL9 BLB9 PCHB VDDPC precharge
Xwrite9 BLB9 WEN DR9 0 write_driver
Xwritedummy9 BL9 0 0 0 write_driver
Xsense9 BL9 BLB9 SAE SENSEQ9 VDDS 0 sense_amp
Xqdriver9 SENSEQ9 Q9 VDDS 0 q_driver
Cq9 Q9 0 10f
Xcell0_10 BL10 BLB10 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_10 BL10 BLB10 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_10 BL10 BLB10 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_10 BL10 BLB10 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_10 BL10 BLB10 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_10 BL10 BLB10 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_10 BL10 BLB10 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_10 BL10 BLB10 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_10 BL10 BLB10 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_10 BL10 BLB10 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_10 BL10 BLB10 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_10 BL10 BLB10 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_10 BL10 BLB10 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_10 BL10 BLB10 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_10 BL10 BLB10 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_10 BL10 BLB10 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl10 BL10 0 8f
Cblb10 BLB10 0 8f
Xprecharge10 BL10 BLB10 PCHB VDDPC precharge
Xwrite10 BLB10 WEN DR10 0 write_driver
Xwritedummy10 BL10 0 0 0 write_driver
Xsense10 BL10 BLB10 SAE SENSEQ10 VDDS 0 sense_amp
Xqdriver10 SENSEQ10 Q10 VDDS 0 q_driver
Cq10 Q10 0 10f
Xcell0_11 BL11 BLB11 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_11 BL11 BLB11 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_11 BL11 BLB11 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_11 BL11 BLB11 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_11 BL11 BLB11 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_11 BL11 BLB11 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_11 BL11 BLB11 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_11 BL11 BLB11 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_11 BL11 BLB11 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_11 BL11 BLB11 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_11 BL11 BLB11 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_11 BL11 BLB11 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_11 BL11 BLB11 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_11 BL11 BLB11 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_11 BL11 BLB11 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_11 BL11 BLB11 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl11 BL11 0 8f
Cblb11 BLB11 0 8f
Xprecharge11 BL11 BLB11 PCHB VDDPC precharge
Xwrite11 BLB11 WEN DR11 0 write_driver
Xwritedummy11 BL11 0 0 0 write_driver
Xsense11 BL11 BLB11 SAE SENSEQ11 VDDS 0 sense_amp
Xqdriver11 SENSEQ11 Q11 VDDS 0 q_driver
Cq11 Q11 0 10f
Xcell0_12 BL12 BLB12 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_12 BL12 BLB12 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_12 BL12 BLB12 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_12 BL12 BLB12 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_12 BL12 BLB12 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_12 BL12 BLB12 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_12 BL12 BLB12 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_12 BL12 BLB12 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_12 BL12 BLB12 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_12 BL12 BLB12 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_12 BL12 BLB12 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_12 BL12 BLB12 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_12 BL12 BLB12 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_12 BL12 BLB12 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_12 BL12 BLB12 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_12 BL12 BLB12 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl12 BL12 0 8f
Cblb12 BLB12 0 8f
Xprecharge12 BL12 BLB12 PCHB VDDPC precharge
Xwrite12 BLB12 WEN DR12 0 write_driver
Xwritedummy12 BL12 0 0 0 write_driver
Xsense12 BL12 BLB12 SAE SENSEQ12 VDDS 0 sense_amp
Xqdriver12 SENSEQ12 Q12 VDDS 0 q_driver
Cq12 Q12 0 10f
Xcell0_13 BL13 BLB13 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_13 BL13 BLB13 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_13 BL13 BLB13 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_13 BL13 BLB13 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_13 BL13 BLB13 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_13 BL13 BLB13 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_13 BL13 BLB13 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_13 BL13 BLB13 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_13 BL13 BLB13 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_13 BL13 BLB13 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_13 BL13 BLB13 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_13 BL13 BLB13 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_13 BL13 BLB13 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_13 BL13 BLB13 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_13 BL13 BLB13 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_13 BL13 BLB13 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl13 BL13 0 8f
Cblb13 BLB13 0 8f
Xprecharge13 BL13 BLB13 PCHB VDDPC precharge
Xwrite13 BLB13 WEN DR13 0 write_driver
Xwritedummy13 BL13 0 0 0 write_driver
Xsense13 BL13 BLB13 SAE SENSEQ13 VDDS 0 sense_amp
Xqdriver13 SENSEQ13 Q13 VDDS 0 q_driver
Cq13 Q13 0 10f
Xcell0_14 BL14 BLB14 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_14 BL14 BLB14 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_14 BL14 BLB14 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_14 BL14 BLB14 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_14 BL14 BLB14 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_14 BL14 BLB14 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_14 BL14 BLB14 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_14 BL14 BLB14 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_14 BL14 BLB14 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_14 BL14 BLB14 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_14 BL14 BLB14 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_14 BL14 BLB14 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_14 BL14 BLB14 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_14 BL14 BLB14 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_14 BL14 BLB14 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_14 BL14 BLB14 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl14 BL14 0 8f
Cblb14 BLB14 0 8f
Xprecharge14 BL14 BLB14 PCHB VDDPC precharge
Xwrite14 BLB14 WEN DR14 0 write_driver
Xwritedummy14 BL14 0 0 0 write_driver
Xsense14 BL14 BLB14 SAE SENSEQ14 VDDS 0 sense_amp
Xqdriver14 SENSEQ14 Q14 VDDS 0 q_driver
Cq14 Q14 0 10f
Xcell0_15 BL15 BLB15 WL0 RWL0 FB0 VDDW0 VDDA VSSA 0 cell7t
Xcell1_15 BL15 BLB15 WL1 RWL1 FB1 VDDW1 VDDA VSSA 0 cell7t
Xcell2_15 BL15 BLB15 WL2 RWL2 FB2 VDDW2 VDDA VSSA 0 cell7t
Xcell3_15 BL15 BLB15 WL3 RWL3 FB3 VDDW3 VDDA VSSA 0 cell7t
Xcell4_15 BL15 BLB15 WL4 RWL4 FB4 VDDW4 VDDA VSSA 0 cell7t
Xcell5_15 BL15 BLB15 WL5 RWL5 FB5 VDDW5 VDDA VSSA 0 cell7t
Xcell6_15 BL15 BLB15 WL6 RWL6 FB6 VDDW6 VDDA VSSA 0 cell7t
Xcell7_15 BL15 BLB15 WL7 RWL7 FB7 VDDW7 VDDA VSSA 0 cell7t
Xcell8_15 BL15 BLB15 WL8 RWL8 FB8 VDDW8 VDDA VSSA 0 cell7t
Xcell9_15 BL15 BLB15 WL9 RWL9 FB9 VDDW9 VDDA VSSA 0 cell7t
Xcell10_15 BL15 BLB15 WL10 RWL10 FB10 VDDW10 VDDA VSSA 0 cell7t
Xcell11_15 BL15 BLB15 WL11 RWL11 FB11 VDDW11 VDDA VSSA 0 cell7t
Xcell12_15 BL15 BLB15 WL12 RWL12 FB12 VDDW12 VDDA VSSA 0 cell7t
Xcell13_15 BL15 BLB15 WL13 RWL13 FB13 VDDW13 VDDA VSSA 0 cell7t
Xcell14_15 BL15 BLB15 WL14 RWL14 FB14 VDDW14 VDDA VSSA 0 cell7t
Xcell15_15 BL15 BLB15 WL15 RWL15 FB15 VDDW15 VDDA VSSA 0 cell7t
Cbl15 BL15 0 8f
Cblb15 BLB15 0 8f
Xprecharge15 BL15 BLB15 PCHB VDDPC precharge
Xwrite15 BLB15 WEN DR15 0 write_driver
Xwritedummy15 BL15 0 0 0 write_driver
Xsense15 BL15 BLB15 SAE SENSEQ15 VDDS 0 sense_amp
Xqdriver15 SENSEQ15 Q15 VDDS 0 q_driver
Cq15 Q15 0 10f

* copy of the Q driver of the column
.subckt q_driver SENSEQ Q VDD VSS
XQIP QI SENSEQ VDD VDD sg13_lv_pmos w=0.3u l=0.18u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ as in the column
XQIN QI SENSEQ VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ as in the column
XQP Q QI VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ as in the column
XQN Q QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ as in the column
.ends q_driver

* estimated wire loads, as in the top level
CwWL0 WL0 0 6f
CwRWL0 RWL0 0 6f
CwFB0 FB0 0 6f
CwVDDW0 VDDW0 0 6f
CwWL1 WL1 0 6f
CwRWL1 RWL1 0 6f
CwFB1 FB1 0 6f
CwVDDW1 VDDW1 0 6f
CwWL2 WL2 0 6f
CwRWL2 RWL2 0 6f
CwFB2 FB2 0 6f
CwVDDW2 VDDW2 0 6f
CwWL3 WL3 0 6f
CwRWL3 RWL3 0 6f
CwFB3 FB3 0 6f
CwVDDW3 VDDW3 0 6f
CwWL4 WL4 0 6f
CwRWL4 RWL4 0 6f
CwFB4 FB4 0 6f
CwVDDW4 VDDW4 0 6f
CwWL5 WL5 0 6f
CwRWL5 RWL5 0 6f
CwFB5 FB5 0 6f
CwVDDW5 VDDW5 0 6f
CwWL6 WL6 0 6f
CwRWL6 RWL6 0 6f
CwFB6 FB6 0 6f
CwVDDW6 VDDW6 0 6f
CwWL7 WL7 0 6f
CwRWL7 RWL7 0 6f
CwFB7 FB7 0 6f
CwVDDW7 VDDW7 0 6f
CwWL8 WL8 0 6f
CwRWL8 RWL8 0 6f
CwFB8 FB8 0 6f
CwVDDW8 VDDW8 0 6f
CwWL9 WL9 0 6f
CwRWL9 RWL9 0 6f
CwFB9 FB9 0 6f
CwVDDW9 VDDW9 0 6f
CwWL10 WL10 0 6f
CwRWL10 RWL10 0 6f
CwFB10 FB10 0 6f
CwVDDW10 VDDW10 0 6f
CwWL11 WL11 0 6f
CwRWL11 RWL11 0 6f
CwFB11 FB11 0 6f
CwVDDW11 VDDW11 0 6f
CwWL12 WL12 0 6f
CwRWL12 RWL12 0 6f
CwFB12 FB12 0 6f
CwVDDW12 VDDW12 0 6f
CwWL13 WL13 0 6f
CwRWL13 RWL13 0 6f
CwFB13 FB13 0 6f
CwVDDW13 VDDW13 0 6f
CwWL14 WL14 0 6f
CwRWL14 RWL14 0 6f
CwFB14 FB14 0 6f
CwVDDW14 VDDW14 0 6f
CwWL15 WL15 0 6f
CwRWL15 RWL15 0 6f
CwFB15 FB15 0 6f
CwVDDW15 VDDW15 0 6f
CwPCHB PCHB 0 8f
CwWEN WEN 0 8f
CwSAE SAE 0 8f
CwRDP RDP 0 5f
CwWRP WRP 0 5f
CwWRW WRW 0 5f
CwDR0 DR0 0 3f
CwDR1 DR1 0 3f
CwDR2 DR2 0 3f
CwDR3 DR3 0 3f
CwDR4 DR4 0 3f
CwDR5 DR5 0 3f
CwDR6 DR6 0 3f
CwDR7 DR7 0 3f
CwDR8 DR8 0 3f
CwDR9 DR9 0 3f
CwDR10 DR10 0 3f
CwDR11 DR11 0 3f
CwDR12 DR12 0 3f
CwDR13 DR13 0 3f
CwDR14 DR14 0 3f
CwDR15 DR15 0 3f
CwVSSA VSSA 0 20f
CwACT ACT 0 3f

* checkerboard states forced at the start of the ramp; the write of word 5 keeps them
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

.save v(VSSA) v(ACT) v(VDDC) i(vvddc) i(vvddr) i(vvddl) i(vvddt) i(vvddp) i(vvdds) i(vvddpc) i(vvdda) i(vvddb) i(vvssb) v(xcell5_0.q) v(xcell5_1.q) v(Q1) v(Q0) v(DR0) v(DR1) v(DR2) v(DR3) v(DR4) v(DR5) v(DR6) v(DR7) v(DR8) v(DR9) v(DR10) v(DR11) v(DR12) v(DR13) v(DR14) v(DR15)

.control
tran 0.1n 1m 0 5u

* every supply in nA, at 100 us and 1 ms
meas tran control_early avg i(vvddc) from=90u to=100u
meas tran control_late avg i(vvddc) from=990u to=1m
let control_na = -1e9 * control_late
let control_drift_pct = 100 * abs(control_late - control_early) / abs(control_late)
echo "control_na = $&control_na"
echo "control_drift_pct = $&control_drift_pct"
meas tran row_decoder_early avg i(vvddr) from=90u to=100u
meas tran row_decoder_late avg i(vvddr) from=990u to=1m
let row_decoder_na = -1e9 * row_decoder_late
let row_decoder_drift_pct = 100 * abs(row_decoder_late - row_decoder_early) / abs(row_decoder_late)
echo "row_decoder_na = $&row_decoder_na"
echo "row_decoder_drift_pct = $&row_decoder_drift_pct"
meas tran wl_driver_early avg i(vvddl) from=90u to=100u
meas tran wl_driver_late avg i(vvddl) from=990u to=1m
let wl_driver_na = -1e9 * wl_driver_late
let wl_driver_drift_pct = 100 * abs(wl_driver_late - wl_driver_early) / abs(wl_driver_late)
echo "wl_driver_na = $&wl_driver_na"
echo "wl_driver_drift_pct = $&wl_driver_drift_pct"
meas tran trim_delay_early avg i(vvddt) from=90u to=100u
meas tran trim_delay_late avg i(vvddt) from=990u to=1m
let trim_delay_na = -1e9 * trim_delay_late
let trim_delay_drift_pct = 100 * abs(trim_delay_late - trim_delay_early) / abs(trim_delay_late)
echo "trim_delay_na = $&trim_delay_na"
echo "trim_delay_drift_pct = $&trim_delay_drift_pct"
meas tran replica_early avg i(vvddp) from=90u to=100u
meas tran replica_late avg i(vvddp) from=990u to=1m
let replica_na = -1e9 * replica_late
let replica_drift_pct = 100 * abs(replica_late - replica_early) / abs(replica_late)
echo "replica_na = $&replica_na"
echo "replica_drift_pct = $&replica_drift_pct"
meas tran sense_early avg i(vvdds) from=90u to=100u
meas tran sense_late avg i(vvdds) from=990u to=1m
let sense_na = -1e9 * sense_late
let sense_drift_pct = 100 * abs(sense_late - sense_early) / abs(sense_late)
echo "sense_na = $&sense_na"
echo "sense_drift_pct = $&sense_drift_pct"
meas tran precharge_early avg i(vvddpc) from=90u to=100u
meas tran precharge_late avg i(vvddpc) from=990u to=1m
let precharge_na = -1e9 * precharge_late
let precharge_drift_pct = 100 * abs(precharge_late - precharge_early) / abs(precharge_late)
echo "precharge_na = $&precharge_na"
echo "precharge_drift_pct = $&precharge_drift_pct"
meas tran cells_early avg i(vvdda) from=90u to=100u
meas tran cells_late avg i(vvdda) from=990u to=1m
let cells_na = -1e9 * cells_late
let cells_drift_pct = 100 * abs(cells_late - cells_early) / abs(cells_late)
echo "cells_na = $&cells_na"
echo "cells_drift_pct = $&cells_drift_pct"
meas tran array_bias_early avg i(vvddb) from=90u to=100u
meas tran array_bias_late avg i(vvddb) from=990u to=1m
let array_bias_na = -1e9 * array_bias_late
let array_bias_drift_pct = 100 * abs(array_bias_late - array_bias_early) / abs(array_bias_late)
echo "array_bias_na = $&array_bias_na"
echo "array_bias_drift_pct = $&array_bias_drift_pct"

* current through VSSA, which carries the whole array's leakage
meas tran vssa_current_late avg i(vvssb) from=990u to=1m
let vssa_current_na = 1e9 * vssa_current_late
let cell_na = vssa_current_na / 272
echo "vssa_current_na = $&vssa_current_na"
echo "cell_na = $&cell_na"
meas tran vssa_early find v(vssa) at=100u
meas tran vssa_late find v(vssa) at=1m
let vssa_standby_mv = 1000 * vssa_late
let vssa_drift_mv = 1000 * abs(vssa_late - vssa_early)
echo "vssa_standby_mv = $&vssa_standby_mv"
echo "vssa_drift_mv = $&vssa_drift_mv"

* total of every supply of the macro
let total_na = -1e9 * (control_late + row_decoder_late + wl_driver_late + trim_delay_late + replica_late + sense_late + precharge_late + cells_late + array_bias_late)
let total_per_bit_na = total_na / 256
echo "total_na = $&total_na"
echo "total_per_bit_na = $&total_per_bit_na"

* data outputs and ACT low in standby
meas tran dr_max max v(dr1) from=100u to=1m
let dr_standby_mv = 1000 * dr_max
echo "dr_standby_mv = $&dr_standby_mv"
meas tran act_late find v(act) at=1m
let act_standby_mv = 1000 * act_late
echo "act_standby_mv = $&act_standby_mv"
.endc

.end
