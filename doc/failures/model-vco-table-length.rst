Shorter VCO table runs moved the loss-of-reference case
=======================================================

To save CPU we measured each point of the model bench's VCO table over four cycles in place of eight.
The frequencies moved by 1.3e-4 or less at tt, and band 8 at 0.85 V moved by 1.8e-5 at ff.
Every block and loop figure stayed within its resolution, but at ff the loss-of-reference excursion went from 2.67 to 3.36 % and the drift from 1.19 to 1.51 % (model bench, schematic).
The case takes its N.f from the table frequency of its band to one code of the 16-bit fraction, so the shorter runs moved it from fraction 6199 to 6227.
We ran the model on one ff parameter file at fractions 6180 to 6240 of N.f 24 and read an excursion of 2.66 to 3.36 % and a drift of 1.18 to 1.51 %.
The figures follow the fraction's last codes, not the table.

The table keeps eight cycles.
It can be shortened once the loss-of-reference case no longer depends on the exact fraction, for example by taking the worst of several fractions near the chosen one.
