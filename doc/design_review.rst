Design review table
===================

We keep one row here for every failing case found in the plan "CTI converter and input mux: architecture", with its severity, the change it caused and the test or run that will show it. Rows R1 to R8 restate the findings of "Design review of the architecture", while rows P1 to P3 were found later by reading the plan and the specification, with nothing simulated. Rows S1 to S3 were found by the sizing from the gm/ID tables, and rows T1 to T8 by one fresh reviewer who read only the architecture, the locked rows and the changed plan in "CTI converter" and "Sizing", with small decks of the reviewer's own at sizes the reviewer chose. Rows N1 to N4 were found by the first transient runs of the converter netlist. Rows V1 to V9 were found by a second fresh reviewer, who read only the architecture, the locked rows and the converter and sizing notes as changed for the netlist, with decks of the reviewer's own on that netlist. Rows D1 to D7 were found by a fourth fresh reviewer, who read only the architecture, the locked rows and the supply detector as the converter and sizing notes describe it, with decks of the reviewer's own on the netlist of commit 9ceb1c6; the same reviewer found no failure with PD toggled on a supply ramp, in the power-down current of the detector (6 pA to 38 pA more) or in the release row at ff_hot and ss_hot. Rows L1 to L4 were found by the first runs of the benches on the extracted netlist of the converter layout. Rows W1 to W9 were found by a third fresh reviewer, who read only the architecture, the locked rows and the release change in "CTI converter", with decks of the reviewer's own on the netlist of commit 55680c4. In its runs at tt the same reviewer found no failure with PD pulses of 3 ns to 400 ns between t1 and t2 or during the first hold, or with Is = 0 or 10 uA during release, and an operating point at ff_hot gave 3.07 nA of power-down current with the new devices. Rows C1 to C3 were found by the crossing study of the extracted converter ("Crossing study of the SKY130 converter"), rows Y1 to Y3 by runs with pads on the inputs, and row Y4 by IR-outage and power-up runs without them. Rows Z1 to Z8 were found by another fresh reviewer, who read only the requirements and the plan that replaced CCR by a PMOS in accumulation and held VGH and TMS at VSS in power-down, with decks of the reviewer's own on a copy of the extracted netlist of commit b5d0b3f with that device added. Rows X1 to X10 were found by another fresh reviewer, who read only the architecture, the locked rows and a plan tried against C1 (the timer source on a diode of its own and a first hold of one timer period), with decks of the reviewer's own on that plan's schematic netlist; the plan was withdrawn. The netlist, its transfer, release and power-down benches and ``cti check`` are built today, while the converter layout and the offset and VDD-ramp benches are not, so several tests and runs below stand in ``signoff/pending`` under the names given.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The tt check used to run inside ``cti build``. A planted halved ramp capacitor (gain -50 %) or a half-width input device (offset near 5 % FS) therefore made the fault's build fail, and signoff recorded a failed build instead of a caught fault.
     - Stops the faults check.
     - ``cti check`` is a stage of its own, run by ``make`` after ``cti build``. Fault builds run ``cti build`` alone.
     - Partly in place. ``cti check`` is a make stage of its own after ``cti build``. ``tests/test_check.py::test_check_fails_on_halved_ramp_capacitor_while_build_passes`` applies ``tests/faults/halved_ramp_capacitor.patch`` to a copy, where ``cti build`` succeeds and ``cti check`` exits non-zero. The signoff fault entries wait for the layout (``release1:fault:halved_ramp_capacitor`` and ``release1:fault:half_width_input_device``).
   * - R2
     - At FF 85 C the offset budget referred the comparator offsets to nominal R (9.8 mV instead of 7.0 mV at the lowest R) and the mirror and R1/R2 mismatch to Is,max instead of Ir. It also left nothing for the mean (trip delay difference and charge returned to RAMP). Mean plus 3 sigma came to 2.1 % to 3.1 % FS against a 2 % limit.
     - Stops the offset row.
     - The budget is kept in nA at the lowest-R corner with mirror and resistor terms referred to Ir. The mean is held to 15 nA (dtau at most 3 ns) and 3 sigma to 85 % of its share.
     - The offset line of the design record follows the fix, and ``tests/test_budgets.py`` checks the budget function against a hand-calculated case. The offset bench (``cti/benches/offset.py``) on the schematic gave mean ± 3 sigma within -1.28 % to +1.39 % FS over nine corners with 40 samples each, before the supply detector went in (see "CTI converter", section "Offset bench"); the extracted row waits for the layout (``cti_converter:spec:offset``).
   * - R3
     - At SS -40 C with high R, the card's tc1 of -1.47e-3/K raises R·Is,max to 0.83 V and puts TH2 at 0.78 V, below the comparator input range. ngspice drops tc1 on the expression-valued res_xhigh_po body and gives 73.89 kOhm at every temperature, so simulation cannot show the case.
     - INL and gain at risk in silicon, only margin lost in simulation.
     - R near 110 kOhm and RT near 12 kOhm. Headroom is checked with the card's coefficient applied.
     - Partly in place. The card's coefficient is -2.47e-3/K at the nominal sheet value (-1.47e-3 - 5e-7·rs), not -1.47e-3/K, so silicon is 18.2 % high at ss_cold. The sizing applies the whole expression and ``tests/test_sizing.py`` checks the ss_cold headroom with and without it against a hand calculation. The crossing run with R scaled by the coefficient is listed as ``release1:study:crossings``.
   * - R4
     - Release from power-down at SS with high R and C. Copy gates pulled to ground in power-down need about 2 us to recharge and settle, while a fixed 0.2 us one-shot started the ramp well before that. The bench also looked at mid-range Is only.
     - Stops the release row.
     - Power-down cuts the copies at their cascode gates and leaves the mirror gates on their diodes. The reset is held for a minimum time that the sizing derives. The figure is taken at Is,min and Is,max and the larger value is reported.
     - The release bench (``cti/benches/release.py``) on the schematic at all nine corners at Is,min and Is,max, largest time 4.63 us at ss_hot on commit 513f16c and 4.50 us at ss_cold on the drawn form of commit 96bf603 (see "CTI converter", section "Release from power-down"); the extracted row waits for the layout (``cti_converter:spec:release``). ``tests/test_startup.py::test_larger_release_time_wins_in_both_orders`` takes the larger time with either current slower.
   * - R5
     - A plain XOR pulses for a few ns at every re-arm and reads an input below Ir (an open mux channel) as C·R, which looks like Is = 2·Ir. After power-up with the MiM at 0 V both triggers report tripped, so an edge-fired one-shot never fires. If the upper OTA returned its tail at t1, VT would dip by RT·Ir while the lower comparator is still deciding.
     - Can spoil every row while no row fails.
     - Latched trips, both OTAs returned together at the end of the conversion, OUT = T1 AND NOT T2 AND NOT RESET and a level-sensitive reset. The typed specification must keep Is,min - Ir at twice the offset limit or more. P1 later changes when the reset ends.
     - ``cti check`` runs Is = 0 (no OUT pulse), five conversions at Is,min and at Is,max (exactly one OUT pulse for each EOC) and two VDD ramps with PD low from a power-up state with T1 set or with RESET set, and the latched trips, the gated OUT and the level-sensitive reset are in the netlist. The range rule is in the typed specification and ``tests/test_spec.py`` checks it at the limit and one step past it.
   * - R6
     - On a 2-core runner, the offset row (nine corners by 40 runs at 3 s) run three times, together with transfer, faults, tables, DRC and LVS, did not fit in 60 minutes, and no stage had been timed.
     - Stops CI from landing.
     - A core-second budget of 4,510 against 7,200. An offset sample is one ngspice run of at most 1.5 s, tables are swept only at the specification's corners, the three signoff runs go side by side and SG13G2 carries no faults in the first release.
     - Partly in place. CI prints the time of each stage and the core-seconds of the whole run, which took 45 min 49 s and 5,151 core-seconds on two cores at commit 019dbbe with every converter row on the extracted netlist (41 min 11 s and 4,827 at commit 3f4d38b, before the layout). The CI budget note gives the offset sample (6.4 core-seconds) and the transfer run (84) at tt on the drawn form, DRC, LVS and extraction of the whole converter (13.5, 4.5 and 3.9 core-seconds), the cost of a planted fault and the budget of the first release, which at about 16,005 core-seconds misses 6,500. The two layout faults that rerun a whole extracted row run only with ``signoff run --release``, which on commit 07747e1 caught both in 52 min of wall time on six cores.
   * - R7
     - Two comparators sized for the offset budget add 2 % to 4 % of C to RAMP as device capacitance, which equation (4) with extracted C leaves out. Pairs enlarged for R2 push this towards 5 %.
     - Uses up most of the gain margin.
     - The sizing computes the load from the tables and chooses C and the input pairs together, keeping the load under 3 % of C. Where it cannot, the pairs go into an isolated p-well tied to their common source.
     - In place. The sizing computes the load from the tables and writes it into the design record, which showed that one shared ramp cannot meet this and R2 together (case S1). On the extracted netlist RAMP carries the same gates as on the schematic (MC2IA, drawn as four fingers of 10.11 um by 2 um, and MFDN), the record's 14.6 fF, plus the drain junctions of MRST (1.54 um², 11.2 um) and MSNKC (0.19 um², 1.9 um), a few fF, so the device load stays near 0.5 % of C. The gain row on the extracted netlist, with the wiring in G4, gives -0.11 % to +1.02 % over the nine corners (commit 07747e1).
   * - R8
     - A positive human-body-model pulse on a pad reaches VSS only through the pd2nw diode, VDD and a rail clamp that the plan did not contain. A bench that holds VDD with an ideal source hides the missing clamp.
     - Risk to the stretch row.
     - The mux carries its own VDD-to-VSS clamp built from own devices, and the bench leaves VDD floating on the block's decoupling.
     - Not built yet. The bench for both polarities is listed as ``release1:bench:hbm`` and the mux cell as ``release1:cell:cti_mux4``.
   * - P1
     - EOC is high only while both latches are tripped, and the reset ended when EOC fell once its minimum time had passed. On a slow VDD ramp with PD low and C at 0 V, both latches set and the minimum time runs out while the comparators are still waking. If comparator 2 reports armed a few ns before comparator 1, T2 clears, EOC falls and the reset ends with T1 still set. OUT rises at once and stays high until t2, about 0.59 us at Is,min (164 mV at 0.278 V/us) instead of 0.1 us, which reads 1.5 uA in place of 0.25 uA. The VDD-ramp bench and the one-pulse-per-EOC bench would both pass.
     - False first reading after power-up that no row or own bench shows.
     - The reset starts when both latches are tripped and ends only when both latches are clear and the minimum time from its start has passed. The rule is stated in "CTI converter", section "Reset and latches".
     - The VDD-ramp bench of ``cti check`` (``cti/benches/powerup.py``): two 100 us ramps in CI, Is,min with comparator 1 armed first and Is,max with comparator 2 first, each with a first conversion on the settled supply within the release window and every earlier conversion within the slew band; twelve power-up states with comparator 1 first and three with comparator 2 first ran once outside CI on a netlist with the supply detector and passed. ``tests/test_powerup.py`` covers the judges. The run at the crossings waits for ``release1:study:crossings``.
   * - P2
     - Sensors source current into the pads and a deselected pad is open. Nothing limits the source's compliance, so a sensor on a higher supply lifts its pad until the pd2nw clamp conducts into VDD, and the pad-side junction of the deselected PMOS is forward biased and can inject current into OUT. With two muxes, three deselected sensors at 5 uA and three references at 1 uA put 18 uA into VDD while the converter draws under 0.2 uA in power-down. A regulator that cannot sink current then lets VDD climb above 1.8 V. The leakage row sweeps the pad only up to VDD and the other benches hold VDD with an ideal source, so every row would pass.
     - Can lift VDD and disturb the selected channel in the application, and no row shows it.
     - Pad sources must be fed from the mux's own VDD, so that an open pad stops at VDD. The rule is stated in the port table of "CTI input mux".
     - Not built yet. A mux bench with every deselected pad driven by a source whose compliance ends at VDD and with VDD from a source that cannot sink current, listed with the leakage row as ``cti_mux4:spec:leakage``. The mux cell is listed as ``release1:cell:cti_mux4``.
   * - P3
     - release_us stopped at the first OUT pulse with the settled width, so wrong pulses before it were skipped, and a user cannot tell them from valid ones. The start-up budget assumed that a second conversion cannot end inside 5 us at Is,max. With low R and C, t2 is about 1.64 us (528 mV at 0.323 V/us), so with a 0.2 us reset two conversions end by about 3.7 us, and at Is,min one conversion takes about 0.8 us. A first pulse that is 20 % wrong because a copy or comparator has not settled, followed by a right one, gives a figure under 5 us.
     - The release row can pass although the first reading delivered is false.
     - release_us runs to the trailing edge of the first OUT pulse of any width after release, and the figure fails if that pulse is not within 0.5 % of full-scale dt of the settled width. The definition is stated in "CTI converter", section "Release from power-down".
     - The release bench reports the first conversion after each release, with ``tests/test_startup.py::test_wrong_first_pulse_then_right_one_is_infinite`` and ``test_first_width_just_inside_and_past_the_window``. Schematic runs at all nine corners on commit 55680c4; the extracted row waits for the layout.

Review of the reset, pad-source and release rules
-------------------------------------------------

The review of the plan changes made for P1 to P3 is recorded below.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 24 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - Q1
     - By reasoning. The rule table in "CTI converter", section "Reset and latches", starts the reset only when T1 and T2 are both set and counts the minimum time from that start, while the section "Release from power-down" holds the reset after the fall of PD. Take PD asserted between t1 and t2 at Is,min. If the reset follows the table, release finds T1 set, T2 clear and no reset, and OUT is high from the ramp start to t2, about 0.59 us where 0.1 us is correct. If the reset is held through PD but timed from a start before PD, its minimum time has run out at release. The ramp then starts as soon as the comparators wake, while the cascode gates are still recovering, and the first pulse misses the window by far more than 7.5 ns.
     - Blocks the release row if built from the table.
     - RESET is high while PD is high, and its minimum time is counted from the later of the reset start and the fall of PD, with the timer held cleared during PD. The RESET row of the table names PD as a second start. We adopted this fix in "CTI converter", section "Reset and latches".
     - The release bench asserts PD just after t1 of the third conversion and again at the EOC of the first conversion after that, and judges the first conversion after each release. All six first conversions at each of the nine corners came within 3.6 ns of the settled width (commit 513f16c).
   * - Q2
     - By reasoning. On a slow VDD ramp with PD low, the reset starts as soon as the latches and comparators work, and its minimum time runs out long before VDD settles. Nothing holds the reset until VDD is final, so the first conversions run on a rising supply. VT and both thresholds follow VDD while RAMP falls at Ir/C, so dt is short by s/(Ir/C + s) for a VDD slew s. A 100 us ramp to 1.8 V (18 mV/us against 0.278 V/us) makes dt at Is,max about 6 % short (about 90 ns), and a 1 ms ramp still gives 0.64 % (9.6 ns) against the 7.5 ns window. The VDD-ramp bench of "CTI converter", section "Benches", then fails its first-pulse check unless the ramp is slower than about 1.3 ms, and the bench does not state the ramp time.
     - Risk to the own VDD-ramp bench. No row would show it.
     - A supply detector (MSDP, MSDN, MSRP, MSRN, MSRH) holds the logic in power-down (PDL) until VDD carries a PMOS VSG and an NMOS VGS at a quarter of Ir, 1.37 V to 1.75 V over the corners in the sizing's line, so the reset and the longer first hold are counted from its release. Readings between that release and the final supply are short by up to 6 % on a 100 us ramp, and the first valid reading is the first conversion after VDD has settled.
     - The VDD-ramp bench of ``cti check`` with 100 us ramps at Is,min and Is,max; the 1 ms ramp (about 1,240 s of CPU per run) ran once outside CI on a netlist with a detector of about the same size and passed with the first reading at 1.54 V.
   * - Q3
     - By reasoning. At power-up the latches and RESET take whatever state the supply ramp leaves, and the gates and latches work at a lower VDD than the folded-cascode comparators. A guess is logic from about 1.0 V to 1.2 V at SS -40 C, where the pfet needs 1.0 V to 1.15 V at 1 uA, and comparators from somewhat higher. If T1 comes up set with T2 and RESET clear, OUT is high from the moment the logic works until comparator 2 wakes and sets T2. On a 1 ms ramp this pulse can last tens to hundreds of us, and EOC follows it as it would a valid reading.
     - Risk to the own VDD-ramp bench. No row would show it.
     - While the supply detector reports low VDD, PDL holds RESET high and clears both latches, which holds OUT and EOC low. Without it OUT was high for 13.5 us from about 0.5 V with T1 set at power-up.
     - The VDD-ramp run of ``cti check`` at Is,min with T1 held set until 0.3·VDD; the other power-up states outside CI, as in P1.
   * - Q4
     - By reasoning. A minimum time "counted from the start of the reset" invites a timer fired by the start event. If VDD comes up with RESET high and the timer idle, the held reset keeps RAMP at VDD, both comparators report armed and both latches clear. The start condition (both latches set) then never occurs, the timer never runs and RESET never ends. The block stays dead until PD is toggled, which is the failure the level-sensitive reset was meant to remove.
     - No row would show it.
     - The timer runs whenever RESET is high and is cleared whenever RESET is low (for example a current charging a capacitor that RESET discharges), so its state follows the level of RESET and nothing waits for an edge. We adopted this fix in the same section.
     - The VDD-ramp run of ``cti check`` at Is,max with RESET held set and the timer idle until 0.3·VDD. Without the detector this run failed with an EOC that carried no OUT pulse on the rising supply; no state hung.
   * - Q5
     - By reasoning. During the reset both thresholds sit at VT, so a comparator reports armed only once RAMP is above VT by more than its offset. VDD - VT = RT·(Ir + Is) is 23 mV at Is,min with low RT, but at Is = 0 (an open IS channel) it is only RT·Ir, 12 mV nominal and 10.2 mV with low RT. If the ramp sink stays on during the reset, the PMOS reset switch also drops Ir·Ron, a guess of 5 mV to 10 mV at SS -40 C. A 3-sigma comparator offset of 3.6 mV then leaves a few mV or nothing. With this change a latch that does not clear holds the reset for ever, where the earlier rule gave a false pulse. The own bench "Is = 0 gives no OUT pulse" passes on a hung block.
     - No row would show it.
     - Size the reset switch so that Ir·Ron stays below about 1 mV at SS -40 C (a guess of 10 um by 0.25 um), or turn the ramp sink off while RESET is high. The sizing checks RAMP - VT at Is = 0 against the switch drop and the 3-sigma offset at every corner. The Is = 0 bench also requires EOC at the expected rate, because at Is = 0 a conversion ends at t1 (about 0.44 us at tt).
     - Partly in place. The re-arm line of the design record gives RAMP - VT at Is = 0 with the reset boost of case T3, less the reset switch drop and the 3-sigma comparator offset, at every corner (14.3 mV at ff_hot on SKY130, from ``cti size`` at commit f77db5a). The Is = 0 bench of ``cti check`` requires no OUT pulse and four EOC at most 1.3 times the predicted period apart, at tt without mismatch. The Is = 0 conversion in each offset sample (case T3) waits for the offset bench.
   * - Q6
     - By reasoning. The planted half-width input device gives an offset near 5 % FS, which is 17.5 mV at the thresholds with low R. If its sign works against re-arming, only about 5 mV of the 23 mV margin at Is,min with low RT is left, before the switch drop of Q5. The fault copy can then hang on the transfer bench at the ff corners and deliver no figure at all. Which sign the patch produces is a guess.
     - Minor.
     - A missing figure in a fault run counts as an error of the run, never as a catch. The fault is planted on the input device whose offset helps re-arming, so the offset row catches it by value.
     - The offset bench exits non-zero when a sample gives no figure, and ``tests/test_offset.py`` checks that for a missing or garbled output, a conversion without or with two OUT pulses and a missing EOC. The half-width fault ``half_width_input_device`` halves MC2IB, the threshold-side device of comparator 2, whose offset delays the trip and helps re-arming; it runs with ``signoff run --release`` because it reruns the 360 extracted offset samples (see R6).
   * - Q7
     - By reasoning. The reset starts only when both latches are set, and no timeout ends a conversion. Above the range, TH2 = VT - R·Is leaves the comparator input range, whose bottom the plan puts near 0.85 V. This happens once R·Is passes about 0.88 V, at about 8 uA nominal, 7 uA with high R and 6.3 uA at SS -40 C with the card's coefficient, only about 25 % above Is,max. A sensor at the end of its compliance or a short at the pad gives such a current. If comparator 2 does not trip before RAMP reaches the compliance of the sink, T2 never sets, OUT stays high and no EOC comes until PD is toggled. Whether the starved comparator still trips at 6 uA to 8 uA is a guess, and at a few times Is,max it cannot.
     - No row would show it.
     - A floor detector on RAMP, or a conversion timeout from the reset timer, sets T2 when RAMP falls below the lowest valid threshold with margin, or when a conversion lasts about 1.5 times the longest valid one. An over-range input then gives a full-length pulse and a normal reset, which the datasheet states.
     - A floor detector on RAMP (MFDP, MFDN) sets T2 once RAMP falls below the range, 206 mV below the lowest threshold in silicon at ss_cold (floor line of the design record). The over-range bench of ``cti check`` at Is = 10 uA requires one OUT pulse per conversion, longer than at Is,max, and three conversions at the predicted period (2.98 us pulses at tt from ``cti check`` at commit f77db5a). The crossings run is listed as ``release1:study:crossings``.
   * - Q8
     - By reasoning. Ir feeds the ramp sink and the comparator bias, and the IR mux opens IR when EN is low and during a select change. With Ir at 0 the ramp stops and the comparators lose their bias. If IR opens between t1 and t2, OUT stays high through the outage, so 1 us of outage at Is,min turns a 0.1 us pulse into 1.1 us, which reads Is - Ir = 2.75 uA. If IR opens during the reset, the latches cannot clear until Ir returns, and by then the minimum time has run out, so the ramp starts with unsettled copies as in Q1. Every bench keeps IR connected.
     - No row would show it.
     - The IR mux is enabled and switched only while PD is high, as the converter note states, so the held reset after PD covers the restart. The note gives no lead from the return of IR to the fall of PD (rows Y2 and Y4), so the first conversions after it can read long. A detector that holds RESET while the Ir mirror gate is low would also cover a reference that opens by itself.
     - The IR-outage run of ``cti check`` at Is,min at tt: an outage under PD gave no wrong reading with IR back 3.5 us before PD falls, while an outage between t1 and t2 or during the reset gave two wrong readings after IR returned (+223 ns and +15 ns, +285 ns and +17 ns against 105 ns at tt, on a netlist with the supply detector). The rule stands in "CTI converter", section "VDD-ramp and IR-outage benches", and in ``tests/misses.md``; no run of the project holds that lead at the other corners, and a channel switch of the mux is not simulated yet.
   * - Q9
     - By reasoning. When the minimum time has already passed (after power-up, or after PD with the timing of Q1), the reset ends on the clearing of the last latch. If that latch is T1 and the reset logic sees T1 fall before the OUT gate does, OUT = T1 AND NOT T2 AND NOT RESET is high for the skew between the two paths, a guess of 0.1 ns to 1 ns. The release figure counts a pulse of a few ns as the first pulse, and the one-pulse-per-EOC bench would count one pulse too many. Charge from the opening reset switch lifts RAMP away from both thresholds, so no comparator trips at this point.
     - Minor. Risk to the release row if the runt reaches the threshold of the figure script.
     - Only the falling edge of RESET is delayed at the OUT gate, by a few gate delays (about 1 ns), so the gate sees RESET fall after both latch outputs are low.
     - The OUT gate sees RESET through RESDB = NOR(RESET, RD4), whose falling edge comes four gate delays late. ``tests/test_bench.py``, ``tests/test_transfer.py``, ``tests/test_startup.py`` and ``tests/test_powerup.py`` refuse a 0.3 ns runt before the right pulse, ``cti check`` requires one OUT pulse per EOC, and no runt came in the release runs at nine corners or the VDD-ramp runs.
   * - Q10
     - By reasoning. At SS with high R and C (about 126.5 kOhm and 4.1 pF, slope 0.244 V/us) the first conversion at Is,max ends about 2.93 us after the ramp start (83 mV from VDD to VT plus 0.63 V), so the held reset and the comparator wake must fit in about 2.0 us. The window there is 0.5 % of 1.95 us, 9.7 ns, which is 2.4 mV at TH2, or 19 nA (0.38 %) of the 5 uA tail copy at the instant of t2. A ramp-sink error common to t1 and t2 cancels, so the sink needs about 0.5 % on average between t1 (about 0.86 us after the start) and t2, and each comparator delay must be within about 3 ns of its settled value. With the mirror gates kept on their diodes these targets look reachable if the cascode gates and the comparator bias recover within about 1 us, which is a guess. The plan derives the minimum time "from the mirror settling" without a target, so the sizing has nothing to check it against.
     - Risk to the release row.
     - The sizing derives the hold after PD from these targets at every corner, writes the release budget (hold, wake and first conversion at Is,min and Is,max) into the design record and rejects a specification whose budget exceeds 5 us.
     - The release line of the design record (wake of VBP, first hold, first conversion) gives 4.43 us at ss_hot and 4.88 us at ss_cold with the card's coefficient on R; the release bench gave 4.63 us at ss_hot and 4.36 us at ss_cold on the schematic (commit 55680c4), so the line is 0.2 us short at ss_hot. ``tests/test_sizing.py::test_release_at_is_max_against_hand_calculation`` checks the line by hand.
   * - Q11
     - By reasoning. The same minimum time ends every reset and the hold after PD. If the hold must be 1.5 us to meet Q10, every conversion at Is,max at SS takes about 2.93 us plus 1.5 us, which is 226 kS/s, where the plan's 0.2 us reset gave about 320 kS/s. A 2.0 us hold gives 203 kS/s. In silicon the card's coefficient lengthens t2 to about 3.2 us at SS -40 C, and a 2.0 us hold then gives 193 kS/s, which runs with the flat R of the models do not show.
     - Risk to the stretch rate row.
     - The sizing gives two times, a short reset for every conversion (RAMP recharge and comparator recovery, about 0.2 us) and a longer hold after PD and after the supply detector of Q2. Each is checked against its own row.
     - The design record holds the reset of every conversion (the timer line, 0.54 us at ff_cold to 0.77 us at ss_hot on SKY130) and the first hold after power-down (first_hold line, 1.5 timer periods, 0.81 us to 1.16 us), from ``cti size`` at commit 55680c4. The rate row is printed by the transfer bench at every corner (257 kS/s at ss_cold on the schematic). The crossing run with R scaled by the coefficient waits for ``release1:study:crossings``.
   * - Q12
     - By reasoning. The figure takes the first OUT pulse after release and passes over conversions that end with EOC but no pulse. If the first conversion at Is,min swaps its trip order (the Is tail copy more than 20 % behind the Ir copy at t1, or a stale T2 as in Q1), it reports Is at or below Ir, and the figure moves on to the second conversion. At SS with high R and C a conversion at Is,min takes about 0.8 us plus the reset, so the second pulse ends before 5 us for any hold below about 1.7 us, and the larger time still comes from the first pulse at Is,max. The row passes with the first reading lost.
     - Risk to the release row.
     - The figure runs to the end of the first conversion after release, marked by its EOC, and fails if that conversion carries no OUT pulse, more than one, or a width outside the window.
     - ``tests/test_startup.py::test_eoc_only_first_conversion_is_infinite``; the release row on the schematic at all nine corners.
   * - Q13
     - By reasoning. The row holds only a maximum of 5 us. The definition makes the figure fail on a first pulse outside the window, but a time is still measured. If the script reports that time (3.2 us, for example) and flags the window elsewhere, signoff passes the row. The same applies when no pulse comes at all (a hung block as in Q4), where a missing figure could be skipped.
     - Risk to the release row.
     - A first pulse outside the window, a missing pulse or a missing EOC is reported as a release time above the limit (infinity), and the definition says so.
     - The script prints ``release_us = inf``, which signoff reads as no value and fails (seen in a probe run of a scratch configuration). ``tests/test_startup.py`` covers a run with no pulse or EOC, a missing later release and a 0.3 ns runt, each giving an infinite figure.
   * - Q14
     - By reasoning. The 7.5 ns window is quoted at the nominal gain. Full-scale dt is about 1.95 us at SS with high R and C (9.7 ns) and about 1.09 us at FF with low R and C (5.4 ns). A fixed 7.5 ns is therefore 38 % looser than 0.5 % at FF and 23 % tighter at SS. The settled width is not defined, and full-scale dt needs the settled widths of both runs, which are taken separately. A settled width from the fifth conversion at SS makes the Is,max run about 20 us long, which the start-up line of the CI budget (400 core-seconds for both kits) has to carry. That run time is a guess.
     - Minor.
     - The window is 0.005·(dt(Is,max) - dt(Is,min)) from the settled widths at the same corner, combined after both runs, and the settled width is the width of a stated later conversion.
     - The window comes from the settled widths of the second conversion after the first release in both runs; ``tests/test_startup.py::test_settled_widths_in_the_wrong_order_fail``. A release run pair costs about 80 s of CPU at tt and up to about 110 s at ss_hot (runs on commit 55680c4).
   * - Q15
     - By reasoning. The power-down current row measures the VDD current with PD high and both input currents applied. If its bench follows the new rule of "CTI input mux", section "Ports", and feeds IS and IR from the same 1.8 V supply, Ir plus Is,max (6 uA) appears in ``powerdown.idd_pd_na`` against 200 nA, thirty times the limit. In the application the supply also carries these currents in power-down.
     - Risk to the power-down current row through the bench wiring. Minor otherwise.
     - The figure definition states that the input sources sit on a separate supply and are not counted, and the datasheet states that power-down does not stop the pad sources.
     - The power-down bench feeds IS and IR from a supply of their own, measures only the VDD branch and refuses a run in which that supply does not deliver Ir + Is,max (``tests/test_powerdown.py``). On the schematic it gave 2.05 nA at ss_hot on commit 55680c4. The extracted row waits for the layout (``cti_converter:spec:pd_current``).
   * - Q16
     - By reasoning. A source whose compliance ends at VDD cannot lift a pad above VDD, so the supply bench of "CTI input mux", section "Supply bench", passes for any mux, including one with a leaky pd2nw clamp or switch. The rule binds the user's circuit, and no bench of the block can show that it is kept.
     - No row would show it.
     - The datasheet gives the pad range as VSS to VDD and states the rule as an application condition. The supply bench drives the deselected pads with sources whose compliance ends above VDD (3.3 V, for example) and prints the rise of VDD and the current into OUT, so the cost of breaking the rule is a figure.
     - Not built yet. The supply bench, listed with the leakage row as ``cti_mux4:spec:leakage``.
   * - Q17
     - By reasoning. The rule parks every open pad at VDD, so the last point of the leakage sweep becomes the operating point of every deselected pad. A sweep from 0 V to VDD in 0.3 V steps reaches 1.8 V only at the sixth step, and 6 × 0.3 in floating point is just below 1.8. A half-open range up to VDD therefore stops at 1.5 V, and at a supply that is not a multiple of 0.3 V (a low-supply crossing, for example) the grid never reaches VDD. The error is small because diode leakage varies little between 1.5 V and 1.8 V, but the point the rule relies on is not measured.
     - Minor.
     - The sweep points are 0 V and every 0.3 V step below VDD, with VDD itself as the last point.
     - Not built yet. A unit test of the sweep points at 1.8 V and at a supply that is not a multiple of 0.3 V, beside ``cti_mux4:spec:leakage``.
   * - Q18
     - By reasoning. With the rule every deselected pad waits at VDD, 1.2 V above the IS or IR pin (about 0.6 V). Selecting it dumps the charge of the pad, its clamps and the sensor wiring into the input diode. With a guessed 5 pF this is 6 pC, as much as 1.25 uA delivers in 4.8 us. The last few mV decay with the diode's 1/gm (about 30 kOhm near 1 uA) and 5 pF, about 0.15 us per time constant, so reaching 0.38 % takes about 1 us. The conversion in progress at a select change is wrong, and on the IR mux the ramp slope and the comparator bias move as well. No row or bench switches a channel.
     - No row would show it.
     - Each deselected pad is steered into a dummy NMOS diode like the IS and IR input, so it waits near the operating level, which also makes the pad-source rule unnecessary. The cost is the deselected source currents, 18 uA for both muxes. Otherwise the datasheet asks for a select change under PD, or for the first conversion after it to be dropped.
     - Not built yet. A channel-switch bench of the mux and converter with the extracted pad capacitance plus a sensor load, which checks the first and second pulse after a select change.
   * - S1
     - Found by the sizing from the SKY130 tables. With one ramp for both comparators, comparator 1's tail is held by its TH1 side after its trip, so the gate of its ramp-side device no longer follows the ramp, with or without its own p-well. About 4 fF/um² over the 60 um² to 80 um² that the offset budget needs loads the ramp with 7 % to 10 % of C between t1 and t2, against the 3 % of R7. The charge that comparator 2 draws as the ramp closes in on TH2 (about 9 fC) delays t2 but not t1, which is 23 nA of mean offset against the 15 nA allowance.
     - Stops the gain, INL and offset rows.
     - Each comparator gets its own ramp, RAMP for comparator 2 and RAMPR for comparator 1, each with its own MiM array, cascoded sink and reset switch. The charge near each trip then delays both trips alike, and only the armed comparator 2's far load stays in dt (0.51 % of C on SKY130). The mismatch of the two ramps' C/I adds an offset term d·Ir·(1 + 2·RT/R), which the sizing budgets. The rule is in "CTI converter", section "Two ramps".
     - The ramp load and offset lines of the design record, and ``tests/test_budgets.py`` for the ramp term against a hand calculation. The gain, INL and offset rows on both ramps are listed as ``cti_converter:spec:gain``, ``inl`` and ``offset``.
   * - S2
     - Found by the sizing. On SG13G2 at 1.2 V the PSP saturation voltage of a cascoded tail copy (0.45 V to 0.6 V) leaves no gate level that keeps the tail in compliance and the steering pair saturated with its drain at the lowest threshold. On SKY130 the same happens at the hot corners once NC comes from a diode (case T2).
     - Stops the sizing.
     - The OTA tails are plain copies on both kits. Their drain is static within a conversion but moves with Is, so the sizing bounds the INL from the Is tail's ratio change (case T1).
     - The tail ratio line of the design record (0.007 % FS on SKY130 and 0.043 % FS on SG13G2 against 0.1 %, from ``cti size`` at commit 89098fe). The INL row is listed as ``cti_converter:spec:inl``.
   * - S3
     - Found by the sizing. On SG13G2 no input gm/ID leaves the resistor load of the first comparator stage a drop that keeps a gain of 4 with its inputs at VDD by the PSP saturation voltage.
     - Risk to the re-arm on SG13G2.
     - The pair is saturated up to the highest trip level plus the guard, and at VDD it only conducts (gain about 2.3 at tt). The reset boost of case T3 doubles the overdrive at the re-arm.
     - A strict expected failure in ``tests/test_sizing.py``, listed in ``tests/misses.md``. The re-arm bench on SG13G2 is not built yet (``release1:sg13g2:tables_sizing_benches``).
   * - T1
     - Reviewer, with own decks at chosen sizes. The Is tail copy's ratio to its diode changes with Is, because its drain falls (gate level less the pair's VGS, or NC less the cascode's VGS) while the diode's rises. In the reviewer's decks this gave 0.16 % to 0.35 % FS of INL on SG13G2 and 0.21 % to 0.63 % FS on SKY130 with a cascoded tail at ff_hot, and moved the zero by 6 nA to 30 nA.
     - High. The INL row can fail at hot corners.
     - The sizing reads the ratio change from the tables at the copy's own drain level and the diode's, at 11 points over the range and every corner, and stops above 0.1 % FS of INL. It prefers cascoded tails and takes plain ones where the gate level finds no window.
     - The tail ratio line of the design record. On the schematic ``inl/schematic`` reads 0.092 % FS at ff_hot, 0.045 % FS at sf_hot and 0.085 % FS at ss_hot, and at most 0.295 % FS (fs_cold) over the nine corners (commit a3cb16f). The extracted row waits for the layout (``cti_converter:spec:inl``).
   * - T2
     - Reviewer, from the card and own decks. RNC, RBC and the first-stage loads are res_xhigh_po too, and move +17.8 % at -40 C and -13.4 % at 85 C in silicon, which ngspice does not show. A resistor drop of about 0.6 V under NC falls by about 80 mV at 85 C, which raised the INL of case T1 from 0.21 % to 0.63 % FS at ff_hot in the reviewer's deck.
     - High, in silicon only.
     - NC comes from a long diode fed by Ir. The sizing applies the card's coefficient to every res_xhigh_po level (VBPC, the first-stage drop, the OTA gate level where a resistor sets it). The crossing study swaps every kit resistor body for a plain resistor with the card's tc1 and tc2.
     - The cascode gate and headroom lines of the design record. The crossing study is listed as ``release1:study:crossings``.
   * - T3
     - Reviewer, with own decks. On SG13G2 the first-stage gain at VDD falls at the hot corners (1.5 at ff_hot for a saturated load, 0.28 for a load in triode), where the re-arm margin at Is = 0 is also smallest (9.1 mV, 6.5 mV after 3 sigma of comparator offset). A comparator that never reports armed leaves its latch set and RESET high, so the block stalls on an open channel and a PD toggle does not clear it.
     - High with a load in triode, medium otherwise.
     - During the reset an extra copy of Ir pulls VT down by RT·Ir while PD is low, which doubles the re-arm margin at Is = 0 (14.3 mV on SKY130 and 15.6 mV on SG13G2 after switch drop and 3 sigma). The re-arm line also gives the first-stage VDS at VDD at every corner with the card's coefficient.
     - The re-arm line of the design record. Open: the offset bench starts each conversion from the settled reset state, so an Is = 0 conversion there would show the comparators armed after a long reset, not the re-arm within the 0.54 us timer; the bench's ``--zero`` option runs it, at 37 % more CPU, and signoff does not use it. Listed in ``tests/misses.md``.
   * - T4
     - Reviewer, by hand. Extracted capacitance that differs between RAMP and RAMPR gives a fixed offset of 0.37 nA per fF on SKY130 and 0.23 nA per fF on SG13G2. A 20 fF difference takes the 7.5 nA kept for the trip delay difference.
     - Medium.
     - Both arrays and their routes are drawn as mirror images with VSS on the plate with the larger parasitic, and the extracted difference is recorded with a 5 fF limit.
     - In place. The two arrays lie side by side, their trunks are drawn to the same height and the shorter net's track is lengthened to the other's total, so the extracted wiring on RAMP and RAMPR differs by 2.5 fF (``cti build`` and ``signoff extract`` at commit 1b6551e). The transfer bench prints the difference as wiring_difference_ff and fails a run past 5 fF, which ``tests/test_bench.py`` checks just past the limit in both orders. The offset row passes on the extracted netlist at all nine corners.
   * - T5
     - Reviewer, by hand. G follows RAMP, so a halved RAMPR alone moves the gain row by only +RT/(2R), about 4.9 %, which passes 5 %, while it moves the offset row by 16 % FS.
     - Low.
     - The halved-capacitor fault is planted on RAMP (or on the shared ramp cell), and a fault on RAMPR is expected to fail the offset row.
     - In place. ``halved_ramp_capacitor`` halves both arrays, drawn and netlisted, so that the transfer still gives a figure, and fails the gain row; it runs with ``signoff run --release`` because it reruns the extracted transfer row (see R6).
   * - T6
     - Reviewer, a guess with an own deck. In power-down the comparator outputs and VDDP float into logic gates. A minimum SKY130 inverter at ff_hot draws 5.5 uA with 0.9 V at its input and over 200 nA for inputs from about 0.5 V to 1.2 V.
     - Medium, against the power-down row.
     - VDDP, NC and both comparator outputs are pulled to VSS while PD is high (MVDDPPD, MNCPD, MCkOPD in the design record).
     - Partly in place. The power-down bench (``pd_current/schematic``) refuses a run in which any gate input lies more than 50 mV from a rail, at ss_hot, ff_hot, sf_hot and fs_hot, and read 2.0 nA to 3.0 nA on commit a3cb16f. The extracted row waits for the layout (``cti_converter:spec:pd_current``).
   * - T7
     - Reviewer, by hand. Plain tails have no cascode gate to cut. A source switch at the 10 mV rule would lower the Is copy by 4.6 % at Is,max and 2.2 % at Is,min, about 0.4 % FS of INL, and a drain switch would use up to 10 mV of the gate-level window.
     - Medium.
     - Power-down takes the OTA gate level, fed from VDDP, to VSS, with no device in series with the tails. The leakage line counts the steering pairs as the cut devices.
     - The power-down leakage line of the design record and the INL row (``cti_converter:spec:inl``).
   * - T8
     - Reviewer, by hand. A first-stage p-well tied to VSS instead of the common source raises the armed load to 2 % to 4 % of C, which the gain row alone passes. A guard-ring check and fault that name one array leave RAMPR unchecked.
     - Low.
     - LVS compares the p-well body terminal, and the own layout check covers the guard ring of every MiM array.
     - LVS in place: the input pairs sit in a deep n-well with their p-well on CkTAIL, and signoff's LVS passes with that body terminal. The own layout check is not built yet (``release1:check:layout``).
   * - N1
     - Found by the first transient runs of the netlist at tt. The reset boost copy MTB was cut by its switch at every conversion end and restarted at every reset. Its channel charge moved the shared Ir gate line by about ±10 mV each time, which settles with the 0.8 us time constant of that line, so the ramp slope and the Ir tail changed within every conversion.
     - Spoils gain and INL.
     - MTB runs all the time and MTBD steers it to VDD outside the reset, at 1 uA more supply current. MTB and MBN became small bias copies, which takes two of the six large gates off the Ir line.
     - The transfer bench at all nine corners (``gain/schematic`` and ``inl/schematic``); at tt the second and third conversion after release agree within 0.02 ns.
   * - N2
     - Found by the same runs, at ngspice's default truncation limit, which may have helped it along. The timer was cleared from RESETB, so CLR fell while the reset latch was still flipping. About once in twenty resets the latch fell back, the timer lost its charge, and the next conversion started one timer period late.
     - Costs rate; with other timing it could give a runt on RESET.
     - The timer is run and cleared from RD3, the inverted RESET three gate delays later, so CLR outlasts the flip of the latch.
     - ``cti check``: five conversions at Is,min and Is,max with one OUT pulse per EOC and the EOC period within 1.3 times the predicted one; 30 us runs at tt with 20 conversions showed no late reset after the change.
   * - N3
     - Found by the same runs. On release from power-down the copies go from VDS = 0 to saturation and give part of their channel charge back to the gate lines. IR rises by about 30 mV at once and 55 mV at its peak, IS by 30 mV, and both settle with the time constant of the diode and its gate load (about 0.8 us on IR). The first conversion after release is off by several percent.
     - Blocks the release row as built.
     - MOS capacitors MCIR and MCIS with the gate on IR or IS and source and drain on PD take the charge up when PD falls, sized as fixed fractions of the cut copies' gate area. The transfer bench keeps its bench-side hold.
     - The release bench on the schematic at all nine corners (commit 55680c4).
   * - N4
     - Found by the same runs. After release VBP and NC take about 1 us to settle at tt, against a hold of 0.40 us that the sizing estimated from its settling model, and the timer ends the first reset after 0.65 us.
     - Risk to the release row.
     - The bias-ready detector (MRDYP against MRDYN) pulls VBP down through MVBK until a PMOS copy conducts, and the first reset after power-down runs 1.5 timer periods (CTMX through MTMX while FIRST is set).
     - The release bench on the schematic at all nine corners (commit 55680c4).
   * - N5
     - Found by the transfer bench at fs_cold. The res_xhigh_po body in the kit's model is ``rbody·(1.1228 - 0.1228·sqrt(1 + (1.304·|V|·Efac)²))``, which turns negative some tens of volts across a segment. One operating point in power-down converged, without an error, to VT = 64.9 V and TH1 = -3.7 V, and the transient then showed no conversion at all.
     - Voids a bench run; with a looser figure script it could have passed a wrong number.
     - Every bench sets the resistor nodes (VT, TH1, TH2 and the first-stage drains) to VDD as a nodeset for its operating point in power-down, and refuses a run whose probed nodes leave the supply by more than 1 V. The margin is wide because the reset kicks TH1 up to 2.15 V through the gate of comparator 1's input device when it recharges RAMPR from the floor at Is = 10 uA (case V6).
     - ``tests/test_bench.py::test_within_rails_just_inside_and_past``; the transfer bench at fs_cold.
   * - V1
     - Fresh reviewer of the netlist as built, simulated. Released from power-down without the bench-side hold, the first conversion is short at every corner tried: by 35 ns at tt, 13 ns at ss_cold and 70 ns at ff_hot at Is,max, against windows of 7.5 ns, 9.8 ns and 5.6 ns, because IR is still 14 mV to 40 mV high when the first ramp starts (case N3). Two timer units still fail at tt; four pass at tt but end the first conversion after 5.6 us and give 199 kS/s.
     - Blocks the release row.
     - Built as the study found it, sized in ``cti size``: the bias-ready kick of VBP, compensators of 0.225 and 0.29 of the cut copies' gate area on IR and IS, and the FIRST latch with its second timer capacitor and the hold of the comparator outputs. The compensator fraction stays tight (a study run with 10 % less failed at ff_hot), which ``tests/misses.md`` lists.
     - The release bench on the schematic at all nine corners: largest time 4.63 us (ss_hot), first conversions within 3.6 ns of the settled width against windows of 5.6 ns to 9.8 ns (commit 513f16c). On the drawn form of commit 96bf603, 4.50 us (ss_cold) and within 3.53 ns (ff_cold, window 5.66 ns).
   * - V2
     - Fresh reviewer, simulated. On release VBP first follows VDDP up to 1.70 V and then falls back on about 1 uA, so for 0.4 us to 0.6 us no PMOS copy conducts and the timer starts late. Until about 1.0 us to 1.2 us at tt the second-stage mirrors are off and C1O and C2O float, then rise to 0.60 V to 0.66 V when the mirrors wake. At sf_cold this happens during the first ramp, 10 mV to 50 mV below the 0.66 V inverter threshold over four mismatch seeds, so a latch can set before its trip.
     - Risk to the release row.
     - The comparator outputs are held at VSS through PD and the first reset after it (PDH = PD OR FIRST).
     - The release bench at all nine corners without mismatch. The mismatch runs at sf_cold and ff_cold and a check of C1O and C2O against the inverter threshold are not built; ``tests/misses.md`` lists them.
   * - V3
     - Fresh reviewer, simulated with flat R. The first EOC at Is,max comes at 4.57 us at ss_cold and 4.58 us at ss_hot, where the release line of the sizing gives 3.76 us. With the card's coefficient on R·Is (by reasoning) it comes near 4.95 us.
     - Risk to the release row.
     - The release line now adds the VBP wake, the first hold and the first conversion; with the coefficient it gives 4.88 us at ss_cold.
     - The release bench at ss_cold (4.36 us in simulation, commit 55680c4). The crossing run with R scaled by the coefficient waits for ``release1:study:crossings``.
   * - V4
     - Fresh reviewer, measured. A transient of the netlist costs about 1.8 s of CPU per simulated microsecond. The transfer run is 160 core-seconds per corner against 20 in the architecture's estimate, and an offset sample of two conversions after the hold takes 7 s to 8 s against 1.5 s, which puts 40 samples at nine corners above the whole CI budget.
     - Blocks landing of the offset row as planned.
     - The offset bench starts both conversions from an operating point in the reset state and stops each on its EOC. With the netlist in its drawn form (commit 96bf603) a sample costs 6.4 core-seconds at tt and a transfer run 84, which still misses 1.5 and 20.
     - "CI budget" with the offset sample and the whole CI run; the attempts that did not reach 1.5 s are listed in ``tests/misses.md``.
   * - V5
     - Fresh reviewer, simulated. Above the range the floor detector ends the conversion, the reset lifts RAMP, FLB falls within 2 ns and comparator 2 reports armed at once, so T2 cleared and EOC lasted 1.7 ns to 2.5 ns (normal EOC pulses last 117 ns to 169 ns). The over-range bench of ``cti check`` passed it.
     - Medium. A reader of EOC can miss a conversion.
     - A latch is cleared only once the timer has run out, so EOC lasts the minimum reset time.
     - ``cti check`` requires every EOC pulse to last 50 ns or more in all its own benches; ``tests/test_check.py`` checks that rule at 49 ns and 51 ns.
   * - V6
     - Fresh reviewer, simulated. At each reset edge VGH drops by about 0.3 V for 10 ns while GA or GB charges, both plain tails go into triode, IR dips by 3 mV and IS by up to 10 mV at Is,max, and at the reset start TH1 rises to 1.99 V at Is,max for about 50 ns.
     - Low now, because the disturbance repeats at every conversion and the transfer includes it. It would matter with a 0.22 us reset.
     - Open. Decouple VGH or drive it from a follower, with its start-up time counted in the hold.
     - The transfer bench shows its effect on gain and INL; no bench checks TL1 and TL2 at the reset edges.
   * - V7
     - Fresh reviewer, simulated. The bench-side hold of the transfer bench works (second and third conversion within 0.01 ns at ff_hot and ss_cold) but hides case V1 from every signed row, and its fixed release at 1 us leaves 0.15 us of margin at ss_cold, where IR still rises until 0.85 us without it.
     - Low for the transfer, as long as the release bench exists.
     - Open. End the hold on the first fall of RESET and check IR against its held value when the hold ends.
     - The release bench, which has no bench-side hold, judges the first conversion after each release (commit 55680c4). The transfer bench keeps its fixed hold.
   * - V8
     - Fresh reviewer, by reasoning. The floor detector's gate (about 5.7 fF, 0.18 % of C) loads RAMP only, which shifts the zero by about 2 nA.
     - Low.
     - A dummy of the same gate (MFDD) loads RAMPR.
     - The offset row, not built yet.
   * - V9
     - Fresh reviewer, simulated. The reset of every conversion is 0.44 us at ff_cold and 0.50 us at ff_hot, where the sizing computes a shortest timer of 0.54 us, and the power-down current is 2.0 nA to 2.9 nA at the hot corners against 0.09 nA in the leakage line.
     - Low. The rows keep their margin.
     - Listed in ``tests/misses.md``.
     - The power-down bench (``cti_converter:spec:pd_current``) and the release bench.
   * - W1
     - Fresh reviewer of the release change, simulated. The compensators and the supply switches took PD from the pin. A PD edge of 200 ns at ff_cold gave +6.0 ns against a 5.66 ns window, an edge of 1 us gave +22.7 ns, and 2 us at ss_hot gave +23.3 ns.
     - Fails the release row with any slow PD driver.
     - An inverter after PDB (XPDC, four fingers) drives PDC, which feeds MPSW, MVDDPPD, MNCPD and the sources and drains of MCIR and MCIS (commit 513f16c).
     - Runs on the netlist of commit 513f16c at Is,max, not in CI: a 1 us edge gave -0.24 ns at ff_cold, -5.21 ns at ss_hot and -0.72 ns at ss_cold, and a 2 us edge -7.57 ns at ss_hot against 9.74 ns. The release bench drives PD with a 10 ns edge only.
   * - W2
     - Same reviewer, simulated. A 50 kOhm PD driver with a 10 ns edge left a tail of 0.39 V at 20 ns and 0.05 V at 200 ns on the pin, because the compensators load it, and gave +10.4 ns at ff_cold.
     - Risk to the release row.
     - As W1; the pin now loads only the XPD inverter and the logic gates.
     - A run with the 50 kOhm driver at ff_cold on commit 513f16c gave +2.60 ns against 5.66 ns, as with the ideal driver.
   * - W3
     - Same reviewer, simulated. The compensator charge follows the PD low level at about 0.1 ns per mV: -50 mV at ff_cold gave +7.78 ns against 5.66 ns.
     - Risk to the release row.
     - As W1.
     - Runs at +50 mV and -50 mV at ff_cold on commit 513f16c both gave +2.59 ns.
   * - W4
     - Same reviewer, simulated. A 20 mV step on the PD pin between t1 and t2 moved IR by 4.7 mV and IS by 3.75 mV and dt by -11.4 ns (0.76 % FS) at tt.
     - Risk to the gain, INL and offset rows in a system; no bench sees it.
     - As W1.
     - A run with the same step at tt on commit 513f16c moved dt by +0.003 ns.
   * - W5
     - Same reviewer, by reasoning. The release line with the card's coefficient is 4.88 us at ss_cold, 0.12 us from the limit, and a slow PD edge adds to it.
     - Risk to the release row in silicon.
     - Open. The datasheet gives the release from the PD crossing at half the supply; counted from the start of a 1 us edge the release at ss_hot is 5.19 us.
     - The release bench at ss_cold and ss_hot; the crossing study (``release1:study:crossings``).
   * - W6
     - Same reviewer, by reasoning. Through the first reset after power-down PDH holds both comparator outputs low, so that reset ends on the timer alone and not on the comparators reporting armed. FIRST fell at 1.08 us at tt, earlier than the 1.2 us wake of the folded stages seen in the first netlist.
     - Risk; no run failed at any corner.
     - Open. Release PDH at the end of the single timer unit, so the last half unit runs with the real comparator outputs.
     - The release bench at all nine corners without mismatch; listed in ``tests/misses.md``.
   * - W7
     - Same reviewer, by reasoning. FIRST is set only by PD, so at power-up with PD low it can come up clear, and then neither the longer first hold nor the hold of the comparator outputs applies to the first conversion.
     - Risk to the VDD-ramp bench.
     - FIRST is set by PDL, which the supply detector holds high at power-up, so the first conversion after power-up takes the longer first hold as after PD.
     - The VDD-ramp runs of ``cti check``.
   * - W8
     - Same reviewer, simulated. When PD is asserted the VBP node swings to -0.72 V, which forward-biases the n+ drain of MVBK into the substrate.
     - Minor.
     - Open. A PMOS or a gated switch in place of the n+ junction on VBP.
     - None; listed in ``tests/misses.md``.
   * - W9
     - Same reviewer, by reasoning. The release bench drives PD from an ideal source, holds PD for 1 us each time, never asserts it during the first hold, and compares the first conversion with the second of the same run, so a fault that spoils every conversion alike passes the release row.
     - Minor; the transfer bench catches a fault that spoils every conversion.
     - Open for the PD cases of W1 to W3, which ran outside the bench.
     - Listed in ``tests/misses.md``.
   * - D1
     - Fourth fresh reviewer (supply detector), simulated on a segment at the slope of the 1 ms ramp at tt, Is,max. dt on a low supply is longer than settled: 16 conversions between 1.525 V and 1.607 V read 1642.7 ns to 1620.8 ns, above the settled width plus the window (1619.5 ns), so the first judge of the rising supply refused the 1 ms ramp.
     - Blocks an own bench.
     - Readings on a rising supply are not valid ones; the judge allows them up to 5 % above the settled width and still requires one OUT pulse per EOC and the first conversion on the settled supply within the window.
     - ``tests/test_powerup.py::test_rising_passes_inside_band`` and ``test_rising_refuses_past_band``; the 1 ms ramps ran once outside CI.
   * - D2
     - Same reviewer, simulated. The detector releases at 1.36 V (ff_hot) to 1.74 V (ss_cold), while dt at Is,max is within the window only from about 1.62 V at ff_hot and 1.72 V at tt (+38 ns at 1.40 V, ff_hot; +32 ns at 1.56 V, tt). A VSG + VGS sensor spreads 380 mV over the corners and cannot mark the supply at which readings are right.
     - Risk; the rows are at 1.8 V, the datasheet is affected.
     - The converter note calls the detector a start-up guard and gives the levels; the datasheet must give the supply range for valid readings.
     - Runs outside CI; listed in ``tests/misses.md``.
   * - D3
     - Same reviewer, simulated. With Ir missing the detector reports a good supply from about 0.53 V. With IR connected 5 us after VDD settled, EOC stayed high for 20 us with no OUT pulse and the first three conversions after IR arrived read +78 ns, +7.5 ns and +0.8 ns at tt.
     - Risk; breaks the start without a PD toggle whenever IR comes with or after VDD.
     - Open in the circuit. The converter note asks that PD is held high at power-up until IR is present and gives no lead after that (rows Y2 and Y4), so the first conversions after the release can read long. A fail-safe detector (a weak pull-up on NRDY that an Ir copy must overcome) would remove the rule.
     - Listed in ``tests/misses.md``; no bench switches IR in late.
   * - D4
     - Same reviewer, simulated at ss_cold, Is,max. The thresholds follow VDD while the ramps are referred to VSS, about 3.9 ns per mV between t1 and t2: an 80 mV dip for 2 us read +309 ns with a normal EOC, and a 100 mV dip tripped the detector, which cut OUT to a 1008 ns pulse with no EOC.
     - Minor for the rows (DC supply); a datasheet condition.
     - The converter note states the supply-stability condition and that an OUT pulse without EOC is void.
     - Listed in ``tests/misses.md``.
   * - D5
     - Same reviewer, 300 mismatch samples of the detector alone. At ss_cold it rises at 1.7375 V (sigma 8.2 mV, highest 1.762 V); a supply 3 % low would keep about 15 % of ss_cold parts in power-down.
     - Risk in silicon with a supply tolerance, which the specification does not give.
     - Open. The sizing line keeps 30 mV below the supply without mismatch or tolerance.
     - Listed in ``tests/misses.md``.
   * - D6
     - Same reviewer, simulated with a triangle on VDD. The hysteresis is 30 mV to 38 mV (22 mV at least over 600 samples), not the 2 mV of a DC sweep, which cannot show it; a PD fall between the falling and rising levels lets the logic out.
     - Minor.
     - The converter note gives the falling levels.
     - None.
   * - D7
     - Same reviewer, simulated. PDL is low in a window at power-up (0.42 V to 0.65 V at tt) before it goes high up to the release, and PDL clears the latches, so the power-up states the bench forces until 0.54 V and the 4 mV skew test mainly that PDL clears everything.
     - Minor; the bench stimulus is weak.
     - Open. Cases that stress the detector itself (IR late, PD toggled on a ramp, a supply that stops just above the release, a run with NRDY forced low that must fail).
     - Listed in ``tests/misses.md``.
   * - L1
     - First runs on the extracted netlist, one transfer run at tt. With both comparators routed in one channel, their nodes had different neighbours (X1A to X1B 11.6 fF against 0.2 fF for X2A to X2B, C2O to X2B 11.3 fF against 3.3 fF), and the zero of the transfer line moved by +62 nA (1.65 % FS) with INL 0.71 % FS.
     - Fails the offset and INL rows.
     - Each comparator is a row of its own, and comparator 2's channel copies comparator 1's track for track. Devices longer than their width stand upright, which halves the wiring on the second-stage nodes.
     - The offset row on the extracted netlist at all nine corners, worst -1.79 % FS at sf_hot (``signoff run signoff/cti_converter.toml`` on commit 31c2589).
   * - L2
     - The same runs. The extracted wiring slows each comparator from about 155 ns to about 280 ns. When comparator 1 trips, C1O pulls X1B up to VDDP and MC1PB leaves saturation, which steps VBP by 10 mV to 14 mV for several hundred ns, and comparator 2 shares VBP. A conversion whose second trip falls inside that window is slowed, which bends dt at the two smallest Is points: INL 0.535 % FS at sf_hot.
     - Fails the INL row at one corner.
     - A VBP of its own for each comparator (about 1 uA more) gave 0.303 % FS at sf_hot in a trial netlist, and 4 pF from VBP to VDDP gave 0.350 % FS. Either is a circuit change that needs a review of its own. Less wiring on C1O only moves the step. Trials on the extracted netlist of commit 019dbbe at sf_hot: comparator 2's sources on a diode of their own, fed by a copy of Ir with its drain at 0.52 V, sat 44 mV below VBP and moved the offset mean from -0.78 % to +1.58 % FS, because the copy MBN that feeds VBP has only 0.14 V to 0.25 V of drain room over the corners and carries 0.62 uA to 0.78 uA of its 1 uA (ss_cold, tt, sf_hot, ff_cold); 1 MOhm or 3 MOhm from VBP to each comparator's sources gave INL 0.345 % FS and 300 kOhm 0.413 % FS, but the release row then missed at ss_cold (5.21 us and 5.18 us) and, with 1 MOhm, gave no valid first conversion at ff_cold, ss_hot and fs_cold. The drain room of MBN is to be mended first, and the release tuning then taken again.
     - In place since commit 07747e1, where each comparator's sources have a diode of their own (L6). The INL row on the extracted netlist at all nine corners, worst 0.122 % FS at sf_cold (``signoff run signoff/cti_converter.toml -v``).
   * - L3
     - The same runs. The timer node TM carried 77 fF of wiring on a 0.21 pF unit, which lengthened the minimum reset and the first conversion after power-down: release 5.02 us at ss_cold.
     - Fails the release row.
     - The timer array and its switches sit at the start of the switch row, beside the logic that reads TM, which cuts its wiring to 51 fF.
     - The release row, 4.84 us at ss_cold on the extracted netlist (``signoff sim`` of the startup bench on commit 1b6551e).
   * - L4
     - Cost of the extracted benches. Magic gives every device its drain and source areas, which the schematic leaves at zero, and the kit's models then evaluate the junctions on every iteration: with the same iterations, the load time of an offset deck rose from 3.3 s to 8.3 s, and the 2,400 coupling capacitors add the rest. An extracted offset sample costs about twice a schematic one.
     - The converter's CI run no longer fits 60 minutes on two cores with the row faults.
     - KLU as the linear solver (same figures within 0.001 % FS and 0.01 ns), and the two faults that rerun a whole row run with ``signoff run --release``.
     - The CI budget note.
   * - L5
     - The same runs. With the slower comparators the offset spread at sf_hot grows from about 0.30 % FS on the schematic to 0.42 % FS, and the mean follows what couples into RAMP and RAMPR at the reset end. RSTB beside the RAMP trunk kicked RAMP at every reset end and moved the zero by -15 nA. The offset row missed at -2.24 % FS on commit 3df188f.
     - Fails the offset row at one corner.
     - No trunk runs within 6 um of RAMP or RAMPR, each takes a track of its own, and each reset switch sits between quiet neighbours. This gave -2.05 % FS. The floorplan of commit 31c2589 met the row at -1.79 % FS with 77 fF on the timer node, which missed the release row. Trials at sf_hot on commit 019dbbe, 40 samples each, show that the mean follows the wiring on the comparators' folding nodes X1A/X1B and X2A/X2B (-0.33 % FS without it, -1.48 % without X1 alone, +0.38 % without X2 alone) and the bias of their sources (L2); the other comparator nets moved it by less than 0.1 % FS each. signoff judges a fault only where its row passes on the clean build, so the half-width fault could be judged only once this row was met.
     - In place since commit 07747e1 (L6). The offset row on the extracted netlist at all nine corners, from -1.46 % FS at sf_hot to +1.61 % FS at ff_cold (``signoff run signoff/cti_converter.toml -v``).
   * - L6
     - Trials on the extracted netlist of commit 019dbbe. The bias copy MBN sits below RBC with 0.14 V to 0.25 V of drain room and carries 0.62 uA to 0.78 uA of its 1 uA, so every PMOS copy on VBP, the comparators' second-stage sources among them, runs short. The shared VBP also carries comparator 1's trip into comparator 2 (L2).
     - Behind the INL and offset misses at sf_hot.
     - Each comparator's sources MCkPA/B hang on a diode MCkBP of their own on VBPk, fed by a copy MCkBN whose drain is the diode, with a cut switch MCkBS and a kick MCkBK from KICK. Diode and copy take half a source's gate area, because at the plain bias size their mismatch widened the offset spread to 0.66 % FS at fs_cold. The cascodes keep VBPC, and the other PMOS copies stay on VBP and MBN. The two new copies join the IR gate line's cut copies, so MCIR grows with them.
     - Every converter row on the extracted netlist at all nine corners (``signoff run signoff/cti_converter.toml -v`` on commit 07747e1); the active current misses its 20 uA stretch goal at ff_hot and sf_hot (21.5 uA).
   * - L7
     - Fresh reviewer of the L6 plan, reasoning. The release margin at ss_cold was 0.14 us in the trial, run at five corners with MCIR at its old size and no wiring on the new nets.
     - Could fail the release row.
     - Run the release row at every corner on the re-extracted layout with the enlarged MCIR.
     - The release row at all nine corners, 4.87 us at ss_cold (commit 07747e1).
   * - L8
     - Same reviewer, reasoning. VBP keeps about a fifth of its former gate load, and KICK is a plain inverter of RDY, so RDY can rise and end the kick on VBP1 and VBP2 while they still settle, and any dip of RDY during a conversion kicks both with tens of uA.
     - Minor; a possible error of the first conversion.
     - None beyond the runs.
     - The release row at nine corners judges the first conversion after each release, and the transfer row the settled ones; no run probes KICK itself. Listed in ``tests/misses.md``.
   * - L9
     - Same reviewer. With plain-size bias devices each comparator's current carries the mismatch of two devices of 4.6 um² and 5.4 um²; half-width devices had given a sigma of 0.59 % FS.
     - Fails the offset row (simulated afterwards: +2.19 % FS at fs_cold).
     - Diode and copy at half a source's gate area.
     - The offset row at nine corners, sigma 0.37 % to 0.50 % FS (commit 07747e1).
   * - L10
     - Same reviewer, simulated. The power-down current at sf_hot is unchanged by the new devices (12.36 nA), because KICK holds VBP1 and VBP2 at VSS in power-down. At ss_cold the trial's offset lay at -0.81 % to +1.38 % FS.
     - None.
     - None.
     - The power-down row at the four hot corners (12.37 nA at sf_hot, commit 07747e1).
   * - L11
     - Same reviewer, reasoning. The IR gate line gains the gate of two more copies, so an IR outage recovers a little more slowly; the VDD-ramp and outage runs were not repeated at other corners.
     - Minor.
     - None expected.
     - ``cti check`` runs the VDD ramps and the outage at tt in CI; other corners not run.
   * - L12
     - Same reviewer, reasoning. MCkBN sits in comparator k's row, away from the IR diode, so a gradient between the rows gives a steady difference between the two comparators' currents that mismatch samples never show. The tail copies MCkT and MCkTF sit there already.
     - Note.
     - Place both copies at one distance from the IR diode, with dummies.
     - Not built; listed in ``tests/misses.md``.
   * - C1
     - Crossing study, simulated. With the resistor body's temperature coefficient from its model card applied (1.182 at -40 C on the high corner), the release at ss_cold takes 5.58 us at Is,max on the extracted netlist, against 5 us. The conversion alone takes 3.9 us there, the timer runs at about 0.16 uA of its 0.25 uA because MBN feeds VBP with 0.12 V of drain room, and the first hold lasts 1.5 timer periods.
     - High (silicon at ss and -40 C); no locked corner shows it.
     - Not mended. Four attempts ("Crossing study of the SKY130 converter", section "Release at ss_cold with the coefficient") brought it to 4.84 us to 5.08 us, but each shorter first hold spoiled the first conversion at a fast corner, by up to -10.6 ns against a 5.1 ns window at ff_hot, because the IR gate line settles with a time constant near 1 us.
     - ``make crossing-release`` runs the release bench at ss_cold with the coefficient on the extracted netlist in every CI run and expects this listed miss (``tests/misses.md``).
   * - C2
     - Crossing study, simulated. The offset of ten fixed-seed samples reaches 2.27 % FS (mean plus 3 sigma) at ss and -40 C with low R and C, and 2.08 % FS at fs and -40 C with low R and C, against 2 % FS. Low R refers the comparator offsets up, and the cold slow PMOS slows the second stages.
     - Medium (ten samples; a 40-sample estimate scatters by about 11 %).
     - Not mended.
     - Listed in ``tests/misses.md`` with the figures of "Crossing study of the SKY130 converter".
   * - C3
     - Crossing study, simulated. At 1.71 V and ss_cold the supply detector, which releases at 1.75 V there in the sizing's line, held the block in power-down in the transfer and offset benches, while the release bench's operating point came up released (5.03 us).
     - Note (the specification names 1.8 V and gives no tolerance).
     - None; the supply range is a datasheet item.
     - "Crossing study of the SKY130 converter"; listed in ``tests/misses.md``.
   * - X1
     - Fresh reviewer of the withdrawn plan, simulated. MTDK held the new timer diode VBT at 0 V through power-down, so after release MTMP carried 1.65 uA at +20 ns and 0.56 uA at +100 ns (tt), the first hold lasted 0.25 us at ff -40 C and 0.20 us at ff 85 C against 0.54 us and 0.59 us in the sizing, and at ff -40 C both comparators tripped 50 ns after it with no valid pulse.
     - High
     - Plan withdrawn; the timer stays on VBP with the 1.5-period first hold. A later trial held the timer while KICK is high and put MTMP on comparator 1's diode instead (attempt 3 of C1).
     - The release row on the extracted netlist at nine corners (``signoff run``), and the crossing study's release runs.
   * - X2
     - Same reviewer, simulated. At sf and fs -40 C the first pulse was +10.57 ns and +8.59 ns against 7.59 ns, with IR 4.4 mV low at the end of the hold; the compensator MCIR, grown by 0.225 of the new copy MTDN's gate area, overcorrected (+5.9 ns with MCIR at its former width).
     - High
     - Plan withdrawn, MCIR unchanged. Attempt 3 of C1 tried MCIR at 0.8 to 1.1 times its width on the extracted netlist, and no width met ff_cold and ff_hot together.
     - As X1.
   * - X3
     - Same reviewer, simulated. Narrow copies on the IR line carry less than their share: MTDN (0.505 um wide) gave 102 nA at tt and 86 nA at ss -40 C of 125 nA, while a wide copy on the same line gave 1.000 uA, and MBN (0.67/8 um) gives 0.78 uA at ss -40 C even with 0.9 V of drain room. The sizing reads tables of 4 um wide devices.
     - Medium
     - Not mended; part of the shortfall of the copies on VBP is width, not drain room.
     - Listed in ``tests/misses.md``.
   * - X4
     - Same reviewer, simulated. The timer current of the plan varied by 2.2 % (tt) and 2.5 % (ff -40 C) one sigma over 40 seeds, while the sizing keeps 0.2 % between the needed hold (0.543 us) and the shortest timer period (0.544 us); the passing release runs used 90 % to 98 % of their windows.
     - Medium
     - Plan withdrawn. The built timer's copy has the same kind of mismatch, which no budget line holds.
     - Listed in ``tests/misses.md``.
   * - X5
     - Same reviewer, simulated. VBT stepped up 30 mV when each reset ended and down 5 mV when the count started, so the first reset after a conversion lasted 0.624 us against 0.600 us later (ff -40 C).
     - Low
     - Plan withdrawn.
     - None.
   * - X6
     - Same reviewer, simulated. A 20 ns PD pulse during the first hold sent VBT back to 0 V and gave +7.42 ns against 7.56 ns at tt.
     - Low
     - Plan withdrawn. The release bench still never pulses PD during the first hold (W9).
     - Listed in ``tests/misses.md`` under W9.
   * - X7
     - Same reviewer, simulated. PD high for 0.2 us between t1 and t2 cut OUT to 642.75 ns with no EOC after it (tt).
     - Low
     - A reading is valid only with its EOC; the datasheet must say so.
     - ``release1:view:datasheet_converter``.
   * - X8
     - Same reviewer, simulated on the plan's netlist. On a 10 us VDD ramp from 0 V with PD low the first pulse after the supply detector let go was -26.6 ns off against 5.68 ns at ff -40 C and -10.27 ns against 9.84 ns at ss -40 C, because supply and bias still moved during the one-period hold.
     - Medium
     - Not rerun on the built circuit, whose first hold is 1.5 periods.
     - Listed in ``tests/misses.md``.
   * - X9
     - Same reviewer, simulated. Around VDD = 0.9 V on the same ramp, with the supply detector below its release level, both latches read set and EOC sat at the rail for about 0.2 us (ff -40 C). The detector is not part of the plan.
     - Low
     - Not mended.
     - Listed in ``tests/misses.md``.
   * - X10
     - Same reviewer, simulated. No failure: power-down current 16.4 nA at ff 85 C (13.4 nA with Ir = 0), and release 3.72 us at ss -40 C with the coefficient on the plan's schematic netlist.
     - None
     - None.
     - None.
   * - Y1
     - With 5 pF on each input, the first conversion after release at Is,max came 9.1 ns past the settled width at ff_cold (window 5.9 ns).
     - Stops the release row.
     - MCIR timed by NC, and a share given back on IR (now MCCR, row Y3).
     - Release row, pad runs.
   * - Y2
     - With 5 pF on IR, the 3.5 us leads of Q8 and D3 left the first conversion long (commit 49d292f).
     - Wrong first readings.
     - No lead given, with or without a pad (row Y4).
     - None; ``tests/misses.md``.
   * - Y3
     - At default gmin with 1 to 5 pF pads, the first conversion at Is,max at ff_cold came 8.0 ns long (window 5.85 ns).
     - Stops the release row.
     - MCCR replaces CCR; tail copies cut at drains.
     - Release row, 2 pF and 5 pF pads.
   * - Y4
     - With no pad capacitance (extracted netlist, commit b5d0b3f), both 3.5 us leads left the first conversion at Is,max long at ff_hot; the power-up lead also at tt and sf_hot.
     - Wrong first readings.
     - Both leads withdrawn.
     - None; ``tests/misses.md``.
   * - Z1
     - Comparator nodes float in power-down (C1S, C1TAIL, X1A, Y1A and their twins). The first conversion at ff_cold moved by 0.4 ns from gmin 1e-12 to 1e-13 and by 1.9 ns between power-downs of 1 us and 3 us.
     - High
     - The tail copies are cut at their drains, so no floating node is left on IR. The other nodes are not held.
     - Runs at gmin 1e-12 and 1e-13 and after power-downs of 3 us and 10 us, in the converter note and ``tests/misses.md``.
   * - Z2
     - The pad runs release only from the operating point in power-down, never after a finite power-down.
     - Medium
     - Not mended in the bench, to keep CI near its hour.
     - Runs after 3 us and 10 us outside CI; listed in ``tests/misses.md``.
   * - Z3
     - At Is,min with 5 pF the first conversion was 4.7 ns short at ff_hot (window 5.9 ns), and the plan quoted Is,max alone.
     - Medium
     - MCIS from 0.29 to 0.232 of the IS copy's gate area, set at both currents.
     - Release row at Is,min with 2 pF and 5 pF pads.
   * - Z4
     - The PMOS capacitor's charge moves by +11 % at sf_cold and -7 % at fs_hot against tt, and with the IR level, where the plan claimed 1.5 %.
     - Medium
     - The converter note gives these figures; the fractions were set over all nine corners.
     - Release row at nine corners.
   * - Z5
     - The plan's figures came from a device added by hand to an extracted netlist, with the old CRY wiring.
     - Medium
     - MCCR is drawn in an n-well of its own on IR, and the figures come from the extracted netlist.
     - DRC, LVS and the release row in signoff.
   * - Z6
     - The n-well on IR injects into the substrate if IR falls below about -0.5 V, and collects stray substrate current into Ir (1 nA is 0.1 % of gain).
     - Low
     - Not mended. The island has an n-tap ring on IR and no p-tap ring of its own.
     - None; ``tests/misses.md``.
   * - Z7
     - With IR at 0 V through power-down MCCR gives back 286 fC instead of 175 fC, and the line needs 8 us or more to recharge.
     - Low
     - The release row holds with IR present through power-down, as the converter note states.
     - None.
   * - Z8
     - No failure in the pull-downs on VGH and TMS: 16 pA off-state leakage at ff 85 C; the first EOC at ss_cold stayed at 4.845 us.
     - None
     - None. The TMS pull-down was later taken out, because it lengthened the release at ss_cold.
     - Release row at ss_cold.
