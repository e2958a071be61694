Shorter leads move the pump bench's currents
============================================

To cut the CPU of a mismatch sample we ended each lead at 13 ns, after the 10 ns reading and the leading clock's fall, and kept the swap and rest times.
With the missing-edge, pump-off and leakage parts skipped as well, tt sample 1 took 4748 time points in place of 8739 (``signoff sim``, extracted ``pdvc_pump``).
Every reading still ended before its lead did, but the currents moved.
At tt sample 1 the DN lead at 1.25 V with 9.5 uA of bias read 97.90 uA at 2 ns in place of 97.56 uA.
``base_err_pct`` rose from 7.49 to 7.82 % (7.91 to 8.23 % at sample 2), ``i_4ns_ua`` from 108.35 to 108.64 uA, ``i_10ns_ua`` from 456.8 to 459.2 uA, and ``mismatch_pct`` fell from 2.44 to 2.31 % (2.69 to 2.20 % at sample 2).
Only the first lead of each run read the same.

Cause
-----

A lead's currents depend on the leads before it in the same run, by about 0.3 % at 2 ns, although the last of them ended 13.5 or 20 ns earlier.
The bench's figures therefore belong to its lead schedule, and a shorter schedule is a different measurement, not a cheaper one.

Fix
---

The leads keep their length and their places.
A mismatch sample skips only the parts that no row with samples reads (missing edge, pump off and leakage), so its lead figures are the same to the last digit.
