ISF fit too coarse for the ff corner
====================================

The phase noise estimate refused its own kicks at ff (band 5 at 0.85 V, schematic) because the half-charge kicks on the internal node missed the ISF fit by 10.1 % of its peak, against a 10 % limit.
The kicks were linear.
A half kick lay within 3.5 % of the straight line through the two full kicks on either side of its phase, and the 2 fC kick is 1.9 % of the node's q_max there, no larger a share than at tt.
Settling the phase over 2 to 5 periods gave the same shifts to within 0.1 % of the peak.
The fault was the fit itself.
At ff in a low band the ring's edges are short against its period, so the ISF has steep flanks, and four harmonics missed the full kicks by up to 15 % of the peak.
The half kicks, compared with that fit, carried its error.

The ISF is now fitted with seven harmonics.
To keep the fit well determined, there are 30 kicks of each node type in place of 24, spaced 8.38 periods apart with 3 settled periods, so the transient keeps its length.
The same ff case then reads 4.9 % on the internal node and 3.9 % on the output node, with fit residuals of 2.1 % and 1.6 %.
