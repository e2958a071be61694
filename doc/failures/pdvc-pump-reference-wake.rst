Idle boost references leaked charge at every pulse
==================================================

Between pulses both steering switches were open, so the boost reference diodes carried no current and their gates drifted towards the supply, while the leg drain fell to ground.
Closing a switch at the start of a pulse shared the two nodes, and the DN chain passed 5 to 6 uA of boost into ``vint`` for the first 5 ns of every DN pulse.
A 1 uA keep-alive sink on each reference stopped the drift, but its mirrored current flowed into the buffer node and gave 13 to 17 uA of boost 2 ns into every pulse.
After a long pulse the references also kept their full-current level for tens of nanoseconds, so a pulse 13.5 ns later started with 7.6 uA of boost.

Between pulses the two pMOS references, the leg drain and the nMOS boost gate are now tied to preset levels of about 0.25 uA, made by eight-unit diodes at 2 uA.
Nothing creeps, no charge is shared when a steering switch closes, and the references start each pulse just under threshold, so they still slew in time.
The scratch transient with a long DN pulse before an UP pulse at tt (schematic) then read 1.8 uA of UP boost and none on DN 2 ns into the pulse.
