Boost references missed their preset at ss
==========================================

The boost references and the leg drain were first returned to the preset level between pulses by nMOS switches alone.
At ss the preset sits near 1.15 V, which an nMOS with its gate at 1.71 V cannot pass, so the UP reference floated and its output leaked about 2 uA into ``vint`` before the knee.
The pump bench at ss (schematic) read the UP base current 3.5 % above DN, with a match figure of 3.8 % and a base error of 8.5 % at 10.5 uA.

Each preset switch is now a transmission gate, with a pMOS half driven by ``busy``.
The same bench then read a match figure of 2.0 % and a base error of 7.1 % at ss.
