Rows too far from a tap
=======================

With only the p+ ring round the nfet rows and the n+ ring round the pfet rows, Magic's full
rules reported 206 LU.3 and 56 LU.2 errors in the pump half. Its rows are more than 100 um
long and its widest channel was over 20 um high, so the middle of a row lay more than 15 um
from the nearest tap.

A tap line of diffusion and local interconnect now runs just above and just below every
row and joins its ring. It carries no mcon, so the gate lanes in metal1 cross it freely.
The half then passed both DRC decks.
