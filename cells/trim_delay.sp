* trim_delay
.subckt trim_delay IN TRIM0 TRIM1 TRIM2 OUT VDD VSS

* unit_w sets the unit step. Each stage is loaded by a whole number of dummy inverter
* gates of this width, so a change moves all seven units together.
.param unit_w=0.45u

* buffer both phases of each trim bit
* Both pass-gate phases come from local inverters with the same load, so the edge kick
* through the pass gates is equal on the bypass and the delayed path.
XTB0N TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTB0P TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair
XTT0N TRIMT0 TRIMB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTT0P TRIMT0 TRIMB0 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair
XTB1N TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTB1P TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair
XTT1N TRIMT1 TRIMB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTT1P TRIMT1 TRIMB1 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair
XTB2N TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTB2P TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair
XTT2N TRIMT2 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, off half of each pair
XTT2P TRIMT2 TRIMB2 VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, off half of each pair

* stage of 1 unit
XS0BN B0 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as delayed path, off in standby
XS0BP B0 IN VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same as delayed path
XS0DN D0 IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the unit loads, off in standby
XS0DP D0 IN VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the unit loads
XS0C1N VSS D0 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS0C1P VDD D0 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS0TBN B0 TRIMB0 M0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS0TBP B0 TRIMT0 M0 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS0TDN D0 TRIMT0 M0 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate
XS0TDP D0 TRIMB0 M0 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate

* stage of 2 units
XS1BN B1 M0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as delayed path, off in standby
XS1BP B1 M0 VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as delayed path, wider for the rising edge
XS1DN D1 M0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the unit loads, off in standby
XS1DP D1 M0 VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ drives the unit loads, wider for the rising edge
XS1C1N VSS D1 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS1C1P VDD D1 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS1C2N VSS D1 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS1C2P VDD D1 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS1TBN B1 TRIMB1 M1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS1TBP B1 TRIMT1 M1 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS1TDN D1 TRIMT1 M1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate
XS1TDP D1 TRIMB1 M1 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate

* stage of 4 units
XS2BN B2 M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as delayed path, off in standby
XS2BP B2 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ same as delayed path
XS2DN D2 M1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ drives the unit loads, off in standby
XS2DP D2 M1 VDD VDD sg13_lv_pmos w=0.6u l=0.18u ad=0.204p as=0.204p pd=1.88u ps=1.88u $ drives the unit loads
XS2C1N VSS D2 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C1P VDD D2 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C2N VSS D2 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C2P VDD D2 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C3N VSS D2 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C3P VDD D2 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C4N VSS D2 VSS VSS sg13_lv_nmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2C4P VDD D2 VDD VDD sg13_lv_pmos w={unit_w} l=0.13u ad={unit_w*0.34e-6} as={unit_w*0.34e-6} pd={2*(unit_w+0.34e-6)} ps={2*(unit_w+0.34e-6)} $ unit load
XS2TBN B2 TRIMB2 M2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS2TBP B2 TRIMT2 M2 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ bypass gate
XS2TDN D2 TRIMT2 M2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate
XS2TDP D2 TRIMB2 M2 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delayed-path gate

* restore polarity and drive the SAE gate
XON OUT M2 VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ drives SAE gating
XOP OUT M2 VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ off in standby
.ends trim_delay
