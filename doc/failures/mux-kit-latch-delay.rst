Kit latch too slow for the PLL's low phase
==========================================

The PLL side of ``clkmux`` held its enable in a kit ``dlxtn_1`` latch, open while
``clk_pll`` is low, in front of the ``nand2_2`` that gates the PLL clock. The enable must
settle inside the 450 to 550 ps low phase of a 1000 MHz clock. With the kit cells taken from
their own layout (junction areas and wiring, C-only extraction by signoff) the latch took
614 ps from its opening edge at ss and 711 ps at ss, 1.71 V, -40 C, so ``pll_on`` rose
116 to 158 ps after the next rising edge and the NAND cut that high phase. The mux bench read
463 ps at tt, 348 ps at ss and 229 ps at ss, -40 C (runs ``build/try-mux-*``). The benches had
simulated the kit cells from the kit's SPICE netlist, which has neither, and the latch took
390 ps at ss there, so the bench read 496 ps.

Every bench now simulates the kit cells from their extracted layout, and the mux bench prints
the time from each enable's change to its clock's next rising edge. The PLL-side latch is now
drawn in transistors, a clocked inverter into an inverter with a clocked keeper, two gate
delays from the falling edge. At tt, ss and ff and at -40 and 125 C at each, the shortest
pulse is 417.8 to 497.9 ps and ``pll_on`` settles 330 to 480 ps before the rising edge
(run ``build/fix-mux-all``, schematic). The reference side keeps its kit latch, which has
12.5 ns to settle at 40 MHz and settles 11.6 ns ahead.
