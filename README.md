# waspclk

waspclk is a fractional-N charge-pump PLL IP for SKY130, the general clock generator of a
mixed-signal SoC. It multiplies a 40 MHz crystal reference by N.f = 20.0 to 25.0 with a
16-bit fraction (steps of 610 Hz) to give 800 to 1000 MHz, from 1.8 V within 5 % over
-40 to 125 °C. A three-stage differential ring VCO with a 4-bit band DAC is locked by a
tristate PFD and a cascoded charge pump. A phase difference-to-voltage converter (PDVC)
raises the pump current from 100 uA to 400 uA while PFD pulses are long, so the loop
acquires fast and stays linear once locked. A MASH 1-1-1 modulator in SystemVerilog sets
the multi-modulus divider, and a glitch-free mux moves the output from the reference
bypass to the PLL.

## Block diagram

```
 ref_clk ──┬──────────────────────────────────────────────┐
           │   ┌─────┐ up/dn ┌───────────────┐ vctrl ┌─────┐ vp/vn ┌────────┐ clk_pll ┌────────┐
           └──►│ pfd ├──────►│   pdvc_pump   ├──────►│ vco ├──────►│ outbuf ├────────►│ clkmux ├─► clk_out
           ┌──►│     ├─wide  └───────┬───────┘  lpf  └──▲──┘       └───┬────┘         └───▲────┘
           │   └─────┘ ref_miss       bias (ibias)     band[3:0]      │                  │ sel
           │  div ┌─────────────────┐                                  │                  │
           └──────┤ mmd (4 x div23) │◄─────────────────────────────────┘                  │
                  └──▲──────────┬───┘                                                     │
                 mod[4:0]       │ div clock                                               │
                  ┌──┴──────────▼──────────────────────────────────────────────────────────┴──┐
                  │ waspclk_ctrl (SystemVerilog): sequencer, MASH 1-1-1, status                 │
                  └─────────────────────────────────────────────────────────────────────────────┘
```

The PDVC and the pump are one cell, `pdvc_pump`, the one block drawn by hand (see Layout
below). The pump feeds its base current to `vctrl` and its boost current straight into
the filter's C1, so the boost never drops across the zero resistor (see Changes to the
plan, "Boost current into C1"). A share of 8.7 % of the boost goes to `vctrl` with the base
current, and the filter joins `vctrl` and `vint` while the PFD's missing-edge latch is set
(see Changes to the plan, "Boost share and filter join").

## Results

The figures below come from the clean-clone CI run of this version (`.ci/run`, 4349 s of
wall time on 8 cores), through `signoff run signoff/waspclk.toml` at tt, ss and ff. The
pump, model and loop benches simulate the drawn `pdvc_pump` from its merged C-only
extraction (see Layout below) and every other block from its schematic (junction areas and
estimated wire loads); signoff labels these mixed runs "schematic". Block rows come from
transistor benches, model rows from the real-number models fitted by the model bench to the
blocks at the same corner, and the closed-loop rows from the loop bench in the two-run
form. Sampled pump rows are the worst of ten fixed-seed mismatch samples at tt. Jitter is
an estimate from simulated impulse sensitivity and `.noise`, not a periodic noise analysis.

| row | source | limit | tt | ss | ff | status |
|---|---|---|---|---|---|---|
| lowest frequency, band 0 at 0.45 V, ibias +5 % | vco bench, after the DAC change | at most 800 MHz | 613.4 | 618.4 | 615.2 | met |
| highest frequency, band 15 at 1.25 V, ibias -5 % | vco bench, after the DAC change | at least 1000 MHz | 1159 | 1038 | 1304 | met |
| band overlap, share of a band step | vco bench, after the DAC change | at least 30 % | 148.1 | 114.5 | 177.5 | met |
| pump base current error, 2 ns into a pulse | pump bench, extracted pump | at most 10 % | 7.86 | 9.04 | 8.79 | met |
| pump current 4 ns into a pulse | pump bench, extracted pump | at most 110 uA | 108.7 | 108.4 | 109.7 | met |
| pump current 10 ns into a pulse | pump bench, extracted pump | at least 400 uA | 459.8 | 422.5 | 466.4 | met |
| pump up/down mismatch | pump bench, extracted pump | at most 5 % | 3.13 | 3.78 | 1.99 | met |
| shortest output pulse, bypass to 1000 MHz PLL and back | mux bench | at least 400 ps | 466.6 | 496.1 | 417.1 | met |
| lock time from sequencer release, worst of 7 N.f | model | at most 40 us | 18.5 | 19.75 | 17.75 | met |
| phase margin at 100 uA, least over bands and N | model | at least 45 deg | 67.9 | 66.8 | 68.8 | met |
| phase margin boosted, least over bands and N | model | at least 30 deg | 46.5 | 47.8 | 43.5 | met |
| bandwidth at 100 uA | model | 0.7 to 1.3 MHz | 0.844 | 0.760 | 0.771 | met |
| bandwidth boosted | model | at most 4 MHz | 1.18 | 0.98 | 1.26 | met |
| worst fractional spur | model | at most -35 dBc | -27.2 | -29.8 | -24.2 | missed |
| integrated jitter, 10 kHz to 20 MHz (estimate) | model | at most 50 ps | 29.2 | 26.6 | 25.4 | met |
| loss of reference flagged | model | at most 3 periods | 2.06 | 2.08 | 2.05 | met |
| drift in 10 us after the flag | model | at most 2 % | 0.0002 | 0.0001 | 0.0003 | met |
| closed loop locks on transistors (two-run form) | loop bench | 1 | 1 | 1 | 1 | met |
| model against transistors, response to a phase step | loop bench and model | at most 20 % | 15.2 | 3.70 | 22.1 | missed at ff |
| power, analog 5.03 plus logic 0.74 mW (ten-cycle run, 1 GHz) | loop bench | at most 25 mW | 5.77 | | | met |
| logic bench failures, cases run | logic bench (model) | 0, at least 3 | 0, 3 | | | met |
| outputs unknown after reset (Icarus) | logic bench | 0 | 0 | | | met |
| band 8 drift from -40 to 125 C (own row) | vco bench, after the DAC change | at most 3 % | 0.74 | 1.26 | 1.12 | met |
| VCO start-up without an initial condition (own row) | vco bench, after the DAC change | 1 | 1 | 1 | 1 | met |
| divider ratio errors, all 16 ratios at 1 GHz (own row) | mmd bench | 0 | 0 | 0 | 0 | met |

The sampled pump rows are met at tt, the worst of ten samples reading 8.38 % of base error,
109.30 uA at 4 ns, 439.9 uA at 10 ns and 4.29 % of mismatch. The frequency excursion
between the first missing reference edge and the flag is 1.79 % at tt, 1.65 % at ss and
1.86 % at ff (model, highest-Kvco/f band, worst of nine fractions about the chosen one).
Since the filter joins `vctrl` and `vint` while the PFD's missing-edge latch is set, the
held pulse has shared onto C1 by the flag, and the drift in the 10 us after it is leakage
alone (under 0.001 %).

The boost now sends a share of 8.7 % into `vctrl` through the base pump's switches, and the
filter resistor is 8.2 kOhm, so the boosted zero sits below the crossover (see Changes to
the plan, "Boost share and filter join"). Both margins and both bandwidths are met at every
corner. The wider loop passes more of the pump's bend near zero error, and the spur moved
2.5 to 4.4 dB up to -27.2, -29.8 and -24.2 dBc. The charge per comparison departs from a
straight line within 0.55 ns of zero error by 2.68, 2.41 and 3.65 fC at tt, ss and ff. The
sweep's own numerical spread is under 0.5 fC. At 0.85 V, reltol 1e-5 and a 50 ps step moved
no charge near zero error by more than 0.165, 0.191 and 0.485 fC at tt, ss and ff (`make
sweep-spread`, recorded in `doc/sweep_spread_*.txt`), so the ff figure is close to the
bound. The bend's source is traced to the extracted wiring on the eight switch-drive nets
together with the short reset pulse at the pump (failure note on the short reset pulse).
Drivers of their own for the leg's steering switches, drawn beside them, brought the
departure to 1.76, 2.27 and 2.54 fC and the spur to -31.8, -29.3 and -29.3 dBc (model bench
on that extraction, clean-clone CI run at dcf2d03, which also had one-shot PFD timers), but
a mismatch sample at tt then read 110.007 uA at 4 ns, over `pump_knee`, so the cell is back
to its earlier form and the drawn drivers wait on the branch `steering-drivers` (failure
note on the steering drivers).

The model's locked run counts the PFD's flags over 10,000 comparisons at each end of the
window, with the PFD's timers measured at the corner. The `wide` flag fires at a lead of
3.75, 5.24 and 2.75 ns and the missing-edge latch at 4.75, 6.74 and 3.25 ns at tt, ss and
ff, while the longest locked lead reaches 3.33, 3.22 and 3.44 ns. At ff `wide` rose 192
times and `ref_miss` 15 times, and at tt the margin is 0.41 ns against the 1 ns aimed at.
Both stand in the pending list. One-shot timers on pMOS gate capacitors cleared every
locked run with at least 1.53 ns of margin (model bench, clean-clone CI run at dcf2d03),
but with them the loop at ff missed a divided edge once locked, so they were taken back
(failure note on the one-shot timers).

The loop bench runs the specification's two-run form at every corner. From its own scan of
the transistor VCO through the bias leaf it chose band 7, 11 and 5 and ratios 22, 23 and 22
at tt, ss and ff for the settling run, which runs 0.1 under that ratio. The settling run
(VCO and divider as a phase-integrating stand-in fitted at the corner, every other block on
transistors with the extracted pump, the real logic co-simulated) started 5.5, 4.9 and 7.5
% low, boosted on 6, 8 and 1 comparisons with pulses up to 20.9, 17.2 and 10.1 ns, and read
settled with every error inside 4 ns from 0.33, 1.33 and 1.35 us after closure. The ten
transistor cycles ran on the same band and ratio at ss and ff, and at tt on band 11 at N
25, the band nearest 1 GHz at the middle tap, so that the power is read at 1 GHz. They
started in lock with first-cycle frequency errors of -0.034, -0.024 and -0.052 %.

The model, refitted in the loop bench's own folder and run from each transistor run's
start with the same divider words, follows the settling paths within 4.1, 3.7 and 4.8 % of
their excursion and the ten cycles within 5.1, 1.4 and 2.1 % of the step. It settles in
0.38, 1.33 and 1.05 us against 0.33, 1.33 and 1.35 us on transistors, so `agree` reads
15.2, 3.7 and 22.1 %, and the ff figure is listed. The same model with the PDVC's boost off
settles from the same starts in 1.51, 2.31 and 1.85 us. At tt the ten cycles at 1 GHz read
5.77 mW, 5.03 mW analog and 0.74 mW of logic.

The spur, `agree` at ff, the locked pulses against the PFD's timers,
the OpenROAD flow and the parts not built yet stand in `signoff/pending` with their
reasons. The benches of this CI run took 250.7 core-minutes
(loop 138.8, model 51.8, pump 41.1, vco 6.4, mux 6.3, mmd 5.2, logic 1.2), the whole job
267, in 4349 s of wall time on 8 cores. That is over the 100 aimed at and over the 205.8 of
the run before the boost share, because the settling runs take longer with it (36 CPU-minutes
at ff) and the model bench gained the sweep's small errors, the PFD timer run and the
holdover fractions. The clean-clone run before this one took 282.6 core-minutes for nearly
the same benches, so the figure moves by some 10 % from run to run. It is listed.

The design review table (`doc/design_review.rst`) gives the status of every review case.

![VCO tuning curves](doc/plots/tuning.png)

The tuning curves come from the vco bench of the clean-clone CI run of this version. The
lock plot below is the loop bench's run at tt in the same CI run: the settling run (stand-in
VCO and divider, every other block on transistors) on the left, read settled at its end,
and the ten transistor cycles after a 2 ns phase step on the right. Both plots are drawn by
`doc/plots.py` from the run folders.

![Closed loop at tt](doc/plots/lock_tt.png)

## Layout

The PDVC and pump, `pdvc_pump`, are drawn by one Magic script (`layout/pdvc_pump.tcl`) with
the kit's device generators, matched mirrors in common-centroid arrays with dummies, guard
rings and the PDVC's MIM capacitors. `make layout` builds the GDS and its picture, and `make
extracted` extracts it through `signoff extract` and merges its parallel units for the loop's
benches. The cell is signed off on its own by `signoff run signoff/pdvc_pump.toml`, and every
bench of `signoff/waspclk.toml`, the closed loop included, simulates its merged extraction
(see `doc/layout.rst`, In the loop).

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | no violation |
| LVS (Magic and Netgen) | 124 devices, 11 ports match |
| area | 108678 um2 (489 by 222 um) |
| wiring capacitance, C only | 7044 fF |
| smaller of the UP and DN currents 10 ns into a pulse, extracted (`drawn_boost`, at least 400 uA) | 500.5, 448.3 and 510.4 uA at tt, ss and ff |
| layout fault (UP boost switch drain on `out`) | caught by LVS |

![pdvc_pump layout](doc/plots/pdvc_pump_layout.png)

## Running it

A fresh machine of this project's kind has ngspice, xschem, Icarus, Verilator, Yosys,
OpenSTA, Magic, Netgen, KLayout's Python module (named by `PYTHON_EXE`) and the SKY130
PDK. Install the Python packages and build every netlist, the logic and the drawn cell
with its extraction, then run the typical closed loop and the tests:

```
python3 -m pip install -r requirements.txt && make all
make loop-tt test
```

`make loop-tt` runs the closed-loop testbench at the typical corner through `signoff sim`
in the two-run form and prints its figures, which takes about 45 minutes of CPU (2699 s in the clean-clone CI run).
`make test` runs the MASH, control and reset checks in Icarus and the Python tests.
`make logic-bench` runs the self-checking logic bench on the model (about a minute), and
`make model-tt` the model bench at tt (about 21 minutes of CPU). `make loop-ss` and `make
loop-ff` run the loop bench at the other corners as CI does. The whole transistor loop
(`make loop-whole-tt` and the other corners), the crossings (`make crossings`), the bias
leaf's mismatch run (`make bias-mismatch`), the pump fault on the model (`make
fault-model`) and the charge sweep's numerical spread (`make sweep-spread CORNER=ff`, the
model bench's sweep at one control level at its own settings and at reltol 1e-5 with a
50 ps step) are longer runs kept out of CI, whose results are recorded in `doc/`.

## Sign-off

The project needs the `signoff` command of this machine, which holds every figure to the
specification's limits (`signoff/waspclk.limits.toml`, a locked copy). `make signoff`
runs `signoff run signoff/waspclk.toml` over the typical, slow and fast corners. Only a
last line of SIGNOFF PASS is signed off. Until then the run ends in SIGNOFF OPEN, and
every row, block and review case not yet met or built stands in `signoff/pending` with
its reason. CI (`.ci/run`) installs what it uses, builds from source, runs `make test`,
prints the pending list and runs `signoff run` on every configuration in `signoff/`.
After each run it prints the CPU seconds and time points of every bench (from each
run's own report) and their total, then the CPU of the whole job.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf schematics |
| spice/ | hand-written assemblies: analog top, divider chain, loop filter, behavioural stand-ins for bring-up and the settling run |
| rtl/ | synthesisable SystemVerilog |
| model/ | real-number SystemVerilog block models |
| bench/ | ngspice decks and the command benches |
| budget/ | Python measurements, loop, noise and spur budget, logic power, CPU report |
| tb/ | SystemVerilog testbenches |
| flow/ | synthesis and OpenSTA scripts |
| layout/ | the Magic script that draws pdvc_pump, its picture and the merge of its extracted units |
| signoff/ | configuration, locked limits, pending list |
| tests/ | pytest, its cases and the planted faults |
| doc/ | design review, plan changes, logic and model notes, bring-up record, crossings, failure notes |
