Mux bench request before the bypass had started
===============================================

To shorten the mux bench we moved every event 25 ns earlier, the first request for the
PLL included, and started the pulse count at 35 ns. At tt the output follows the
reference from 15.8 ns, but at ss its first rising edge from the operating point comes at
65.8 ns, so the first request at 58.3 ns reached a mux that had not yet started its bypass. The
figures still passed, and only the count of output rises (50 against 51 expected) showed
that the case had changed.

The first request is back at 83.3 ns and the count starts at 60 ns again. The bench is
now shortened only inside the first stretch on the PLL, which is steady from 131 ns, and
every event after it moves by 25 ns so that it keeps its phase to both clocks. Its output
rises at tt, ss and ff match those of the longer bench in the last clean-clone CI run one
for one, within 1.1 ps, once the 25 removed PLL periods are left out.
