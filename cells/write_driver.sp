* write_driver
.subckt write_driver BLB WEN DATA VSS
XNEN BLB WEN MID VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.204p pd=3.08u ps=1.54u $ pulls BLB and Q2 below the inv2 trip through N3 within the 1 ns pulse at ss cold
XNDATA MID DATA VSS VSS sg13_lv_nmos w=1.2u l=0.13u ad=0.204p as=0.408p pd=1.54u ps=3.08u $ same width as XNEN, shares its diffusion
.ends
