Metal2 flush with the end of a column strap
===========================================

When the pump half's column straps were shortened to 1 um of via1 at the end of each
column, and the via was stopped 0.1 um short of that end, one short column gave two m2.5
errors in the KLayout deck and eight met2.5 errors in Magic's full rules. The metal2 strap
ended flush with the via on the side away from its track, and Magic spaces the cuts of a
via1 area by the area's length, so the last cut came out without its end enclosure.

The first and second metal of a strap now reach 0.1 um past the via at both ends. The half
passed both DRC decks with this, and so did two copies of the script with eight sizes or
unit counts changed by a few units in each.
