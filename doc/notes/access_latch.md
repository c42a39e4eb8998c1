# Access latch

## Lost accesses after a short set pulse

In the access bench at tt_1p20V_25C, mismatch sample 3 (schematic), the writes of cycles 0, 6 and
14 never started. The bitlines did not move, and every later read of that word returned the old
data, so codes 0, 1, 3 and 5 failed while their neighbours passed. The edge pulse SETB was low for
only about 0.25 ns. In that time ACC rose to 0.5 V and fell back, because ACCB had not yet been
pulled low through its stacked pull-down. With other draws of mismatch the latch flipped, so the
failure came and went with the sample and with small changes of timing (at first it looked tied to
the TRIM code).

The five inverters that delay CK now have long devices on the edges that set the pulse width
(NMOS 0.5 um and PMOS 0.6 um long), which makes the pulse about three times as long. The PMOS that
sets ACC is 1.0 um at minimum length instead of 0.5 um by 0.18 um.
