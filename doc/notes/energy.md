# Energy by block

The block_leakage bench powers every block from its own supply, so it also gives each block's
share of an access. It writes word 5 at 20 ns and reads it at 30 ns, and integrates each supply
over the two 10 ns cycles. The write stores the value that word 5 already holds, so no cell flips
in it. The table comes from signoff sim of that bench at tt_1p20V_25C (run build/int/blocks_tt,
schematic blocks with the drawn column's wire loads as capacitors). The kit input buffers are not
counted.

| block | write, pJ | read, pJ |
|---|---|---|
| control (registers, decode, timers, SAE and PCHB buffers) | 1.238 | 0.906 |
| 16 sense amplifiers with their latches and Q drivers | 0.014 | 1.018 |
| 16 precharge and write drivers | 0.502 | 0.372 |
| 16 row drivers, with the cells' VDDW | 0.546 | 0.179 |
| row decoder | 0.054 | 0.000 |
| replica | 0.024 | 0.063 |
| trim delay | 0.000 | 0.019 |
| cells on their own VDD | 0.133 | 0.002 |
| array bias | 0.001 | 0.001 |
| total | 2.512 | 2.560 |

The energy bench, which reads a word that changes every Q and writes one that flips every cell,
gives 2.84 pJ for a read and 1.78 pJ for a write on the extracted column (signoff sim, run
build/int/energy), against the limit of 2.5 pJ for each. On the schematic column with its 8 fF
bitline estimate the read took 2.36 pJ. The sense amplifiers with their Q drivers and the control
take three quarters of a read. The drawn column adds 71 fF of SAE wire and 32 fF of PCHB wire over
the 16 columns, both driven from control, and bitlines of 18.9 fF that the precharge restores. No
attempt to cut the read energy on the drawn column has been made yet.

The replica word line now carries the wire estimate of a drawn replica column (about 50 fF, replica
note), which its driver charges on every read, about 0.07 pJ at 1.2 V. The energy bench of this cut
gives 3.05 pJ for a read and 1.87 pJ for a write (signoff sim at tt_1p20V_25C, extracted column,
run energy_final), against 2.97 and 1.84 pJ in the CI run of ae08158. This is not an attempt on
the read energy.
