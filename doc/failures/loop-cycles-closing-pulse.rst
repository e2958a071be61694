Ten-cycle run pumped before its first comparison at ff
======================================================

At ff the ten-cycle run's first period came out 0.46 % slow, although the run with the pump
held off had set its start within 0.05 %. At ff the PFD pairs each divided edge with the
reference edge after it, so the reference sat 2.27 ns behind every divided edge, before
closure as well as at the first pumped comparison. The logic raises ``pump_en``, and the
pump sees it about 1.4 ns after a divided edge, which is inside the DN pulse of that edge.
The pump delivered the rest of that pulse, ``vctrl`` fell by 40 mV within 2 ns, and the
period that ends at the first pumped comparison ran slow (recorded ``make loop-settle-ff``
run, schematic). At tt and ss the pairing gives UP pulses, which end at the divided edge
before ``pump_en`` rises.

The reference now holds an error of 0.3 ns with the pairing's sign up to the divided edge
before closure and steps by the rest of the 2 ns at the first pumped comparison, so that
comparison is the first one pumped at any corner. The start correction moves the divided
edges before closure too, and the bench allows for that shift from the held run's error.
The bench prints the held error as ``cycles_held_error_ns``. In the loop bench at ff
(``signoff sim``, schematic) ``vctrl`` now stays within 0.3 mV as ``pump_en`` rises, the held
error reads -0.19 ns and the step -1.91 ns, and the first-cycle error is -0.12 %. The periods
before closure already ran 0.05 to 0.11 % slow in that run, so what is left is the start
correction's own error, not the pump.
