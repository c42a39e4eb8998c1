* trim_delay
.subckt trim_delay IN TRIM0 TRIM1 TRIM2 OUT VDD VSS

* The sense node discharges through two copies of the cell's read stack, and each TRIM bit switches
* its stage of unit loads onto the node. A unit is a fixed charge drawn at the cell's read current,
* so a step is a near-fixed share of the bitline swing. unit_w and unit_l set the step.
.param unit_w=0.72u unit_l=0.2u
* The switches of the larger stages hand over part of their units' charge late, so those units are
* drawn 10% and 15% wider.

* buffer both phases of each trim bit
XTB0N TRIMB0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTB0P TRIMB0 TRIM0 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage
XTT0N TRIMT0 TRIMB0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTT0P TRIMT0 TRIMB0 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage
XTB1N TRIMB1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTB1P TRIMB1 TRIM1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage
XTT1N TRIMT1 TRIMB1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTT1P TRIMT1 TRIMB1 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage
XTB2N TRIMB2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTB2P TRIMB2 TRIM2 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage
XTT2N TRIMT2 TRIMB2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static
XTT2P TRIMT2 TRIMB2 VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, long for leakage

* discharge the sense node at the cell's read current
* Two copies suit the drawn bitlines, whose split grows at only 0.15 to 0.3 mV/ps. With four
* copies a step was worth about 2 mV of split in the macro.
* The N2 copies take VDD on their gates. A copy of N5 that set them to the written-0 level left
* a node that creeps up for 100 us after power-up at ss cold, 0.65 V at 100 ns against 0.78 V
* settled, so code 0 took 290 ps in the first us after power-up and 230 ps once settled.
XPRE SENSE IN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ restores the node and its loads while IN is low
XREAD0 SENSE IN stack0 VSS sg13_lv_nmos w=0.15u l=0.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ copy of N4, gated like RWL
XHOLD0 stack0 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ copy of N2
XREAD1 SENSE IN stack1 VSS sg13_lv_nmos w=0.15u l=0.7u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ second copy
XHOLD1 stack1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second copy

* stage of 1 unit
XS0N SENSE TRIMT0 LOAD0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ switches the units in, as wide as they are many
XS0P SENSE TRIMB0 LOAD0 VDD sg13_lv_pmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ switches the units in, as wide as they are many
XS0U0 VSS LOAD0 VSS VSS sg13_lv_nmos w={unit_w*1} l={unit_l} ad={unit_w*1*0.34e-6} as={unit_w*1*0.34e-6} pd={2*(unit_w*1+0.34e-6)} ps={2*(unit_w*1+0.34e-6)} $ unit load

* stage of 2 units
XS1N SENSE TRIMT1 LOAD1 VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ switches the units in, as wide as they are many
XS1P SENSE TRIMB1 LOAD1 VDD sg13_lv_pmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u $ switches the units in, as wide as they are many
XS1U0 VSS LOAD1 VSS VSS sg13_lv_nmos w={unit_w*1.1} l={unit_l} ad={unit_w*1.1*0.34e-6} as={unit_w*1.1*0.34e-6} pd={2*(unit_w*1.1+0.34e-6)} ps={2*(unit_w*1.1+0.34e-6)} $ unit load
XS1U1 VSS LOAD1 VSS VSS sg13_lv_nmos w={unit_w*1.1} l={unit_l} ad={unit_w*1.1*0.34e-6} as={unit_w*1.1*0.34e-6} pd={2*(unit_w*1.1+0.34e-6)} ps={2*(unit_w*1.1+0.34e-6)} $ unit load

* stage of 4 units
XS2N SENSE TRIMT2 LOAD2 VSS sg13_lv_nmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ switches the units in, as wide as they are many
XS2P SENSE TRIMB2 LOAD2 VDD sg13_lv_pmos w=0.8u l=0.13u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ switches the units in, as wide as they are many
XS2U0 VSS LOAD2 VSS VSS sg13_lv_nmos w={unit_w*1.15} l={unit_l} ad={unit_w*1.15*0.34e-6} as={unit_w*1.15*0.34e-6} pd={2*(unit_w*1.15+0.34e-6)} ps={2*(unit_w*1.15+0.34e-6)} $ unit load
XS2U1 VSS LOAD2 VSS VSS sg13_lv_nmos w={unit_w*1.15} l={unit_l} ad={unit_w*1.15*0.34e-6} as={unit_w*1.15*0.34e-6} pd={2*(unit_w*1.15+0.34e-6)} ps={2*(unit_w*1.15+0.34e-6)} $ unit load
XS2U2 VSS LOAD2 VSS VSS sg13_lv_nmos w={unit_w*1.15} l={unit_l} ad={unit_w*1.15*0.34e-6} as={unit_w*1.15*0.34e-6} pd={2*(unit_w*1.15+0.34e-6)} ps={2*(unit_w*1.15+0.34e-6)} $ unit load
XS2U3 VSS LOAD2 VSS VSS sg13_lv_nmos w={unit_w*1.15} l={unit_l} ad={unit_w*1.15*0.34e-6} as={unit_w*1.15*0.34e-6} pd={2*(unit_w*1.15+0.34e-6)} ps={2*(unit_w*1.15+0.34e-6)} $ unit load

* detect the fall and drive the SAE gate
XOUTN OUT SENSE VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u $ on in standby, holds OUT low
XOUTP OUT SENSE VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ strong for a high trip, long because it is off in standby
.ends trim_delay
