* precharge
.subckt precharge BL BLB PCHB VDD
XPBL BL PCHB VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ restores 15 fF from 0 V in under 0.5 ns at ss cold, small to limit the turn-off kick
XPBLB BLB PCHB VDD VDD sg13_lv_pmos w=0.8u l=0.18u ad=0.272p as=0.272p pd=2.28u ps=2.28u $ same as XPBL, keeps the pair balanced
XPEQ BL PCHB BLB VDD sg13_lv_pmos w=0.5u l=0.18u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ equalizer, removes the residual split the pull-ups leave
.ends
