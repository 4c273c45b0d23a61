# Listed misses

Test cases that fail and stay in the suite, and weaknesses found by probes or by reasoning that no test shows yet, are listed here. None of them fails CI.

## Failing test cases

| Test | What fails | Reason |
|---|---|---|
| `tests/test_sizing.py::test_sg13g2_first_stage_saturated_with_its_inputs_at_vdd` (strict xfail) | On SG13G2 the first comparator stage is saturated only up to the highest trip level plus 50 mV, not with its inputs at VDD | At 1.2 V no input gm/ID leaves the resistor load a drop that keeps a first-stage gain of 4 at VDD by the PSP saturation voltage. At VDD, during the re-arm, the pair only conducts forward with a gain of about 2.3 at tt (review case S3). Whether it still reports armed at every corner needs the re-arm bench, which is not built |

| `make crossing-release` (CI stage after `signoff-cti_converter`; passes on the listed miss, fails when the row is met or a figure is missing) | The release at ss_cold with the resistor body's card coefficient takes 5.46 us at Is,max on the extracted netlist of commit 6b0ac92, against 5 us | The conversion alone takes 3.9 us there, and the first hold after power-down (1.4 periods of a timer that runs at about 0.15 uA of its 0.25 uA) takes the rest. Four attempts reached 4.84 us to 5.08 us, but every shorter hold spoiled the first conversion at a fast corner (design review rows C1 and X1 to X10, "Crossing study of the SKY130 converter") |

## Misses of the crossing study

The figures are from `python3 -m cti crossings` on the extracted netlist of commit 1432e44 ("Crossing study of the SKY130 converter").

- The offset, mean ± 3 sigma of ten fixed-seed samples, misses ±2 % FS at -40 C with low R and C (ss -2.30 % FS, fs -2.24 % FS) and by at most 0.07 % FS at 85 C (ff and sf with high R and C -2.05 % FS and -2.01 % FS, fs with low R and C -2.01 % FS, ff with the coefficient -2.07 % FS). Low R refers the comparator offsets up, and at 85 C with high R the mean sits at -0.8 % FS to -0.9 % FS (review row C2).
- At 1.71 V and ss_cold the supply detector held the block in power-down from the operating points of the transfer and offset benches, while the release bench's came up released (5.03 us). The specification gives no supply tolerance (review row C3).
- The rate at ss_cold with the coefficient is 193.7 kS/s, under its 200 kS/s stretch goal.
- Narrow copies on the IR gate line carry less than their share, because the sizing reads tables of 4 um wide devices: a 0.505 um wide copy gave 102 nA of 125 nA at tt, and MBN (0.67/8 um) gives 0.78 uA of 1 uA at ss -40 C even with 0.9 V of drain room (review row X3).
- The timer's copy varies by about 2.2 % one sigma over mismatch (measured on the withdrawn plan's diode, review row X4), while the sizing keeps 0.2 % between the needed hold and the shortest timer period.
- On a 10 us VDD ramp from 0 V the first pulse after the supply detector let go was -26.6 ns off against a 5.68 ns window at ff -40 C, on the withdrawn plan's netlist with a one-period first hold; the built circuit with its 1.5-period hold was not run (review row X8). Around VDD = 0.9 V on that ramp EOC sat at the rail for about 0.2 us (X9).

## Weaknesses found by reasoning

- The gm/ID of the SKY130 pfet_01v8 at tt has a shoulder near 17.2 /V to 17.7 /V (VGS of 0.85 V to 1.0 V at L = 0.5 um to 4 um, VDS = 0.3 V or 0.6 V), where it changes by less than 0.1 /V over 50 mV. There `Table.id_w` and `Table.vgs` at a gm/ID midway between two grid points differed from a 0.5 mV ngspice sweep by up to 23 % and 11 mV, because the small error of gm/ID between grid points moves the crossing far along the flat curve. The supply detector's diode (gm/ID 17.3 at L = 1 um, VDS = 0.9 V) reads within 0.03 %, and every device's VGS in the sizing comes from its current density, not from its gm/ID.
- The OTA gate level on SG13G2 lies only 22.2 mV inside its window at ss_hot, from `cti size` at commit 89098fe.
- The sizing allocates half the mean offset allowance (3 ns at 0.4 us/uA) to the trip delay difference of the two comparators without computing it. Its comparator delay (88 ns at tt on SKY130) is an estimate from the first-stage time constant and the slewing of the folded output. In the netlist at tt the delay from the ramp crossing its threshold to the comparator output at half the supply is 143 ns for comparator 1 and 147 ns for comparator 2 (a first look with `wrdata` at Is = 1.25 uA, not a bench), so the estimate is 40 % short and the hold and reset times built on it are short too.
- The ramp load line leaves out the drain junctions of the reset switch and the sink cascode on each ramp, and the offset line leaves out the MiM mismatch of the two ramps, because the tables hold neither.
- A series stack of n devices is looked up as one device of width W/n at the table length. No bench has checked that yet.
- The tail ratio line (review case T1) reads one table device at 8 um and splits the drain difference over the series stack. Review case T1 simulated 0.16 % to 0.35 % FS on SG13G2 with its own shorter tail devices, where the line gives 0.043 % FS for the sized stacks. On SKY130 the transfer bench gives the whole INL of the schematic, with no split by cause, and SG13G2 has no transfer bench yet.
- The first-stage VDS at VDD in silicon (with the card's coefficient on the load) comes down to 0.10 V at sf_hot on SKY130, which the re-arm bench will have to show is enough.
- The gate-line compensators MCIR and MCIS are a fixed fraction of the cut copies' gate area (0.332 on IR, 0.232 on IS), and MCCR a fixed gate area per um² of the IR copies' gate area (0.0236), taken from release runs on copies of the extracted netlist, not computed from the tables. On the extracted netlist of the working tree that became commit 35d9ae1, before the fractions were set, MCIR's width at 1.25 instead of 1.19 times its earlier fraction (5 % more) moved the first conversion at Is,max with 5 pF pads by 6.8 ns at ff_cold and 8.6 ns at ss_hot, so a change of the copies' geometry or a spec with other currents can break the release row without a sizing error. The release bench shows it.
- The release bench runs the releases after a short power-down (PD between t1 and t2, and PD during the reset) with ideal inputs only, to keep CI near its hour, and the runs with pads release only from the operating point in power-down (review row Z2). On the extracted netlist of commit 35d9ae1 with 5 pF pads at ff_cold, outside CI, a release after 3 us of power-down gave a first conversion +0.05 ns (Is,max) and -0.85 ns (Is,min) off the settled width and one after 10 us +0.16 ns and -0.80 ns, against -0.13 ns and -0.88 ns from the operating point.
- The release line of the sizing gives 4.35 us at ss_hot, where the release bench gave 4.72 us on commit 6b0ac92: the VBP wake in the line is the settling of the gate line alone, and the line takes no wiring on the timer. At ss_cold it gives 4.81 us with the card's coefficient, against 4.76 us simulated with flat R and 5.46 us with the coefficient on the same extracted netlist, because the timer's copy on VBP runs short there.
- The release bench runs without mismatch, and no bench checks C1O and C2O against the inverter threshold during the first ramp after release with mismatch at sf_cold and ff_cold (review case V2).
- Through the first reset after power-down PDH holds both comparator outputs low, so that reset ends on the timer alone, not on the comparators reporting armed (review case W6). No run has failed on it; none had mismatch.
- When PD is asserted VBP swings to about -0.72 V, which forward-biases the n+ drain of MVBK into the substrate (review case W8).
- MCCR's n-well sits on IR inside an n-tap ring on IR with no p-tap ring of its own, so stray substrate current reaches Ir, and the well injects into the substrate if IR falls below about -0.5 V (review row Z6).
- The release bench drives PD from an ideal source with a 10 ns edge and a 1 us hold, never asserts PD during the first hold, and takes the settled width from the same run, so a fault that spoils every conversion alike passes its row (review case W9). The slow-edge, weak-driver and low-level cases of W1 to W3 ran once outside CI on commit 513f16c.
- The INL of the schematic at tt bends at Is,min: dt there lies 3.0 ns above the least-squares line while the other ten points lie within 1.8 ns. The cause (comparator 1 switching 106 ns before comparator 2 trips) is a guess that no run has isolated.
- ngspice prints `Error: ..., 2 out of range for ^ in line b.xdut.xrlNN_k.brbody` when the first Newton attempt at a transient's operating point throws a node far out, inside the behavioural body of a res_xhigh_po segment, and then solves the point by gmin stepping. This came up at ff_cold and ss_cold in signoff runs and not in the same decks run by hand, and depended on which analyses ran before in the same process. `bench.run` lets exactly this pattern pass (the range error, the behavioural source named on the next line, and gmin stepping completed within eight lines); every other error voids the run. Whether the solution after such a recovery can differ from a clean one has not been checked beyond the widths, which matched the other corners' trend.
- `bench.mean_current` counts the part of a window that lies outside the waveform as zero current; the transfer bench only averages between two EOC edges inside it.
- `bench.spice_number` reads `1mil` as 1e-3, where SPICE means 25.4 um. No netlist the benches read uses `mil`.
- `bench.wiring_capacitance` counts only capacitors written directly in `cti_converter`. An extraction that keeps subcells would be under-counted; signoff's extracted netlist is flat today.
- `tests/test_transfer.py::test_ngspice_dt_against_thresholds_over_slope` gives its ngspice run a 60 s limit, about three times what it takes on an idle core here.
- The reset of every conversion lasts 0.44 us at ff_cold and 0.50 us at ff_hot in simulation, where the timer line of the sizing gives 0.54 us at its shortest, and the power-down current is 2.0 nA to 2.9 nA at the hot corners, where the leakage line gives 0.09 nA (review case V9, from the fresh reviewer's runs).
- At every reset edge VGH drops by about 0.3 V for 10 ns and both plain OTA tails go into triode for that time (review case V6). No bench checks it; the transfer bench includes its effect.
- An offset sample costs 6.4 core-seconds and a transfer run 84 at tt on the drawn-form netlist of commit 96bf603 (10.3 and 137 on the netlist of 2012e56, five runs each on one core), where the issue asks for 2.5 and 40 and the architecture for 1.5 and 20 (review case V4). The first release as planned then needs about 16,083 core-seconds against 6,500 (see the CI budget note). Attempts that did not reach it, besides the drawn form: a step bound of 20 ns or 10 ns (offset moved by up to 0.018 % FS against 0.01 % FS), reltol 3e-4 (dt by up to 21 ns), `bypass=1` (0.53 ns), maxord 3 or 4 (no change), chgtol 1e-15 or 1e-16 (50 % to 100 % dearer), options changed at a `stop` (not applied before the next analysis), direct Newton at the operating point (2 % fewer iterations) and a reset that ends on the timer (3 % more), all on the drawn form; earlier, a 6 ns or 10 ns step bound at trtol 7, trtol 7 or 15, reltol 1e-3, KLU and fixed nodesets. About 0.7 core-seconds of each sample is the loading of the netlist and models. Drawing the input diodes and the copies on their gate lines as long devices too cut a sample to about 5.5 core-seconds but moved the first conversion after power-down to 5.5 ns of a 5.7 ns window at ff_hot.
- The offset bench starts each conversion from the settled reset state. Against the second conversion after release it agreed within 0.02 % FS on seven of ten samples, and differed by 0.049 % and 0.068 % FS on two samples at tt, where the issue asks for 0.05 % FS, because the comparators' second-stage nodes have not settled at the end of a real reset.
- No offset sample carries an Is = 0 conversion (review case T3): from the settled reset state it would not show the re-arm within the timer, and `python3 -m cti.benches offset --zero` costs 37 % more.
- The supply detector releases at 1.75 V at ss_cold in the sizing's line and at 1.7375 V in simulation, with a sigma of 8.2 mV over 300 mismatch samples (highest 1.762 V), so a supply 3 % low would keep about 15 % of ss_cold parts in power-down; the specification gives no supply tolerance and the sizing keeps 30 mV without mismatch (review case D5). It falls back 30 mV to 38 mV lower (D6).
- The detector is a start-up guard only: readings at Is,max are within the window only from about 1.62 V (ff_hot) and 1.72 V (tt), while it releases from 1.36 V (review case D2). It reports a good supply while Ir is missing, so IR arriving after VDD gives a stuck EOC and then wrong readings (+78 ns, +7.5 ns); the converter note asks for PD high at power-up until IR is present and gives no lead after that, so the first conversions after the release can read long; no circuit or bench covers it (D3, review row Y4).
- A supply dip between t1 and t2 moves dt by about 3.9 ns per mV at ss_cold (D4); the VDD-ramp bench's forced power-up states are overwritten by PDL, so they mainly show that PDL clears everything (D7).
- The VDD-ramp runs of `cti check` are two 100 us ramps; the other power-up states and skews and the 1 ms ramps ran once outside CI, on a copy of the release-study netlist with a detector of about the same size, not on the generated netlist.
- The first reading on a rising supply at Is,min came about 6 ns short, 1.4 ns inside the slew band of the VDD-ramp judge, and at Is,max the shortest reading on the rising supply sat at the edge of the band.
- An IR outage between t1 and t2 or during the reset gives two wrong readings after IR returns (+223 ns and +15 ns, +285 ns and +17 ns at tt; +199 ns and +16 ns, +251 ns and +18 ns on commit 07747e1), which the converter note's rule of review case Q8 avoids (IR opened or switched only while PD is high); no circuit holds the reset while Ir is missing. The note gives no lead from the return of IR to the fall of PD, so the first conversions after such a release can read long: with 3.5 us and no capacitance at the pin, runs outside the project's benches found the first conversion at Is,max long at ff_hot (review row Y4), `cti check` runs that lead at tt and Is,min alone, and no run of the project holds any lead at every corner.
- With a pad on IR the first conversions after IR returns or arrives read longer still (review row Y2, runs outside the project's benches on the extracted netlist of commit 49d292f, not repeated on the present circuit). No bench opens or brings up IR behind a pad; without a pad `cti check` opens it at tt alone, and no bench brings it up late.
- `bench.run` lets lines that start with `doAnalyses:` pass; ngspice prints "Too many iterations without convergence" there both after a `stop when` and on a real abort, so a transient cut short that way is caught only by the later checks of the waveform. The offset bench accepts that line only right after its own stop condition.
- At `trtol=3` the T2 latch of one offset sample of 360 (fs_hot, seed 19, in the CI run of commit 9ceb1c6) flipped within one time step with K2 low, so run b had no OUT pulse and signoff failed the schematic item. The offset and transfer benches went back to `trtol=1`, which gave a normal 1241.6 ns pulse on that sample at 8.9 s of CPU against 7.0 s. A latch flip of this kind can still come at `trtol=1` more rarely; only the check of one pulse per conversion would show it.
- On a slow day the whole `.ci/run` ends past its 60 minutes: it took 67 min 45 s on commit 56304d5 and 73 min 24 s on commit aab04cb, for the benches and netlist that took 54 min 37 s on commit 5b50eff (CI budget note, section "Whole runs at 5b50eff, 56304d5 and aab04cb"). The first release as planned needs about 16,083 core-seconds, more than twice what two cores give in 60 minutes.
- A trial of the converter benches on the SG13G2 netlist (decks written by `cti.benches.offset.deck` and `cti.benches.transfer.decks` from `build/sg13g2/cti_converter.design.json`, at tt, outside CI) found that they do not run as written. `cti.spice` writes sizes in um with no unit suffix, which the IHP models read as metres (the kit file's `size_suffix = "u"` is used only by the tables), and `transfer.reference_lines` does the same. The sg13g2 kit file gives no `models.spiceinit`. With the units mended by hand, the offset operating point at `reltol=1e-4` converged only with 1 pS from every node to ground, one run in five still ended with NaN on node IR as comparator 2 switched, and the SG13G2 comparators take about 1 us from the ramp crossing to K1 or K2, twice the 0.5 us that `common.conversion_time` allows for both. The nominal transfer gave a zero at 0.72 uA (-7.4 % FS), and at Is,min K1 glitched high as the reset ended. These belong to the SG13G2 benches (`release1:sg13g2:tables_sizing_benches`).
- The first `tests/faults/halved_ramp_capacitor.patch` halved the RAMP array alone, so comparator 2 tripped before comparator 1 at Is,min and the transfer gave no figure (commit cbd18e9, schematic). It now halves both arrays.
- The other PMOS copies on VBP (MBPNC, MBPGH, MRDYP, MFDP, MTMP) still run short of Ir: the copy MBN that feeds MBP sits below RBC with 0.14 V to 0.25 V of drain room and carried 0.62 uA (ss_cold) to 0.78 uA (ff_cold) of its 1 uA in the offset deck of mismatch seed 1 on the extracted netlist of commit 019dbbe. The sizing sets RBC from the sources' drain room and does not check what it leaves to MBN. The comparators' sources have their own bias since commit 07747e1 (review case L6). The reset timer, the floor detector and the release tuning rest on the short currents, so mending MBN means running the release study again. Part of the shortfall is the narrow width of MBN, not its drain room (review row X3), and a trial with an accurate VBP (attempt 4 in "Crossing study of the SKY130 converter") moved the first conversion at ff_hot_tc to -10.6 ns against a 5.1 ns window.
- The offset mean on the extracted netlist follows the wiring on the comparators' folding nodes X1A/X1B and X2A/X2B by about 0.05 % FS per fF of difference between the two comparators (trials at sf_hot on commit 019dbbe, 40 samples each), which the twin channels hold to 0.3 fF. No check compares the two comparators' extracted wiring.
- The offset row has little margin at ff_cold: signoff's 40 samples gave 1.96 % FS against 2 % FS on commit 3d44c5c and 1.52 % FS on commit 6b0ac92, and 120 fixed-seed samples of the circuit of 3d44c5c with the first kick width gave 1.83 % FS (mean 0.38 % FS, sigma 0.48 % FS). A change of the layout reorders the extracted devices and so deals the mismatch draws to other devices, which moved the 40-sample figure from 1.75 % FS to 2.27 % FS between commits 35d9ae1 and b31e15c, so a later layout change can fail the row with no change of the true spread. The offset with no mismatch is 0.3 % FS to 0.4 % FS at most corners, and no centring of it is built.
- KICK is a plain inverter of RDY, and since the comparators have their own bias VBP carries about a fifth of its former gate load, so RDY can end the kick on VBP1 and VBP2 while they still settle, and a dip of RDY during a conversion would kick both (review case L8). The release and transfer rows passed at nine corners on commit 07747e1; no run probes KICK after the first EOC.
- The copies MCkBN that feed each comparator's bias diode sit in the comparator rows, as the tail copies do, at different distances from the IR diode, so a gradient between the rows gives a steady difference between the comparators' currents that no mismatch sample shows (review case L12).
- The active current misses its 20 uA stretch goal at ff_hot (21.2 uA) on the extracted netlist of commit 6b0ac92; the sizing's line, without the inputs and the logic, gives 19.75 uA. The goal gates nothing.
- Two common-centroid groups are drawn with one unit per device: the second-stage pairs and loads of each comparator (MCkFA/FB, MCkNA/NB, MCkPA/PB, MCkCA/CB) sit side by side between two dummies, which matches them by neighbourhood but not by centroid. The bias copies of Ir (MTB, MBN, MRDYN, MSDN) differ in width, and their dummies take the first one's size.
- The input pair unit draws an odd finger count with the pattern ending A B, so the centroids of the two devices lie half a finger pitch apart. The converter always draws an even count.
- The resistor dummies and the MOS dummies are extracted as devices with every terminal on one net. signoff's LVS drops them, but every extracted bench simulates them (36 of the 310 instances of the extracted netlist).
- The extracted wiring capacitance on the isolated p-well of each input pair includes about 70 fF to VDD from its deep n-well junction, which the schematic leaves out, as it leaves out every drain and source junction.

## Survivors of the netlist fault draw

A random draw of netlist faults on the converter (before commit 2012e56 landed) was run against every bench. Two cases came through the rows:

| Fault | What happened | Status |
|---|---|---|
| A shorted segment of one first-stage load of comparator 2 | Zero of the transfer line moved by -55 nA (-1.47 % FS); gain and INL rows passed and only the VDD-ramp bench caught it, 2 ns outside its band | Caught now: `cti check` fails when the zero lies further from Ir than the mean offset allowance. `tests/faults/load_segment_shorted.patch` shorts a sixth of RL2A and `tests/test_check.py::test_check_fails_by_the_zero_on_a_shorted_load_segment` shows the check failing by the zero (+62.7 nA at tt on the netlist of this change) |
| The first-hold switch XMTMX at twice its length | No bench moved by more than 0.01 ns | Listed, judged benign: the switch only joins the first-hold capacitor CTMX to the timer node during the first reset after power-down and carries at most the timer's copy current, a quarter of Ir. A 0.42/0.5 um nfet_01v8 with its gate at 1.8 V and its source at 0.8 V drops 5.5 mV at 0.25 uA at tt (one operating point), against the timer's swing of about 0.8 V to its switching level |

