Via1 without its end enclosure
==============================

M81 (four fingers of 20.75 um) gave 10 via.5a and 5 m2.5 errors in the KLayout deck and
60 via1 enclosure errors in Magic's full rules, all at the ends of its source and drain
columns. The via1 ran the whole length of the first-metal column, and at this column
length the end cuts came out without the 0.085 um enclosure that the rules ask on two
adjacent edges. Other column lengths happened to pass.

Stopping the via short alone gave 2256 first-metal enclosure errors in Magic, since the
0.26 um via overhangs the 0.23 um column. The control half now widens each column to
0.26 um in first metal and stops the via 0.1 um short of both ends. Both DRC decks then
passed.
