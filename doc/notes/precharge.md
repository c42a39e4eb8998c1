# Precharge

## Bitlines above VDD after precharge

When PCHB rises, the channel charge and overlap of the precharge devices lift both bitlines above VDD. With 1.5 um pull-ups and a 0.8 um equalizer the lift was about 110 mV at tt_1p20V_25C (column bench, schematic). The lift is common to both bitlines, so the sense amplifier sees it only as a higher common mode. The pull-ups were cut to 0.8 um and the equalizer to 0.5 um, which brings the lift down to about 78 mV at the same corner and 69 mV at ss_1p08V_m40C. Restore after a full discharge of BLB still takes 0.38 ns at ss_1p08V_m40C, within the 1.0 ns that is allowed.
