The settling run's fixed cap turned back the degenerated V-to-I reference
=========================================================================

Band 8 at 0.85 V moved 4.2 % from -40 to 125 C at ff, against the 3 % of the own row
``vco_drift``. The second form we tried degenerates the V-to-I reference as well as the
fixed one (VCO drift over temperature, Change). It met the row at every corner on the vco
bench, and the loop at ff locked with ``agree`` well inside its limit, but the settling run
at tt no longer read locked, so we took the change back in be166ff. The VCO was not at
fault. The settling run's fixed cap of 280 cycles was too short for the slower ``vint``
tail of the band the fit then chose.

The loop with the fixed cap
---------------------------

These runs are ``signoff sim signoff/waspclk.toml loop`` on this form, with the extracted
``pdvc_pump`` and the settling run's stand-in before its edges were events:

* At ff the settling run read locked. It chose band 7, started 7.33 % low, settled in
  0.33 us and ended with a final error of 0.006 ns, a drift of 33 ps and ``vint`` moving
  0.27 mV/us. ``agree`` read 4.99 %, against 22.13 % in the clean-clone CI run.
* At ss the settling run locked on band 11, as in the clean-clone CI run, and ``agree``
  read 13.19 % against 3.70 %.
* At tt the fit chose band 11 for the settling run in place of band 7. The run started
  6.56 % low and boosted on 8 comparisons, and its phase errors came inside the window after
  1.04 us, but at the end of its 280 cycles ``vint`` still moved 1.87 mV/us and the mean
  error drifted by 123 ps, against 1 mV/us and 80 ps. The lock decision therefore read
  unlocked, and ``lock_tt`` and ``lock_all`` missed. ``agree`` read 6.32 % and the ten
  cycles were right in count and sign.

In the clean-clone CI run the same settling run at tt, on band 7, read 0.93 mV/us at its
end, so the lock decision there also held with little margin.

The model bench on this form (``signoff sim`` at tt, ss and ff) met every row it met
before. The spur read -27.19, -29.78 and -24.25 dBc, still missed, and ``bw_base`` at ss fell
from 0.760 to 0.720 MHz, 0.02 MHz over its row. Its own drift measure, through the bias leaf
in place of the vco bench's ideal 10 uA, read 0.39, 2.20 and 2.05 %.

Fix
---

The settling run's divided edges are now XSPICE events (``d_osc`` and a counted divider),
and its cycle cap comes from the corner's slowest closed-loop pole at the curve's Kvco, so
the run goes on until the lock decision has held at two checks in a row. We brought the
form back on that run, and the loop bench locked at every corner:

==================================  ===============  ===============  ===============
figure                              tt               ss               ff
==================================  ===============  ===============  ===============
band of the settling run            11               11               7
start                               -6.55 %          -4.94 %          -7.33 %
boosted comparisons                 8                9                5
cycle cap                           463              445              481
cycles run after closure            340              420              280
``settle_locked``                   1                1                1
``settle_us``                       1.037 us         1.334 us         0.331 us
divided edges, DN pulses            347, 347         427, 427         287, 287
``vint`` slope at the end           0.58 mV/us       0.56 mV/us       0.29 mV/us
final error, drift                  0.19 ns, 11 ps   0.29 ns, 2 ps    -0.05 ns, 40 ps
``wide`` rises in the window        6                0                3
settling run CPU, time points       631 s, 44524     596 s, 52559     694 s, 41137
loop bench CPU                      1291 s           1079 s           1348 s
``agree`` (at most 20 %)            6.32 %           3.85 %           4.31 %
==================================  ===============  ===============  ===============

Each column is one ``signoff sim signoff/waspclk.toml loop --corner CORNER`` on this form
(schematic blocks, extracted ``pdvc_pump``), run one corner at a time on a shared machine.
``lock_tt`` and ``lock_all`` were met at every corner. The cap and the cycles run are
counted from closure, and the run stopped at its second locked check in a row, short of
the cap at every corner (420 of 445 at ss).

At tt the settling run needed 340 cycles, 60 more than the old cap allowed, on the same
band 11 as the run that failed. The ``wide`` flag rose 6 times in the settled window at tt
and 3 times at ff. The count is new with the event-driven run, so the earlier VCO has no
figure to compare, and the locked pulses' margin against the PFD's timers stays open in the
design review (D4).
