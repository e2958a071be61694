Settling words rounded period by period
=======================================

The agreement check reads back the divider word of each settling-run period from the
stand-in's phase integral and rounded each period on its own. At ff, period 131 of the
loop bench's settling run held 27.498 stand-in cycles and the check stopped, because the
stand-in placed that divided edge half a cycle late at its 250 ps step and gave the half
cycle back in the next period.

Each period's count is now rounded together with the remainder of the period before, and
that remainder, the edge's placement error, must stay under 0.35 cycles. The runs of the
clean-clone CI read 0.15, 0.13 and 0.10 cycles at tt, ss and ff.
