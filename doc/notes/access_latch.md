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

## A reset request that outlives its write

The latch reset of a write used to come from WEND, the end of the FB trail, and was held until
the write timer had reset, which itself waited for ACC and WRW to fall. At ss, 1.08 V, 85 C RSTB
came back 11.43 ns after its own edge, after the next edge's set pulse had ended, so ACC fell with
that pulse and the next write raised no word line (Write loop, Lost writes at ss, 1.08 V, 85 C).

RSTB is now an AND-OR-invert of SAE and of TEND with WD. TEND rises at the end of the write pulse
and WD falls one gate after ACCB rises, so the request ends by itself once the latch has flipped,
whatever the timer is doing. At ss, 1.08 V, 85 C, ACC is below 0.33 V and ACCB at VDD when RSTB
returns (hand run fine_ssh). A TEND that is still high at the next edge cannot reset that access
until its WD rises, about 2 ns after the edge, and the timer is back 1.33 ns before the edge
anyway. SAE still resets the latch on a read through its own NMOS, as before.
