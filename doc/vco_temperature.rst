VCO drift over temperature
==========================

The band search fixes a band once, so the frequency at a fixed band and ``vctrl`` must stay
inside the band's window from -40 to 125 C. The own row ``vco_drift`` holds band 8 at
0.85 V to a change of at most 3 % over that span at each corner's process and supply.

Bias of the ring
----------------

The ring's tail current is four times the current of the replica diode (``vbp``), and that
current is the DAC's output. The DAC has two parts:

* fixed legs gated from the ``ibias`` diode, whose source sits on R2, so the legs run at a
  higher overdrive than the diode and their current falls as the mobility falls,
* V-to-I legs gated from their own diode (``nv``), whose source sits on R3 and which takes
  the current of the native follower and R1, (``vctrl`` - Vgs) / R1.

Each band bit switches one fixed leg and one V-to-I leg of the same binary weight, and the
base legs of both parts are always on.

Cause
-----

We changed one suspect at a time at ff, band 8 and 0.85 V, in scratch runs outside the
project on the schematic's netlist with the ff header of the clean-clone CI run of b9e8c90,
before R3 was added:

===============================================  ===========  ===========  ======
run                                              -40 C        125 C        drift
===============================================  ===========  ===========  ======
as drawn                                         976.85 MHz   1017.64 MHz  4.18 %
R2 as an ideal 10.41 kOhm without temperature    987.09 MHz   1004.64 MHz  1.78 %
coefficient
DAC replaced by an ideal 127.8 uA                976.88 MHz   1050.82 MHz  7.57 %
V-to-I legs disconnected                         676.69 MHz   689.34 MHz   1.87 %
===============================================  ===========  ===========  ======

The ring itself, at a fixed DAC current, runs 7.6 % faster at 125 C. The replica's Vsg
falls from 1.437 to 1.236 V over the span, and the swing with it. At 110 and 150 uA the same
run reads 9.7 and 5.3 %, so the ring's own drift shrinks as its current density rises.

The DAC current fell by only 4.9 % (127.8 to 121.5 uA) against that. Its fixed legs fell
by 15 %, but the V-to-I reference rose by 8.9 % (11.27 to 12.27 uA), because the native
follower's Vgs drops from 0.207 to 0.102 V, and R2's own rise of 9 % took back part of the
degeneration.

Holding ``vbp`` at its -40 C level with the tail fed from an ideal source gave no output
edges at 125 C, so the swing must keep tracking the replica and the cure belongs in the
current.

We did not use xhigh_po for R2. In a scratch DC run it read 31.54 kOhm at -40 and 27 C and
31.51 kOhm at 125 C, although its model card gives the body -1.47e-3/K. The body is an
expression resistor, which likely keeps ngspice from applying that coefficient, so a cure
that passes in simulation could hide a large drift of the other sign. An ideal R2 with
-1e-3/K read -5.9 % at tt.

Change
------

The fixed legs are made to fall faster and the V-to-I legs to stop rising:

=============================  ==============================  ==============================
device                         before                          after
=============================  ==============================  ==============================
R2, high_po W 1 um             L 36 um                         L 40 um
fixed unit leg (M7, and M6,    0.485 um                        0.47 um
M9, M11, M13 in proportion)
R3, high_po W 1 um, in the     none                            L 12 um
source of the ``nv`` diode
V-to-I legs M40 to M44         4.72, 0.848, 1.696, 3.392,      2.596, 0.466, 0.932, 1.864,
                               3.392 um                        1.864 um
=============================  ==============================  ==============================

R3 degenerates the V-to-I reference as R2 does the fixed one, so the V-to-I legs' gain
falls with temperature while the follower's current rises. It also raises that gain, so the
V-to-I legs are cut to 0.55 of their width to keep Kvco, and the fixed unit is trimmed to
keep band 8 at its frequency. An earlier form that cut every leg alike met the row but
lowered Kvco by 13 to 15 % (failure note on the DAC legs).

Results
-------

These results are of the VCO before its V-to-I mirror and enable switch were widened (failure
note on band 15 short of 1000 MHz at ss, 1.71 V, -40 C). The datasheet gives the figures of
the present VCO.

The vco bench rows below come from ``signoff sim signoff/waspclk.toml vco`` on the
schematic at each corner, against the clean-clone CI run of be166ff, which has the VCO
before the change. The band 8 figures come from scratch runs on the schematic's netlist,
and the gain is band 8's change from 0.45 to 1.25 V over 0.8 V.

==================================  ================  ================  ================
figure                              tt                ss                ff
==================================  ================  ================  ================
drift, band 8 at 0.85 V (at most    1.62 to 0.74 %    2.49 to 1.26 %    4.18 to 1.12 %
3 %)
band 8 at 0.85 V, corner's own      921.51 to         870.29 to         976.85 to
temperature (scratch run)           922.61 MHz        867.08 MHz        986.70 MHz
                                    (+0.12 %)         (-0.37 %)         (+1.01 %)
band 8 gain (scratch run)           194.4 to          133.0 to          261.5 to
                                    198.3 MHz/V       127.4 MHz/V       288.4 MHz/V
                                    (+2.0 %)          (-4.2 %)          (+10.3 %)
Kvco/f over the bands               0.200-0.214 to    0.143-0.161 to    0.243-0.268 to
                                    0.203-0.219       0.138-0.156       0.265-0.292
lowest frequency (at most 800 MHz)  606.6 to 613.4    615.1 to 618.4    605.5 to 615.2
highest frequency (at least         1152 to 1159      1043 to 1038      1273 to 1304
1000 MHz)
band overlap (at least 30 %)        149.3 to 148.1    127.5 to 114.5    163.4 to 177.5
start-up without .ic                5.44 to 5.84 ns   5.47 to 7.29 ns   4.60 to 5.18 ns
==================================  ================  ================  ================

The drift now falls with temperature at tt and rises at ss and ff. The row reads only the
two ends, and the curve is not straight: at ff, band 8 reads 986.7, 972.9 and 997.7 MHz at
-40, 27 and 125 C (scratch run). Band 0 at 0.85 V moves 3.5 % at ff against 7.9 % before,
and band 15 -0.8 % against 1.7 %.

R3 makes the V-to-I gain depend on the nMOS corner, so Kvco spreads wider over the
corners: 4 % lower at ss and 10 % higher at ff.

The VCO fault (``make fault-vco``) still fails ``vco_overlap`` at every corner on this
form, with the overlap at -253, -227.4 and -278.5 % at tt, ss and ff.

In the loop
-----------

The loop bench (``signoff sim``, schematic blocks with the extracted ``pdvc_pump``) locks
on this VCO at tt, ss and ff, with ``agree`` at 6.32, 3.85 and 4.31 % (failure note on the
degenerated reference, Fix). The model bench at tt (``signoff sim``, 499 s of CPU) reads
against the clean-clone CI run of be166ff:

===============  =============  ===========  ===========
row              limit          before       after
===============  =============  ===========  ===========
``pm_base``      at least 45    67.89 deg    68.11 deg
``pm_boost``     at least 30    46.48 deg    46.65 deg
``bw_base``      0.7 to 1.3     0.8436 MHz   0.8295 MHz
``bw_boost``     at most 4      1.183 MHz    1.166 MHz
``jitter``       at most 50     29.21 ps     29.71 ps
``lock_time``    at most 40     18.5 us      19 us
===============  =============  ===========  ===========

The jitter is an estimate. The model's Kvco/f at tt reads 0.207 to 0.222 /V, and the spur
is unchanged at -27.19 dBc (still missed, see the pending list).
