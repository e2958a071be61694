Charge sweep at a loose tolerance
=================================

To save CPU we ran the model bench's charge sweep at reltol 1e-3 in place of the blocks'
1e-4. At tt it took 239 s in place of 431 s and the gains moved by under 1 %, but the
spur estimate at ss rose from -39.2 to -27.3 dBc, and the other two control voltages by
12 to 16 dB. The spur is read from the small-error charges of the table, and the looser
tolerance leaves errors in them that the sweep's own figures do not show.

The sweep is back at 1e-4. The model bench's CPU is listed as open instead.
