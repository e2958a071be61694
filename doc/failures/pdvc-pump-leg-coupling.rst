Leg gate coupled the late ramp into the boost reference
=======================================================

The leg M77 was 30/0.5, and once the clamp takes over it sits in triode with about 0.13 pF of channel under its gate.
The ramp keeps climbing toward the supply for several nanoseconds after that, and the current through the gate capacitance enters the leg drain, so the reference diode receives less than the clamp current.
In a scratch run at tt (schematic, UP lead at 1.25 V with 9.5 uA of bias) the total current read 419 uA at 8 ns, 415 uA at 10 and 12 ns and 425 uA at 20 ns, while the ramp still rose at 0.09 V/ns at 10 ns.
The 10 ns reading therefore sat in a dip, and the headroom-limited leads (UP at 1.25 V and DN at 0.45 V at 9.5 uA) read down to 396.5 uA in the pump bench's ten mismatch samples at tt (signoff sim, schematic).

The leg and its replica M76 are now 9/0.15, the same W/L with about a tenth of the gate area.
The same scratch run then read 431, 428 and 425 uA at 8, 10 and 20 ns.
The nMOS boost mirror (M89, M90 and the preset units M116) moved from L = 0.5 to 0.8 um at the same W/L, which raised DN at 0.45 V and 9.5 uA from 424 to 432 uA at 10 ns and left the DN peak at 1.25 V where it was (383 and 382 uA into ``vint``).
The same samples then read 405.7 uA at worst at 10 ns and 109.2 uA at worst at 4 ns.
