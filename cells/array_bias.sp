* array_bias
.subckt array_bias ACT VSSA VDD VSS

* footer, on through an access
XFOOTER VSSA ACT VSS VSS sg13_lv_nmos w=40u l=0.13u ad=13.6p as=13.6p pd=80.68u ps=80.68u $ 16 read currents with under 10 mV of drop at every corner; minimum length because longer NMOS leak more here

* standby clamp
* The clamp is one long channel held on by VDD, so it acts as a resistor of about 4 Mohm. VSSA
* settles at the array's leakage times that resistance, which is high at ff hot and close to VSS
* at cold. A diode clamp does the opposite, because its threshold rises at cold as fast as the
* leakage falls. One device and not a series stack, because the stack's inner nodes stopped
* ngspice on its time step at ss cold.
XCLAMP VSSA VDD VSS VSS sg13_lv_nmos w=0.15u l=140u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum width for the least gate area, and so the least gate current, for the resistance
.ends array_bias
