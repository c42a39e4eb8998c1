* array_bias
.subckt array_bias ACT VSSA VDD VSS

* footer, on through an access
* The footer's own leakage carries about a third of VSSA's current at ff hot, so it is no wider
* than the wake needs. A narrower footer lets VSSA settle higher there, where the cells leak most.
XFOOTER VSSA ACT VSS VSS sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ about 14 mV of drop in a read of 16 cells at ff hot

* clamp gate, two PMOS thresholds below VDD
* The clamp's gate leaks about 4 nA for each square micron with VDD across it. Two diodes hold the
* gate near 0.8 V at ff hot, where it leaks under a tenth of that, and the long channel's low
* threshold keeps the clamp on at cold.
XCLAMPG1 clampg_1 clampg_1 VDD VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ long, so that the gate current sets a low level
XCLAMPG2 CLAMPG CLAMPG clampg_1 VDD sg13_lv_pmos w=0.15u l=5u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ second diode

* standby clamp
* The clamp is one long channel held on, so it acts as a resistor. VSSA settles at the array's
* leakage times that resistance, which is high at ff hot and close to VSS at cold. A diode clamp
* does the opposite, because its threshold rises at cold as fast as the leakage falls. One device
* and not a series stack, because the stack's inner nodes stopped ngspice on its time step at ss
* cold.
XCLAMP VSSA CLAMPG VSS VSS sg13_lv_nmos w=0.15u l=140u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width for the least gate area for the resistance
.ends array_bias
