Loop start's operating point lost at ff on the extracted pump
=============================================================

With the extracted ``pdvc_pump`` in the loop bench, the settling run at ff (-40 C) stopped
at its first time point with "Too many iterations without convergence". Its operating point
had failed gmin stepping and source stepping, and ngspice's transient fallback had ended
with ``vctrl`` at 0.11 V, not the 0.59 V that the filter's ``.ic`` asks for. The schematic
pump had passed by source stepping. The same deck with ``.option itl1=1000`` (1000 Newton
iterations in place of 100 for each operating-point step) converged by true gmin stepping
with ``vctrl`` at 0.589 V. It ran as a 3 ns batch run of the failing deck, and the option
then went into every loop deck. The ff settling run then settled in 0.85 us.

The option holds for all the loop bench's decks. With no other change to its deck, the VCO
scan at tt then led the bench to band 7 and N 22 in place of band 10 and N 24.
