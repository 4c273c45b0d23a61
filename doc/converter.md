# CTI converter

The converter turns the difference between a sensor current Is and a reference current Ir into the width of a pulse on OUT, dt = (C·R/Ir)·(Is - Ir). Two equal ramps, RAMP and RAMPR, are precharged to VDD and then discharged together, each by its own cascoded copy of Ir into its own MiM array. Comparator 1 compares RAMPR with TH1 = VT - R·Ir and comparator 2 compares RAMP with TH2 = VT - R·Is, where VT is the common top node. Each trip sets a latch, T1 for the Ir channel and T2 for the Is channel. For Is above Ir, comparator 1 trips first (t1) and comparator 2 later (t2), and OUT is high between the two trips.

`cti size` sizes every device below from the gm/ID tables into `build/<kit>/cti_converter.design.json`, and `cti build` writes the whole netlist `build/sky130/cti_converter.spice` from that record, one flat subcircuit of own transistors, res_xhigh_po segments and MiM units with no ideal element. `cti build` also draws the whole converter from the same device list (the layout note), and signoff runs every row on its extracted netlist.

## Blocks

The device names are those of the design record. Sizes, levels and the budget lines that set them are in the record and in the sizing note.

| Block | Devices | Function |
|---|---|---|
| Input diodes | MIR, MIS | NMOS diodes at IR and IS, each two long devices in series; their gates NR and NS stay biased in power-down |
| Ramps | MSNK, MSNKC, MRST, RAMP array; MSNKR, MSNKRC, MRSTR, RAMPR array | Cascoded copies of NR discharge each MiM array, a PMOS switch holds it at VDD during the reset |
| OTAs | MO1A/B on MT1, MO2A/B on MT2 | NMOS pairs steer a copy of Ir or Is through R1 or R2 from VT; RT ties VT to VDD |
| Comparators | MCkIA/B, RLkA/B, MCkT, MCkS; MCkFA/B, MCkTF, MCkSF, MCkPA/B, MCkCA/B, MCkNA/B | A resistor-loaded NMOS pair, then a folded cascode with a single-ended output; the tail copies MCkT and MCkTF have their sources on VSS and are cut at their drains by MCkS and MCkSF |
| Comparator bias | MCkBP, MCkBN, MCkBS, MCkBK | Each comparator's second-stage sources MCkPA/B on a PMOS diode of their own (VBPk), fed by a copy of Ir with its drain on the diode, cut in power-down and kicked by KICK like VBP |
| Bias | MBN, MBNS, MBP, MBPNC, MBPGH, RBC, MNCD, MNCPD, MPSW, MVDDPPD, MGHA/B or RGH, MVGHPD | PMOS gate VBP of the bias copies and cascode gate VBPC, the NMOS cascode gate NC from the long diode MNCD, and the high level of the OTA gate drive |
| Reset boost | MTB, MTBS, MTBD | A copy of Ir that pulls VT down by RT·Ir while RESET is high and PD is low, and is steered to VDD otherwise |
| Floor detector | MFDP, MFDN | A quarter of Ir against an NMOS on RAMP; its drain FLB rises once RAMP falls below the range, which sets T2 (review case Q7) |
| Reset timer | MTMP, MTMS, MTMR, CTM | A quarter of Ir charges one MiM unit while RESET is high and PD is low; the unit is discharged otherwise |
| Power-down pull-downs | MNCPD, MVDDPPD, MVGHPD, MCkOPD | NC, VDDP and the OTA gate level VGH to VSS while PD is high, each comparator output while PD is high and through the first reset after it |
| Bias ready | MRDYP, MRDYN, MVBK | A PMOS copy from VBP against half of Ir from IR; until the PMOS side wins, KICK pulls VBP down |
| Gate-line compensators | MCIR, MCRU, MCRD, XCRY, MCCR, MCIS | MOS capacitors with the gate on IR or IS; MCIS has source and drain on PDC, the buffered PD, and MCIR on CRX, which MCRD pulls down once NC rises and MCRU pulls up slowly in power-down; MCCR, a PMOS with its gate on CRY (CRX inverted) and its source, drain and n-well on IR |
| First hold | MTMX, CTMX | 0.4 of a timer unit more on TM during the first reset after power-down |
| Supply detector | MSDP, MSDN, MSDS, MSDPU, MSRP, MSRN, MSRH, MSRHS | A PMOS diode fed by a quarter of Ir, read by an NMOS against a PMOS mirror; NRDY stays high until VDD carries both VGS, and MSRH adds hysteresis once the logic runs |
| Logic | LOGIC_NMOS, LOGIC_PMOS | Unit sizes of every own gate: latches, reset latch, OTA gate drive, OUT and EOC |

The first comparator stage is an NMOS pair whose drains carry res_xhigh_po loads from VDD. Its load drop is set so that the pair stays saturated with both inputs at VDD, which the re-arm during the reset needs, and its gain (about 7.6 on SKY130) divides the offset of the folded-cascode second stage. A PMOS-loaded five-transistor stage cannot take an input near VDD, because the PMOS diode alone needs 1.0 V to 1.15 V. The PMOS sources and cascodes of the second stage and every PMOS bias copy sit on VDDP, a rail that the supply switch MPSW cuts in power-down.

The second-stage sources of each comparator hang on a PMOS diode of their own, MCkBP, fed by a copy of Ir whose drain is the diode. On one shared VBP, comparator 1's trip pulled X1B to VDDP, took MC1PB out of saturation and stepped VBP by 10 mV to 14 mV for several hundred ns, which slowed a second trip inside that window and bent the transfer at its smallest Is (review case L2). The shared copy MBN also sits below RBC with 0.14 V to 0.25 V of drain room and carries only 0.62 uA to 0.78 uA of its 1 uA, so the sources ran short of their current. The cascodes keep the shared VBPC, and MBP with MBN still biases the other PMOS copies, whose currents the release tuning and the timers rest on.

Where the RAMP load needs it, the first-stage pair sits in its own p-well tied to its common source (body CkTAIL in the record), so that its gate capacitance follows the ramp while the comparator is armed. The sizing chooses this on SKY130. LVS must compare that body terminal, because a p-well tied to VSS instead raises the armed load to 2 % to 4 % of C, which the gain row alone would pass (review case T8).

NC comes from a long diode fed by Ir rather than from a diode on a resistor. The sizing applies the card's temperature coefficient to every res_xhigh_po level, and a resistor drop under NC would move by +18 % at -40 C and -13 % at 85 C in silicon, which ngspice does not show (review case T2).

The OTA tails are plain copies on both kits. With NC from a diode, a cascoded tail's compliance rises at the hot corners to where no gate level keeps it and the steering pair saturated, so the sizing takes the plain form. A plain tail's drain sits at the gate level less the pair's VGS and does not move during a conversion. Its ratio to the input diode still changes with Is, because its drain falls and the diode's rises as Is grows. The sizing bounds the INL this adds at 0.1 % FS from the tables (review case T1). Power-down cuts the plain tails by taking the OTA gate level, which VDDP feeds, to VSS, with no device in series (review case T7).

During the reset an extra copy of Ir (MTB through the switch MTBS, on while RESET is high and PD is low) pulls VT down by RT·Ir. This doubles the re-arm margin at Is = 0, where an open channel would otherwise leave only RT·Ir (review case T3). Outside the reset MTBD steers the same copy to VDD, so MTB never stops and costs 1 uA all the time. A copy that was cut at every conversion end moved the shared Ir gate line by ±10 mV through its channel charge in the first netlist, which settles with the 0.8 us time constant of that line and changed the ramp slope within each conversion (review case N1). MTB and MBN are small bias copies, because neither needs matching and every gate on the Ir line slows it. In power-down NC, VDDP and both comparator outputs are pulled to VSS, so that no logic gate sees a floating input (review case T6).

## Two ramps

One ramp shared by both comparators does not meet the RAMP load budget of 3 % of C (review finding R7) together with the offset budget (R2). After comparator 1 trips, its tail is held by the TH1 side, so the gate of its ramp-side device no longer follows the ramp, with or without its own p-well. From the SKY130 tables that gate loads the ramp with about 4 fF/um² near the trip, and the offset budget needs about 60 um² to 80 um² of input device, so the load between t1 and t2 is 7 % to 10 % of C and changes along the ramp. The charge that comparator 2 draws while the ramp closes in on TH2 (about 9 fC) delays t2 but not t1, which is 23 nA of mean offset against an allowance of 15 nA. We give each comparator its own ramp, review case S1 in the design review table.

- Each comparator loads only its own ramp. Up to its trip both comparators see the same load history relative to their thresholds, so the charge drawn near each trip delays t1 and t2 alike and cancels. After t1 the load of comparator 1 sits on RAMPR, which no longer matters.
- Only the load of the armed comparator 2 between the thresholds adds to C in dt, which the sizing holds under 3 % of C (0.5 % on SKY130 with the p-well).
- A relative mismatch d of C/I between the two ramps shifts the zero of equation (4) by d·Ir·(1 + 2·RT/R). Both sinks copy the same diode, so d is the square root of 2 times the mismatch of one copy. The sizing budgets this term beside the copies and R1/R2. The MiM mismatch of the two arrays is not in the tables and is not budgeted.
- G follows the C/I of RAMP, so the gain row takes the designed MiM and the wiring capacitance of RAMP, as the figure definition states. RAMPR is labelled in the top cell beside RAMP, VT, TH1 and TH2.
- The cost is a second MiM array of the same size and 1 uA more supply current.
- Wiring capacitance that differs between RAMP and RAMPR is a fixed offset of 0.37 nA per fF on SKY130 (review case T4). Both arrays and their routes are drawn as mirror images, and the extracted difference is to be recorded with a 5 fF limit. The plate with the larger parasitic goes to VSS.
- A fault on RAMPR alone barely moves the gain row, because G follows RAMP (a halved RAMPR gives +RT/(2R), about 4.9 %). The halved-capacitor fault is therefore planted on RAMP or on both, and a fault on RAMPR is expected to fail the offset row (review case T5). The own layout check covers the guard rings of both arrays (T8).

## SG13G2

At 1.2 V the SG13G2 converter keeps the same blocks with two more changes that the sizing makes on its own and writes into the record under `choices`. The plain OTA tails of both kits (review case S2) were first forced by SG13G2, where the PSP model's saturation voltage of a cascoded copy (0.45 V to 0.6 V) leaves no gate level for the steering pairs at 1.2 V.

- R is set by the steering pairs, not by the comparator floor. R near 72 kOhm and C near 5.6 pF replace the first-cut 100 kOhm and 4 pF.
- The first-stage pair is saturated up to the highest trip level plus the 50 mV guard, not up to VDD. At VDD, during the re-arm, it only conducts forward with a gain of about 2.3 at tt (review case S3). Whether it still reports armed at every corner, under mismatch, needs the re-arm bench and an Is = 0 conversion in each offset sample (review case T3).

## Reset and latches

| Signal | Rule |
|---|---|
| Tk | Set when comparator k reports tripped. Cleared only during the reset, once the minimum reset time has passed (or while PD is high) and comparator k reports armed |
| EOC | High while T1 and T2 are both set |
| RESET | High while PD is high, and starts when T1 and T2 are both set. Ends only when T1 and T2 are both clear and the minimum reset time has passed, counted from the later of the reset start and the fall of PD |
| OUT | T1 AND NOT T2 AND NOT RESET |

In the rules PD stands for PDL, the power-down that the logic sees: PD from the pin, or a supply below the release level of the supply detector (review cases Q2 and Q3). The detector is a start-up guard, not a check that readings are right: dt at Is,max is right within the window only from about 1.62 V at ff_hot and 1.72 V at tt, while the detector releases from 1.36 V (ff_hot) in simulation, and it falls back about 30 mV to 38 mV lower (review cases D2 and D6). The detector releases once VDD carries the VSG of its PMOS diode plus the VGS of its NMOS sense device at a quarter of Ir, at 1.37 V (ff_hot) to 1.75 V (ss_cold) in the sizing's supply detector line, so on a supply ramp the block comes up as it does from power-down, with RESET held, both latches clear, FIRST set and the longer first hold. The bias keeps PD from the pin, because the detector reads a copy of Ir and must not switch off its own bias.

The reset timer runs whenever RESET is high and is cleared whenever RESET is low, so its state follows the level of RESET and nothing waits for an edge (review case Q4). During the reset both ramps are held at VDD and both thresholds sit at VT, so each comparator reports armed and clears its own latch. The reset is set by level, not by an edge, because after power-up with C at 0 V both comparators report tripped and an edge would never come.

The sizing derives two times (review case Q11): the hold after power-down, which is the settling of VBP and then of NC and the OTA gate level, plus one comparator delay (0.42 us at ss_cold on SKY130), and the reset of every conversion, which is the ramp recharge plus two comparator delays (0.22 us). One timer serves both. It is sized so that its shortest time over the corners is 1.25 times the longer of the two (0.54 us at ff_cold, 0.77 us at ss_hot on SKY130), from the MiM unit, the copy current and the switching level of the logic inverter that reads it, all from the tables. The reset of every conversion therefore lasts about as long as the hold, which costs rate but leaves 248 kS/s at the slowest corner in simulation. The simulated settling of VBP and NC after power-down takes about 1 us at tt, longer than the hold estimate (review case N4), which matters for the release row and not for the transfer.

EOC starts the reset but does not end it. Ending the reset on the fall of EOC, as first planned, fails on a slow VDD ramp. Both latches set and the minimum time runs out while the comparators are still waking. If comparator 2 reports armed a few ns before comparator 1, T2 clears, EOC falls and the ramp starts with T1 still set. OUT then rises at once and stays high until t2, about 0.59 us at Is,min where 0.1 us is correct. In the reverse order the ramp starts with T2 still set, and that conversion ends at t1 without an OUT pulse. Waiting for both latches to clear removes both cases.

## Gates

Every gate is a static CMOS gate of the unit sizes LOGIC_NMOS and LOGIC_PMOS, with L = 0.25 um. The OUT and EOC drivers are twice the unit width.

| Net | Gate | Function |
|---|---|---|
| A1, K1 | two inverters after C1O | Comparator 1 armed and tripped |
| A2, K2 | NOR of C2O and FLB, then an inverter | Comparator 2 armed and tripped, where the floor detector counts as a trip |
| TMQ | NOR(TM, PDL) | Low once the timer has run out, and in power-down |
| CLk | NOR(RESETB, Kk, TMQ) | Clears Tk during the reset, once the timer has run out (or in power-down) and comparator k reports armed |
| Tk, TkB | NOR latch set by Kk, cleared by CLk | Trip latches |
| BOTH | NOR(T1B, T2B) | Both latches set |
| TMB | inverter after the timer node TM | Low once the timer has run out |
| CLR | NOR(T1, T2, TMB, PDL) | Ends the reset |
| RESET, RESETB | NOR latch set by PDL or BOTH, cleared by CLR | Reset |
| RD1 to RD4 | four inverters after RESET | RESET delayed by four gate delays |
| BOOST, TONB | NOR(RD3, PDL), then an inverter | Runs the timer and the reset boost while RESET is high and PD low |
| BOOSTD | NOR(BOOST, PDL) | Steers the boost copy to VDD outside the reset |
| RSTB | inverter after RESET | Gates of both reset switches |
| GA, GB | inverter after RESET and NOR(RESETB, PDL), both supplied from VGH | OTA gates: A steers through R during a conversion, B to VT during the reset; both low in power-down |
| RESDB | NOR(RESET, RD4) | RESET with its falling edge delayed, for the OUT gate only (review case Q9) |
| OUT | NAND(T1, T2B, RESDB), then an inverter | T1 AND NOT T2 AND NOT RESET |
| EOC | NAND(T1, T2, PDLB), then an inverter | Both latches set, low in power-down |
| PDC | inverter after PDB, four times the unit width | Buffered PD for MPSW, MVDDPPD, MNCPD and the compensators |
| PDL, PDLB | NOR(PD, NRDY), then an inverter | Power-down as the logic sees it: PD, or a supply below the detector's release level |
| KICK | inverter after RDY | High after release until the PMOS bias copy conducts |
| FIRST, FIRSTB | NOR latch set by PDL, cleared by RESETB | High from PD until the end of the first reset after it |
| PDH | inverter after FIRSTB | PDL OR FIRST, gate of the comparator output pull-downs |

The latches are cleared only after the timer has run out, so that EOC lasts at least the minimum reset time. When the floor detector ends a conversion above the range, comparator 2 reports armed as soon as the reset lifts RAMP, and with a clear on the comparator alone EOC lasted 2 ns (review case V5). In power-down the latches are cleared as before, because a latch left set through power-down raised EOC as soon as PD fell, with no conversion behind it. The timer is run and cleared from RD3, the inverted RESET delayed by three gates, and not from RESETB. In the first netlist it was cleared from RESETB, so CLR fell as soon as the reset latch started to flip, and at one reset end in twenty the latch fell back and the next conversion started late (review case N2).

## OUT and EOC

OUT is high only between the T1 trip and the T2 trip of one conversion. Because both latches are clear when the reset ends, OUT is low when the ramps start and its rising edge is always the T1 trip. An input below Ir (an open mux channel, for example) trips comparator 2 first, so OUT gives no pulse. Each conversion gives one EOC pulse and at most one OUT pulse. Power-down forces OUT and EOC low.

## Release from power-down

Power-down cuts the mirror copies at their cascode gates or at cut switches on their drains, so that every copy on IR and IS sits at VDS = 0, cuts VDDP and holds both ramps at VDD. NC, VDDP and the OTA gate level VGH are held at VSS, so that the charge the copies return at release does not rest on where leakage leaves them. TMS, the source node of the timer switch, is left to float, because its level moves only the length of the first hold: held at VSS it had to be charged first, which lengthened the release at ss_cold by 0.1 us. On the falling edge of PD the reset is held for its minimum time, and it ends only once both latches are clear.

Three effects spoiled the first conversion after release in the first netlist, by 13 ns to 70 ns at Is,max against windows of 5.6 ns to 9.8 ns (review cases N3, N4, V1 and V2). Each now has its own part in the circuit.

- VBP follows VDDP up when MPSW closes and falls back only on about 1 uA, so for 0.4 us to 0.6 us no PMOS copy conducts and the timer starts late. A PMOS copy from VBP (MRDYP) works against a copy of half of Ir (MRDYN). Until the PMOS side wins, RDY stays low and KICK pulls VBP down through MVBK, a long and narrow NMOS. At tt KICK is high for about 54 ns after release.
- The copies that power-down cuts go from VDS = 0 to saturation on release and give part of their channel charge back to the gate line, which lifted IR by 30 mV at once and 55 mV at its peak and settled with the 0.8 us time constant of the line. MCIR and MCIS are MOS capacitors with the gate on IR or IS, whose channel forms on release and takes up about that charge. Their gate area is a fixed fraction of the cut copies' gate area on the line (0.332 on IR and 0.232 on IS). MCIS has its source and drain on PDC. MCIR has them on CRX, which MCRD pulls down once NC rises, when the largest copies saturate, and which the long PMOS MCRU pulls up over about 0.2 us in power-down, while those copies fall into triode. Neither takes PD from the pin, because the charge they return depends on the edge and the low level of PD: a 1 us edge at ff_cold gave +22.7 ns, a 50 kOhm driver +10.4 ns, a low level of -50 mV +7.8 ns, and a 20 mV step on the pin during a conversion moved dt by 11.4 ns (review cases W1 to W4).
- Against the copies, a MOS capacitor on the gate line takes up too much charge at -40 C and too little at 85 C. MCIR is therefore made larger, and MCCR gives back a share that moves far less with temperature than MCIR's and far less with process than a MiM unit's. MCCR is a PMOS of 0.0236 um² per um² of the copies' gate area, with its source, drain and n-well on IR and its gate on CRY, which rises from VSS to VDD on release. Over that swing the device goes from 0.85 V below its well to 0.95 V above it, mostly in accumulation, where its capacitance is that of the gate oxide. Swept alone over that swing with its well at the corner's IR level, its charge lay 4 % above and below tt at sf and fs at 27 C, 11 % above at sf_cold and 7 % below at fs_hot, and it grows as the level of IR falls (review row Z4). A MiM unit in its place (CCR) carried the MiM corner spread of about 16 % into the first conversion. On the extracted netlist of commit b5d0b3f at the default gmin, with 5 pF pads, the first conversion at Is,max came 8.0 ns long at ff_cold and 8.4 ns short at ss_hot, and 0.7 ns long and 1.1 ns short with the MiM parameters held at their nominal corner. What the compensators leave settles with the time constant of the line, which 5 pF on IR makes about twice as long, so it must stay small at every corner.
- The tail copies of both comparators sit on IR too. Cut at a shared source, that source floated in power-down to where the junction leakage left it, 0.33 V to 0.46 V at ff_cold, and so did their channel charge at release. Each is now cut at its drain like every other copy. With the shared source the first conversion at Is,max with 5 pF pads at ff_cold moved by 3.4 ns between gmin 1e-10 S and 1e-13 S. With the drain cuts it moved by 0.1 ns on a copy of the extracted netlist with the fractions of the time, and by 0.01 ns at ff_cold, sf_cold and ss_cold between 1e-12 S and 1e-13 S on the extracted netlist of commit 35d9ae1.
- The comparator outputs float until the folded stages wake, up to 1.2 us after release at tt, and at sf_cold they came within 10 mV to 50 mV of the inverter threshold during the first ramp. The latch FIRST is set by PD and cleared when the first reset after it ends. Through that reset it holds both comparator outputs at VSS (PDH) and adds 0.4 of a timer unit (CTMX through MTMX) to the timer node, so the first hold lasts 1.4 timer periods (0.76 us at ff_cold to 1.08 us at ss_hot in the sizing). At 1.3 periods the first conversion on a 100 us VDD ramp at Is,min came 0.17 ns under the slew band of `cti check`, and at 1.5 periods the release at ss_cold took 4.97 us. Every later reset keeps the single unit and the rate.

The sizing's release line adds the VBP wake, the first hold and the first conversion at each corner. It gives 4.35 us at ss_hot in simulation and 4.81 us at ss_cold with the card's coefficient on R, against 4.72 us and 4.76 us (ss_cold, flat R) from the release bench below (review case Q10). The line is short because the VBP wake in it is the settling of the gate line alone and it takes no wiring on the timer. With the card's coefficient applied in simulation the release at ss_cold takes 5.46 us on the extracted netlist of commit 6b0ac92 (`cti crossings --only ss_cold_tc --benches startup`), over its 5 us limit, because the timer's copy on VBP runs at about 0.15 uA there. It stays a listed miss ("Crossing study of the SKY130 converter").

| Figure | Definition | Limit |
|---|---|---|
| startup.release_us | Time from the falling edge of PD to the end of the first conversion after release, marked by its EOC. That conversion must carry exactly one OUT pulse within 0.005·(dt(Is,max) - dt(Is,min)) of the settled width, or the figure is infinite. Measured at Is,min and at Is,max, and the larger time is reported | <= 5 us |

The 5 us limit does not keep a wrong pulse out by itself. With low R and C, t2 at Is,max is about 1.64 us, so two conversions with a 0.2 us reset end by about 3.7 us, and at Is,min a conversion takes about 0.8 us. A rule that waited for the first pulse of the settled width would therefore pass a false first reading.

The release bench (`cti/benches/release.py`, signoff bench `startup`) runs at Is,min and at Is,max at each corner, each three times: once with ideal current sources on IR and IS, and twice with each source into a pad node of 2 pF or 5 pF to VSS and then through 5 kOhm into the pin. The pad node stands for a pad, its clamps and the sensor wiring (review case Q18) and the 5 kOhm for a closed mux switch. There is no bench-side hold on IR or IS. Each run starts from an operating point in power-down, and ngspice stops on the run's own events to drive PD, which falls at 5 ns and reaches the pin through a 10 ns RC edge.

- The runs with ideal inputs hold three releases. The second conversion after the first release gives the settled width, PD is asserted just after t1 of the third conversion (between t1 and t2, review case Q1) and released 1 us later, and asserted again at the EOC of the first conversion after that (during the reset) and released 1 us later. They run at gmin = 1e-10 S, as the other benches do.
- The runs with pads hold the first release alone and go on to the sixth conversion after it. The mean of conversions 3 to 6 gives the settled width, which the pads move by up to 0.5 ns from the one with ideal inputs. They run at ngspice's default gmin of 1e-12 S, because at 1e-10 S the junction conductance set the power-down level of the nodes that float and moved the first conversion at the cold corners by up to 3 ns, where 1e-13 S moved it by 0.01 ns on the extracted netlist of commit 35d9ae1.

The window and the settled widths are taken from the runs with the same kind of input. The figure is the largest of the twelve times. It is printed as inf where a first conversion has no EOC, no OUT pulse, more than one, or a width outside the window, and where a settled width is missing, so a hung block fails the row (signoff reads a figure that is not one finite number as no value).

These are the figures of the release bench at each corner with the corner's model lines, from `signoff run signoff/cti_converter.toml -v` on commit 6b0ac92, read from the waveforms of that run: the largest time, and for each kind of input the largest error of the first conversions against the settled width, with its window.

| Corner | release_us | Worst first-width error, ideal inputs ns | Window ns | Worst first-width error, 2 pF pads ns | Window ns | Worst first-width error, 5 pF pads ns | Window ns |
|---|---|---|---|---|---|---|---|
| tt | 3.69 | -0.76 | 7.80 | -0.05 | 7.80 | -0.51 | 7.80 |
| ss_cold | 4.76 | +0.30 | 10.13 | +0.51 | 10.13 | +0.61 | 10.13 |
| ss_hot | 4.72 | +1.12 | 10.04 | +1.61 | 10.04 | +1.95 | 10.04 |
| ff_cold | 2.83 | -0.73 | 5.89 | -1.20 | 5.89 | -1.56 | 5.89 |
| ff_hot | 2.84 | -1.84 | 5.86 | +0.16 | 5.86 | -0.50 | 5.86 |
| sf_cold | 3.67 | -0.67 | 7.84 | -1.30 | 7.84 | -1.98 | 7.84 |
| sf_hot | 3.63 | -2.61 | 7.78 | -0.06 | 7.78 | -0.53 | 7.78 |
| fs_cold | 3.75 | +0.81 | 7.84 | +1.14 | 7.84 | +1.36 | 7.84 |
| fs_hot | 3.77 | +1.56 | 7.78 | +2.09 | 7.78 | +2.34 | 7.78 |

The release row therefore holds for ideal current sources straight into the pins, for all three releases, and for each source into 2 pF or 5 pF to VSS behind 5 kOhm, for the first release after a long power-down. The largest errors use 34 % (sf_hot, ideal inputs) and 30 % (fs_hot, 5 pF pads) of their windows. Runs of the bench's pad deck with 1 pF on each input at ff_cold, ff_hot, sf_cold and fs_hot, on the extracted netlist of commit 6b0ac92 outside signoff, put the first conversion -0.99 ns to +1.88 ns off the settled width at both currents, so we take the row to hold for any pad from 0 to 5 pF. In both kinds of run IR and IS are present through the whole power-down, so the pads sit at their power-down voltage when PD falls. A source that arrives or returns shortly before the release is the case of section "VDD-ramp and IR-outage benches", which gives no lead for it. No run of the bench's pad deck went above 5 pF. At the crossings of the MiM against the transistors and with the card's coefficient, `cti crossings --only ss_cold_tc ss_cold_rc_low ff_hot_rc_high ss_hot_tc ff_cold_tc --benches startup` on the same netlist gave 3.05 us at ss_cold_rc_low, 4.46 us at ff_hot_rc_high, 4.19 us at ss_hot_tc, 3.19 us at ff_cold_tc and 5.46 us at ss_cold_tc, each the largest over the three kinds of input.

On the netlist of commit 513f16c, before the drawn form, runs outside the bench at Is,max with a PD edge of 1 us (ff_cold, ss_hot, ss_cold), a 2 us edge (ss_hot), a 50 kOhm PD driver and a PD low level of +50 mV and -50 mV (ff_cold) stayed within the window, the closest at -7.57 ns against 9.74 ns for the 2 us edge at ss_hot; they have not been run again on the present circuit. Counted from the start of a 1 us edge rather than its midpoint, the release at ss_hot took 5.19 us on that netlist, so the datasheet must give the release time from the PD crossing at half the supply. The row keeps 4.9 % of margin at ss_cold, where the first conversion at Is,max ends 4.76 us after PD falls. The card's coefficient on R, which simulation does not show, lengthens that conversion in silicon (review case V3).

## Benches

Every bench run writes its own `.spiceinit` beside its deck from the kit file (`ngbehavior=hsa`, as signoff sets it and the kit's models expect, one thread), so that a run behaves the same under signoff and under `cti check`; ngspice reads that file in place of any other. Every transient runs with the Gear method, `trtol=1`, `reltol=1e-4` and `gmin=1e-10`, except the release runs with pads, which keep ngspice's default of 1e-12 (section "Release from power-down"); the transfer and offset benches solve their operating point by gmin stepping alone (`noopiter`). At `trtol=3` the T2 latch of one offset sample of 360 (fs_hot, seed 19) flipped within one time step with no trip behind it, and at `trtol=7` a trip moved by up to 3.8 ns at ff_hot. With the trapezoidal rule the currents through the large gate capacitances ring from point to point, at the default truncation limit a latch flipped within one time step in about one reset in twenty, at the default reltol the end of a reset after a long conversion stalled on a time step too small, and at the default gmin so did the fall of PD at fs_cold and ss_cold on the netlist of that time; the release runs with pads have run at it at every corner since commit 35d9ae1. The res_xhigh_po body is a behavioural source with a power in its expression. When the first Newton attempt at an operating point throws a node far out, ngspice prints a range error for it and then solves the point by gmin stepping; the benches accept exactly that sequence and fail on every other error. The same body turns negative some tens of volts across a segment, so an operating point can converge far outside the supply (review case N5). Each bench therefore gives the resistor nodes VDD as a nodeset for its operating point in power-down and refuses a run whose probed nodes leave the supply. The transfer and offset benches start from the settled reset instead, where gmin stepping landed on such a solution in three of 360 offset samples of the drawn-form netlist (VT at 897 V to 1,032 V, or D1A at -10 V). These two benches solve their operating point with node damping, which cuts every Newton step of more than 10 V during the operating point. On the extracted netlist one sample of 360 (ss_cold, seed 34, commit 1b6551e) still landed on VT at -34.5 V with node damping and with VDD as a node set. Where the first point of a run has VT, TH1 or TH2 off the supply, these benches therefore run the deck once more with the three nodes held through the operating point at their reset level, VDD - RT·(2·Ir + Is). That sample then gave 0.136 % FS. Every other deck runs once and unchanged. It kept those samples on the physical solution and moved the figures of the others by 0.0024 % FS and 0.017 ns at most (40 samples and the transfer at each of tt, ss_cold and ff_hot, against the benches without it). Other remedies moved the samples that had converged, because another solution path alone moves dt by up to 0.3 ns through the slow gate lines (VT held during the operating point moved the offset by up to 0.07 % FS, source stepping by 0.007 % FS at tt), and source stepping failed on one sample of the half-width-input netlist.

Each transfer point runs in an ngspice process of its own. Run one after another in one process, a point could stall on a time step that the same point alone passes. A point starts from an operating point in the reset state with PD low, as the offset bench does (below), runs one conversion, a real reset and a second conversion, and stops on the second EOC; dt is the width of the second conversion, and the rate and the active current come from the period between the two EOC at Is,max. The first conversion straight from the settled reset runs about 0.5 ns short at tt and only 0.1 ns short at Is,min, because the comparators' second stages have not settled at the end of a real reset, which moved the INL by 0.019 % FS. The second conversion matched the earlier bench, which released the block from power-down with IR and IS held for the first microsecond and measured the second conversion after release, within 0.001 % of gain and INL at tt, ss_cold, ff_hot, fs_cold and sf_hot, at about half of its CPU time. G4 is read from one MiM unit and one copy of R2 in an operating point of their own, with the corner's models.

| Bench | Where | Pass condition |
|---|---|---|
| Transfer, 11 points over the Is range | signoff, every corner; `cti check` at tt | gain and INL rows; rate and active current printed |
| Is = 0 | `cti check` | no OUT pulse, 4 EOC at most 1.3 times the predicted period apart (review cases R5, Q5) |
| Five conversions at Is,min and at Is,max | `cti check` | exactly one OUT pulse for each EOC (R5) |
| Over range, Is = 10 uA | `cti check` | one OUT pulse per conversion, longer than at Is,max, and conversions go on (Q7) |
| Input range at the lowest threshold | `tests/test_common_mode.py`, ss_cold and ff_hot | the dt slope changes by at most 1 % from the last step of the range to a step that takes TH2 50 mV below its lowest level |
| Release, three releases at Is,min and at Is,max with ideal inputs, the first release also with 2 pF and with 5 pF pads | signoff, every corner | release row |
| Offset, 40 mismatch samples | signoff, every corner | offset row |
| VDD ramp of 100 us, Is,min with T1 set and Is,max with RESET set and the timer idle | `cti check` | first conversion on a settled supply within the window, every earlier one within the slew band (P1, Q2 to Q4) |
| IR outage under PD, between t1 and t2 and during the reset, from an ideal source on IR | `cti check` | first conversion after the release under PD within the window; dt printed conversion by conversion (Q8) |
| Power-down current | signoff, the four hot corners | pd_current row, with every gate input within 50 mV of a rail and the inputs fed from a supply of their own |

The schematic gave these figures in `signoff run signoff/cti_converter.toml -v` on commit 96bf603. The gain error is against G4 with the designed MiM and R2 at the corner, so the device load on RAMP (0.5 % of C in the sizing, plus the floor detector's gate) stays in it.

| Corner | Gain error % | INL % FS | Zero uA | dt at Is,min ns | dt at Is,max ns | Rate kS/s | Active current uA |
|---|---|---|---|---|---|---|---|
| tt | 0.13 | 0.087 | 1.0066 | 102.7 | 1664 | 0.25 | 0.32 | -0.72 to 1.21 | 3.69 |
| ss_cold | 0.86 | 0.089 | 1.0074 | 132.9 | 2159 | 0.32 | 0.32 | -0.64 to 1.28 | 4.76 |
| ss_hot | -0.09 | 0.020 | 1.0001 | 133.5 | 2142 | -0.01 | 0.28 | -0.85 to 0.83 | 4.72 |
| ff_cold | 0.38 | 0.111 | 1.0087 | 77.2 | 1256 | 0.38 | 0.38 | -0.76 to 1.52 | 2.83 |
| ff_hot | -0.26 | 0.029 | 1.0065 | 76.4 | 1248 | 0.23 | 0.37 | -0.87 to 1.33 | 2.84 |
| sf_cold | 0.66 | 0.127 | 1.0095 | 102.7 | 1671 | 0.37 | 0.34 | -0.64 to 1.38 | 3.67 |
| sf_hot | -0.25 | 0.096 | 0.9964 | 103.7 | 1660 | -0.17 | 0.31 | -1.09 to 0.76 | 3.63 |
| fs_cold | 0.56 | 0.102 | 1.0062 | 103.6 | 1671 | 0.30 | 0.36 | -0.77 to 1.37 | 3.75 |
| fs_hot | -0.15 | 0.069 | 1.0051 | 102.8 | 1659 | 0.18 | 0.32 | -0.79 to 1.15 | 3.77 |

The same run gave a power-down current of 2.0 nA (ss_hot) to 3.0 nA (ff_hot) at the four hot corners, with every gate input within 50 mV of a rail and Ir + Is,max drawn from the inputs' own supply (review cases T6 and Q15). Simulation holds R flat over temperature; the card's coefficient is applied only in the sizing's headroom and rate lines.

With each comparator on a bias of its own, `signoff sim signoff/cti_converter.toml transfer offset startup powerdown --schematic` on commit 06ea31b met every row on the schematic at every corner: gain error 0.49 % to 1.46 % (ss_cold), INL 0.006 % to 0.114 % FS (sf_hot), offset from -1.38 % FS (sf_hot) to +1.31 % FS as mean ± 3 sigma of 40 samples, release 2.62 us to 4.50 us (ss_cold) and power-down current 2.0 nA to 3.0 nA. The rate was 247 kS/s to 423 kS/s, and the active current 17.3 uA to 20.7 uA, past the 20 uA stretch goal at ff_hot.

### On the extracted netlist

Since the layout exists, signoff runs every row on the netlist that Magic extracts from it, with wiring capacitance and no wire resistance. `signoff run signoff/cti_converter.toml -v` on commit 6b0ac92 ended in SIGNOFF PASS with these figures, every bench feeding IR and IS from ideal current sources straight into the pins (the release bench also from pads, below). The gain error includes the wiring on RAMP in G4, which added 133 fF, and the wiring on RAMP and RAMPR differed by 0.62 fF.

| Corner | Gain error % | INL % FS | Zero uA | dt at Is,min ns | dt at Is,max ns | Offset mean % FS | Offset sigma % FS | Mean ± 3 sigma % FS | Release us |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.15 | 0.082 | 1.0062 | 102.8 | 1664 | 0.34 | 0.42 | -0.93 to 1.60 | 3.80 |
| ss_cold | 0.86 | 0.086 | 1.0072 | 132.9 | 2159 | 0.37 | 0.40 | -0.82 to 1.56 | 4.91 |
| ss_hot | -0.09 | 0.021 | 0.9995 | 133.7 | 2142 | 0.07 | 0.37 | -1.06 to 1.19 | 4.81 |
| ff_cold | 0.40 | 0.104 | 1.0084 | 77.2 | 1256 | 0.46 | 0.50 | -1.05 to 1.96 | 2.96 |
| ff_hot | -0.22 | 0.032 | 1.0054 | 76.7 | 1248 | 0.34 | 0.51 | -1.19 to 1.87 | 2.92 |
| sf_cold | 0.68 | 0.117 | 1.0089 | 102.8 | 1672 | 0.43 | 0.42 | -0.84 to 1.70 | 3.85 |
| sf_hot | -0.24 | 0.108 | 0.9950 | 104.1 | 1660 | -0.10 | 0.43 | -1.37 to 1.18 | 3.74 |
| fs_cold | 0.57 | 0.098 | 1.0063 | 103.5 | 1671 | 0.37 | 0.45 | -0.99 to 1.74 | 3.86 |
| fs_hot | -0.14 | 0.065 | 1.0047 | 102.9 | 1659 | 0.29 | 0.44 | -1.02 to 1.59 | 3.84 |

The power-down current was 0.33 nA (ss_hot) to 1.29 nA (sf_hot). The rate was 223 kS/s (ss_cold) to 372 kS/s. The active current was 17.2 uA (ss_cold) to 21.2 uA (ff_hot), and at ff_hot it misses the 20 uA stretch goal, which gates nothing.

Before the comparators had a bias of their own (commit 98351cb), INL missed at sf_hot with 0.515 % FS and the offset with -2.05 % FS (mean -0.78, sigma 0.42). Trials on that extracted netlist outside signoff (40 offset samples with signoff's seeds and one transfer run at sf_hot, release runs at four corners) found where both came from:

- The extracted wiring slows each comparator from about 155 ns to about 280 ns. When comparator 1 trips, C1O pulls X1B up to VDDP and MC1PB leaves saturation, which stepped the shared VBP by 10 mV to 14 mV for several hundred ns and slowed a second trip inside that window, so the two smallest Is points bent (review case L2).
- The offset mean followed the wiring on the comparators' folding nodes X1A/X1B and X2A/X2B, about 22 fF on each: without it the mean at sf_hot was -0.33 % FS, without X1's alone -1.48 % and without X2's alone +0.38 %. The other comparator nets moved the mean by less than 0.1 % FS each.
- The bias copy MBN that feeds VBP has its drain at VBP - Ir·RBC, 0.14 V to 0.20 V at ss_cold, tt, sf_hot and ff_cold, where it carries 0.62 uA to 0.78 uA instead of Ir = 1 uA (mismatch seed 1, start of a conversion), so the second-stage sources ran short of their current.
- A resistor from VBP to each comparator's sources brought INL at sf_hot to 0.345 % FS (1 MOhm) or 0.413 % FS (300 kOhm) but delayed the comparators' wake, so the release row missed at ss_cold (5.21 us and 5.18 us). One new diode shared by both comparators gave 0.313 % FS, and a diode of their own for each comparator 0.065 % FS.

With a diode of their own the comparators are isolated from each other and their sources get the full copy of Ir. At the size of the plain bias devices (4.6 um² and 5.4 um²) their mismatch moved each comparator's delay on its own, and a signoff run of that working tree gave an offset spread of 0.66 % FS at fs_cold (+2.19 % FS, the row missed). Bias diode and copy take half the gate area that a source's offset share asks. The sources themselves are drawn at four times that area, because their mismatch also moves each comparator's trip delay, which the sizing's offset line does not count. At the area of the share, 120 fixed-seed samples at ff_cold on the extracted netlist of commit b31e15c gave a mean of 0.48 % FS and a sigma of 0.54 % FS (2.10 % FS as mean + 3 sigma), and at four times the area, on the extracted netlist of the same circuit with the first kick width, 0.38 % FS and 0.48 % FS (1.83 % FS). In signoff's 40 samples of commit 3d44c5c the row held with 1.96 % FS at ff_cold, and of commit 6b0ac92 with 1.52 % FS. A change of the layout reorders the extracted devices and so deals the fixed-seed mismatch draws to other devices, When only the first-hold capacitor changed (commits 35d9ae1 and b31e15c), that figure moved from 1.75 % FS to 2.27 % FS, of which 0.12 % FS was a shift of the offset with no mismatch. The larger sources load each VBPk more, so each comparator's kick MCkBK is four times the minimum width and pulls VBPk below its level within the kick, from where the diode brings it back at once. At the minimum width the first conversion after release at Is,max came 13.4 ns short at ff_hot. The other PMOS copies on VBP still run short of Ir. They were left so, because the reset timer, the floor detector and the release tuning rest on their currents.

### Offset bench

The offset bench (`cti/benches/offset.py`, signoff at every corner with 40 fixed-seed mismatch samples) runs one ngspice process per sample with two transients, at Isa = Is,min + 0.25·FS and at Isb = Is,min + 0.75·FS. Each starts from an operating point in the reset state with PD low, where initial conditions hold RESET high, T1 and T2 low, FIRST low and the timer node 50 mV above the switching level of its inverter, so the reset ends as the transient starts and no settling of the bias is simulated. Each transient stops on its EOC. The start state is checked at the first time point, and each transient must show exactly one reset end, one EOC and one OUT pulse, or the sample is an error of the run. The figure is offset_pct_fs = 100·((Isa - Ir) - dta/G)/FS with G = (dtb - dta)/(Isb - Isa). These runs use the 4 ns step bound.

A conversion from the settled reset state is not quite one after a real reset: the comparators' second-stage nodes are still 40 mV to 140 mV from their settled values at the end of a 0.65 us reset, so the first conversion runs up to about 1 ns short at tt. Against a reference of the second conversion after release, in separate runs of the same seed, the bench agreed within 0.02 % FS on seven of ten samples at tt, ss_cold, ff_hot and ff_cold, and differed by 0.049 % and 0.068 % FS on two samples at tt.

The same signoff run on commit 96bf603 gave these figures with 40 samples at each corner. Every sample of the 360 gave a figure.

| Corner | Mean % FS | Sigma % FS | Mean - 3 sigma | Mean + 3 sigma |
|---|---|---|---|---|
| tt | 0.054 | 0.326 | -0.924 | 1.033 |
| ss_cold | 0.164 | 0.275 | -0.661 | 0.990 |
| ss_hot | -0.359 | 0.301 | -1.261 | 0.544 |
| ff_cold | 0.385 | 0.336 | -0.624 | 1.393 |
| ff_hot | -0.115 | 0.366 | -1.213 | 0.983 |
| sf_cold | 0.285 | 0.287 | -0.577 | 1.148 |
| sf_hot | -0.432 | 0.323 | -1.400 | 0.536 |
| fs_cold | 0.211 | 0.318 | -0.744 | 1.165 |
| fs_hot | -0.079 | 0.312 | -1.016 | 0.858 |

### VDD-ramp and IR-outage benches

`cti check` ramps VDD from 0 V with PD low on a bench copy of the netlist, which adds 4 mV in series with the ramp-side input of one comparator (that comparator reports armed first) and switches that hold T1/T1B, T2/T2B, RESET/RESETB and TM in a chosen power-up state until VDD reaches 0.3·VDD. OUT, EOC and RESET are read against the instantaneous VDD and only above 0.4·VDD. The first conversion that starts once VDD has settled must carry exactly one OUT pulse within the release window of the settled width (two conversions later in the same run), conversions must go on, and every earlier conversion must carry exactly one OUT pulse between the settled width shortened by the supply slew, settled·k/(k + s) with k = Ir/C and s the VDD slew (review case Q2), and the settled width, each within the window.

Two ramp runs stand in `cti check`, each 100 us long: Is,min with comparator 1 first and T1 set at power-up (review case Q3), and Is,max with comparator 2 first and RESET set with the timer idle (Q4). A third run opens IR, fed from an ideal current source with nothing on the pin, for 1 us three times at Is,min: while PD is high (PD falls 3.5 us after IR returns), 20 ns after an OUT rise (between t1 and t2) and 20 ns after an EOC rise (during the reset); it prints dt conversion by conversion. The other power-up states, the other skews and the 1 ms ramps cost 130 s to 200 s of CPU for each 100 us run and about 1,240 s for each 1 ms run, so they ran once outside CI, on a copy of the release-study netlist with a supply detector of about the same size (PMOS diode 4/1, sense device 0.84/1 against 4.82/1 and 0.79/1 as sized now).

Without the supply detector the block started converting at about VDD = 1.0 V, where comparator outputs at 0.42 V already read as armed. At Is,min the first pulses came at 1.05 V to 1.16 V and lasted 126 ns to 230 ns against about 84 ns, and with T1 set at power-up OUT was high for 13.5 us from about 0.5 V. At Is,max with RESET set and the timer idle EOC went high from about 0.63 V with no OUT pulse. The first conversion after VDD settled was right in every state. With the detector all twelve power-up states with comparator 1 first, three with comparator 2 first and the Is,max case passed on the 100 us ramp, and one state on the 1 ms ramp, with the first reading at 1.57 V and 1.54 V. Readings between the release of the detector and the final supply are short by up to 6 % on a 100 us ramp (review case Q2) and long by up to 3.2 % on a low steady supply (1.40 V at ff_hot, review case D2), so the first valid reading is the first conversion after VDD has settled. The judge of the earlier conversions therefore requires one OUT pulse per EOC with a width between the settled width shortened by the slew, less the window, and 5 % above the settled width; a stale-latch pulse as in review cases P1 and Q3 is several times longer.

The IR outage gives two wrong readings when IR opens between t1 and t2 or during the reset: the pulse in progress holds, because the IR gate line holds for about 100 ns, but the two conversions after IR returns read +223 ns and +15 ns, or +285 ns and +17 ns, against a settled 105 ns at tt (+199 ns and +16 ns, or +251 ns and +18 ns, against 100 ns in `cti check` on commit 07747e1). An outage under PD gave no wrong reading in `cti check`, where IR comes back 3.5 us before PD falls, at tt and Is,min alone. IR may therefore be opened or switched only while PD is high (review case Q8). This note gives no lead by which IR must be back before PD falls: with that lead of 3.5 us and no capacitance at the pin, runs outside the project's benches put the first conversion at Is,max outside its window at ff_hot (review row Y4), and no run of the project holds any lead at every corner. The first conversions after a release that follows the return of IR can therefore read long, by more than the window. The same holds at power-up, because the supply detector reads a copy of Ir and reports a good supply while Ir is missing: with IR connected 5 us after VDD settled, EOC stayed high for 20 us with no OUT pulse and the first three conversions after IR arrived read +78 ns, +7.5 ns and +0.8 ns (review case D3). PD must therefore be held high at power-up until IR is present, and the first conversions after that release can read long, since no run of the project sets how long IR must be present before it. With a pad on IR they read longer (review row Y2): Ir must first charge the pad and the IR gate line to the diode's voltage, and at 1 uA each pF takes 1 us per volt. The supply must also stay steady during a conversion: the thresholds follow VDD while the ramps are referred to VSS, about 3.9 ns per mV between t1 and t2 at ss_cold at Is,max, and an 80 mV dip for 2 us read +309 ns (review case D4). An OUT pulse that PD or the detector cuts short comes without an EOC and is void.

The one-pulse-per-EOC bench does not show the stale latch, because the false pulse is followed by exactly one EOC.
