Band 15 short of 1000 MHz at ss, 1.71 V, -40 C
===============================================

With the vco bench fed through the bias leaf, as the core feeds the ring, band 15 at the top
of the window read 999.8 MHz at ss, 1.71 V, -40 C with high passives and 9.5 uA into the
leaf (row ``vco_high_cold``, ``signoff sim`` on the schematic, build/vco-miss-ss). The loop
runs the ring at a looser tolerance and with the divider as its load, where it reads lower
still (see below), so no control voltage reached N.f = 25.0 in band 15.

Cause
-----

Three losses add up at that crossing, each found in DC runs and scratch transients of the
bench's own deck on the ss header at -40 C (build/scratch/vtoi and build/scratch/try):

* The bias leaf copies 9.262 uA into the VCO for 9.5 uA in, 2.5 % low, because the drain of
  its nMOS copy sits at 0.405 V against 0.80 V on the diode. Longer or wider leaf devices
  still left 1.7 to 2.0 % there, and low-Vt pMOS in the leaf put the copy up to 5.5 % high
  at the other corners, so the leaf stays as it is and the VCO's range carries the loss.
* The V-to-I follower ran out of drain headroom. Its low-Vt pMOS diode (10/1) needs 0.836 V
  of Vsg there, so the follower's drain sat at 0.875 V and the V-to-I gain fell 10 % under
  its mid-window value at 1.09 V and 50 % at 1.19 V.
* The DAC legs run in triode, with ``vbp`` near 0.19 V in band 15, so the 33 mV across the
  enable switch (4 um) came off their 0.16 V.

Fix
---

* The V-to-I mirror (M3 and M4) goes from 10/1 to 40/1, four fingers. Its gain now holds
  within 10 % of mid-window up to 1.20 V at the crossing. Because M3's drain now sits lower
  than M4's, the mirror copies 5 to 10 % more at every corner, and Kvco/f rises by up to
  6.8 %.
* The enable switch (M5) goes from 4 to 6 um, three fingers, and drops 23 mV there. At 8 um
  the drift at ss rose to 2.73 %, so we kept 6 um.

vco bench, ``signoff sim`` on the schematic, before (build/vco-miss-ss, build/vco-base-tt and
build/vco-base-ff) and after (build/vco-fix-tt, -ss and -ff):

====================  ================  ================  ================
figure                tt                ss                ff
====================  ================  ================  ================
``fmax_cold_mhz``     1178 to 1255      999.8 to 1055     1299 to 1402
``fmax_mhz``          1154 to 1231      1036 to 1098      1299 to 1402
``fmin_mhz``          607.8 to 630.4    614.2 to 635.9    609.2 to 633.6
``overlap_pct``       150.4 to 152.7    116.3 to 122.0    179.8 to 181.6
``temp_drift_pct``    0.29 to 0.03      2.17 to 2.64      1.94 to 1.37
Kvco/f (/V)           0.207-0.222 to    0.140-0.158 to    0.269-0.296 to
                      0.208-0.232       0.142-0.169       0.281-0.308
====================  ================  ================  ================

Every vco row is met at the three corners. The model bench at ss (``signoff sim``,
build/model-fix-ss) meets ``lock_time`` (20.75 us), ``pm_base`` (66.55 deg), ``pm_boost``
(47.79 deg), ``bw_base`` (0.761 MHz), ``bw_boost`` (0.979 MHz), ``jitter`` (26.78 ps,
estimate), ``lor_flag`` (2.108 periods) and ``lor_hold`` (0.00013 %). The spur row stays
missed (-31.29 dBc, see the pending list).

The loop bench's open-loop runs, at its reltol of 1e-3 and 50 ps step with the divider and
mux as loads, read band 15 at the crossing 1.6 % under the vco bench's deck: 985.2 MHz at the
middle tap and 1037.5 MHz at 1.25 V, so 1000 MHz lies near 0.94 V (build/loop-ss-cold).
With the V-to-I mirror alone the vco bench read 1012 MHz at the top (build/vco-opt1-ss),
which leaves nothing in the loop.

In the loop
-----------

``make loop-ss-cold`` runs the two-run loop bench at the crossing with 9.5 uA into the bias
leaf, at N.f = 25.0 in band 15 (schematic blocks with the extracted ``pdvc_pump``,
build/loop-ss-cold, recorded in ``doc/loop_ss_cold.txt``). It locks:

* The settling run (stand-in VCO and divider fitted at the crossing, every other block on
  transistors) starts 6.69 % low, boosts on 19 comparisons with a longest pulse of 12.26 ns,
  and reads locked with ``vint`` at 0.944 V, 0.63 mV/us of slope and a final error of
  0.83 ns.
* The ten cycles on transistors count 25 VCO periods in every divided period and take the
  2.01 ns step down to 0.90 ns.
* ``agree`` reads 4.74 %, and ``lock_tt``, ``lock_all``, ``power`` and ``agree`` are met.

At the sign-off corners the loop bench (``signoff sim``, the same blocks) still locks on the
mended VCO: band 9 at ratio 25 at tt, band 7 at ratio 22 at ss and band 2 at ratio 20 at ff,
with ``agree`` at 3.21, 12.51 and 3.08 % and ``power`` at 5.87 mW at tt (build/loop-fix-tt,
-ss and -ff). At ff the settling run, at N.f = 19.9, saw one ``wide`` flag in its settled
window; no row reads it. The model bench meets every row but the spur at tt and ff as well
(build/model-fix-tt and -ff): ``pm_boost`` 46.55 and 44.31 deg, ``bw_base`` 0.864 and
0.909 MHz, ``lock_time`` 17.25 and 17.5 us, ``jitter`` 30.38 and 29.39 ps (estimates).
