# Crossing study of the SKY130 converter

The locked corners pair each MOS process with its own passives (ss with high R and C, ff with low R and C, the mixed corners with nominal ones) and run at 1.8 V, and the kit's continuous models give the res_xhigh_po body no temperature coefficient in ngspice. Silicon can pair them otherwise, and its resistors move with temperature. We therefore ran signoff's shortest benches once at the crossings that the ranges allow, on the extracted netlist, before counting the nine corners as closed.

## Crossings

| Crossing | MOS | Temperature | R and C | VDD | Resistor coefficient |
|---|---|---|---|---|---|
| ss_cold_rc_low, ff_hot_rc_high | ss, ff | -40 C, 85 C | opposite to the MOS corner (low, high) | 1.8 V | no |
| sf_cold_rc_high, sf_cold_rc_low, sf_hot_rc_high, sf_hot_rc_low | sf | -40 C, 85 C | high, then low | 1.8 V | no |
| fs_cold_rc_high, fs_cold_rc_low, fs_hot_rc_high, fs_hot_rc_low | fs | -40 C, 85 C | high, then low | 1.8 V | no |
| tt_tc, ss_cold_tc, ss_hot_tc, ff_cold_tc, ff_hot_tc, sf_cold_tc, sf_hot_tc, fs_cold_tc, fs_hot_tc | as the locked corner | as the locked corner | as the locked corner | 1.8 V | yes |
| ff_hot_1v71, ss_cold_1v71 (for information) | ff, ss | 85 C, -40 C | as the locked corner | 1.71 V | no |

The specification names 1.8 V and gives no supply tolerance, so the two runs at 1.71 V are printed for information and gate nothing.

The coefficient is the one on the resistor body's model card, 1 + tc1·(T - 25) + tc2·(T - 25)² with tc1 = -1.47e-3 - 5e-7·rs and tc2 = 2.7e-6, which gives 1.1817 at -40 C and 0.8525 at 85 C on the high corner. The header of such a run includes a copy of the kit's resistor models in which the body of sky130_fd_pr__res_xhigh_po carries that factor, so the netlist and the reference R2 of the transfer bench both see it. The heads keep the small coefficient that ngspice already applies to them. `tests/test_crossings.py` simulates one 2.85 um by 34.135 um segment at -40 C and 25 C with the copy and compares the ratio with the card's factor.

## Runs

`python3 -m cti crossings --netlist NETLIST --out DIR --jobs 8` writes the model header of every run with the kit's model lines (with mismatch and `.option seed=N` for the offset samples, seeds 1 to 10 as signoff's first ten), and runs `python3 -m cti.benches NAME` with the `SIGNOFF_*` variables as signoff does. The bench reads its run lengths from the design record at the locked corner with the same R and C. The transfer bench runs its 11 points, the release bench (`startup`) both currents, the offset bench ten samples, and the power-down bench the crossings at 85 C. The offset figure is the end of mean ± 3 sigma of the ten samples that lies farther from zero, against the locked ±2 % FS, which signoff takes over 40 samples. `--report` prints the tables below from `results.json`; they were pasted from that output, with the long cells of the runs that gave no figure shortened.

The netlist was signoff's extracted netlist of commit 1432e44 (`signoff run signoff/cti_converter.toml --only lock,drc,lvs,pex`), whose circuit is that of commit 07747e1 with the device widths of the log-fit lookup (commit aedf5bf). All 262 bench runs took 4,199 core-seconds on eight cores that ran nothing else. An earlier session had run the same study on a commit that did not land, whose circuit, benches and study tool were those of commit 1432e44 but for the study's include paths, a time-out message and one helper that its job list and its summary now share; it gave every figure below to the last digit printed, and took 5,172 core-seconds on a slower machine.

## Gain error

| Crossing | Figure (%) | Limit (%) | Margin (%) |
|---|---|---|---|
| ss_cold_rc_low | 0.5495 | -5 to 5 | +4.45 |
| ff_hot_rc_high | -0.051 | -5 to 5 | +4.949 |
| sf_cold_rc_high | 1.183 | -5 to 5 | +3.817 |
| sf_cold_rc_low | 0.4854 | -5 to 5 | +4.515 |
| sf_hot_rc_high | -0.084 | -5 to 5 | +4.916 |
| sf_hot_rc_low | -0.2387 | -5 to 5 | +4.761 |
| fs_cold_rc_high | 0.9626 | -5 to 5 | +4.037 |
| fs_cold_rc_low | 0.5979 | -5 to 5 | +4.402 |
| fs_hot_rc_high | 0.0751 | -5 to 5 | +4.925 |
| fs_hot_rc_low | -0.0946 | -5 to 5 | +4.905 |
| tt_tc | 0.2923 | -5 to 5 | +4.708 |
| ss_cold_tc | 1.511 | -5 to 5 | +3.489 |
| ss_hot_tc | -0.0124 | -5 to 5 | +4.988 |
| ff_cold_tc | 0.7752 | -5 to 5 | +4.225 |
| ff_hot_tc | -0.1964 | -5 to 5 | +4.804 |
| sf_cold_tc | 1.239 | -5 to 5 | +3.761 |
| sf_hot_tc | -0.1994 | -5 to 5 | +4.801 |
| fs_cold_tc | 1.005 | -5 to 5 | +3.995 |
| fs_hot_tc | -0.0598 | -5 to 5 | +4.94 |
| ff_hot_1v71 (information) | -0.0272 | -5 to 5 | +4.973 |
| ss_cold_1v71 (information) | no figure: no conversion in point 0 | -5 to 5 |  |

## INL

| Crossing | Figure (% FS) | Limit (% FS) | Margin (% FS) |
|---|---|---|---|
| ss_cold_rc_low | 0.0986 | 0.5 | +0.4014 |
| ff_hot_rc_high | 0.2532 | 0.5 | +0.2468 |
| sf_cold_rc_high | 0.0626 | 0.5 | +0.4374 |
| sf_cold_rc_low | 0.1186 | 0.5 | +0.3814 |
| sf_hot_rc_high | 0.2214 | 0.5 | +0.2786 |
| sf_hot_rc_low | 0.0382 | 0.5 | +0.4618 |
| fs_cold_rc_high | 0.0568 | 0.5 | +0.4432 |
| fs_cold_rc_low | 0.0891 | 0.5 | +0.4109 |
| fs_hot_rc_high | 0.0295 | 0.5 | +0.4705 |
| fs_hot_rc_low | 0.0927 | 0.5 | +0.4073 |
| tt_tc | 0.0779 | 0.5 | +0.4221 |
| ss_cold_tc | 0.0612 | 0.5 | +0.4388 |
| ss_hot_tc | 0.0703 | 0.5 | +0.4297 |
| ff_cold_tc | 0.0895 | 0.5 | +0.4105 |
| ff_hot_tc | 0.0631 | 0.5 | +0.4369 |
| sf_cold_tc | 0.0563 | 0.5 | +0.4437 |
| sf_hot_tc | 0.0404 | 0.5 | +0.4596 |
| fs_cold_tc | 0.0648 | 0.5 | +0.4352 |
| fs_hot_tc | 0.0902 | 0.5 | +0.4098 |
| ff_hot_1v71 (information) | 0.0338 | 0.5 | +0.4662 |
| ss_cold_1v71 (information) | no figure: no conversion in point 0 | 0.5 |  |

## Release

| Crossing | Figure (us) | Limit (us) | Margin (us) |
|---|---|---|---|
| ss_cold_rc_low | 3.133 | 5 | +1.867 |
| ff_hot_rc_high | 4.537 | 5 | +0.4635 |
| sf_cold_rc_high | 4.703 | 5 | +0.2969 |
| sf_cold_rc_low | 2.965 | 5 | +2.035 |
| sf_hot_rc_high | 4.593 | 5 | +0.4074 |
| sf_hot_rc_low | 2.93 | 5 | +2.07 |
| fs_cold_rc_high | 4.764 | 5 | +0.2355 |
| fs_cold_rc_low | 3.07 | 5 | +1.93 |
| fs_hot_rc_high | 4.731 | 5 | +0.2685 |
| fs_hot_rc_low | 3.059 | 5 | +1.941 |
| tt_tc | 3.754 | 5 | +1.246 |
| ss_cold_tc | 5.581 | 5 | -0.5811 |
| ss_hot_tc | 4.272 | 5 | +0.7284 |
| ff_cold_tc | 3.264 | 5 | +1.736 |
| ff_hot_tc | 2.621 | 5 | +2.379 |
| sf_cold_tc | 4.287 | 5 | +0.7126 |
| sf_hot_tc | 3.308 | 5 | +1.692 |
| fs_cold_tc | 4.341 | 5 | +0.6594 |
| fs_hot_tc | 3.451 | 5 | +1.549 |
| ff_hot_1v71 (information) | 2.927 | 5 | +2.073 |
| ss_cold_1v71 (information) | 5.033 | 5 | -0.0333 |

## Offset, mean ± 3 sigma of ten samples

| Crossing | Mean | Sigma | Figure (% FS) | Limit (% FS) | Margin (% FS) |
|---|---|---|---|---|---|
| ss_cold_rc_low | -0.013 | 0.763 | -2.303 | -2 to 2 | -0.3025 |
| ff_hot_rc_high | -0.885 | 0.387 | -2.045 | -2 to 2 | -0.04472 |
| sf_cold_rc_high | -0.012 | 0.432 | -1.308 | -2 to 2 | +0.6916 |
| sf_cold_rc_low | 0.024 | 0.647 | 1.967 | -2 to 2 | +0.03326 |
| sf_hot_rc_high | -0.799 | 0.402 | -2.006 | -2 to 2 | -0.006336 |
| sf_hot_rc_low | -0.065 | 0.610 | -1.893 | -2 to 2 | +0.1066 |
| fs_cold_rc_high | -0.050 | 0.467 | -1.452 | -2 to 2 | +0.5476 |
| fs_cold_rc_low | -0.083 | 0.719 | -2.24 | -2 to 2 | -0.2403 |
| fs_hot_rc_high | -0.267 | 0.414 | -1.508 | -2 to 2 | +0.4919 |
| fs_hot_rc_low | -0.062 | 0.650 | -2.014 | -2 to 2 | -0.01365 |
| tt_tc | -0.035 | 0.498 | -1.53 | -2 to 2 | +0.4698 |
| ss_cold_tc | 0.018 | 0.422 | 1.284 | -2 to 2 | +0.7158 |
| ss_hot_tc | -0.055 | 0.511 | -1.589 | -2 to 2 | +0.4115 |
| ff_cold_tc | -0.010 | 0.528 | -1.594 | -2 to 2 | +0.4059 |
| ff_hot_tc | -0.021 | 0.682 | -2.066 | -2 to 2 | -0.06572 |
| sf_cold_tc | -0.045 | 0.453 | -1.404 | -2 to 2 | +0.5962 |
| sf_hot_tc | -0.082 | 0.562 | -1.768 | -2 to 2 | +0.2318 |
| fs_cold_tc | -0.040 | 0.490 | -1.511 | -2 to 2 | +0.4887 |
| fs_hot_tc | -0.073 | 0.598 | -1.866 | -2 to 2 | +0.1342 |
| ff_hot_1v71 (information) | -0.114 | 0.587 | -1.874 | -2 to 2 | +0.1263 |
| ss_cold_1v71 (information) |  |  | no figure: every sample ended without its EOC | -2 to 2 |  |

## Power-down current at 85 C

| Crossing | Figure (nA) | Limit (nA) | Margin (nA) |
|---|---|---|---|
| ff_hot_rc_high | 11.68 | 200 | +188.3 |
| sf_hot_rc_high | 12.37 | 200 | +187.6 |
| sf_hot_rc_low | 12.37 | 200 | +187.6 |
| fs_hot_rc_high | 10.2 | 200 | +189.8 |
| fs_hot_rc_low | 10.2 | 200 | +189.8 |
| ss_hot_tc | 10.25 | 200 | +189.8 |
| ff_hot_tc | 11.68 | 200 | +188.3 |
| sf_hot_tc | 12.37 | 200 | +187.6 |
| fs_hot_tc | 10.2 | 200 | +189.8 |
| ff_hot_1v71 (information) | 11.62 | 200 | +188.4 |

## Findings

Gain, INL and the power-down current hold at every crossing with wide margin. Two rows miss.

- The release at ss_cold with the coefficient took 5.58 us at Is,max in the study's run, against 5 us. It is the one figure that signoff cannot show, so CI runs it on every extracted netlist (`make crossing-release`) and expects it as a listed miss. On the extracted netlist of commit 6b0ac92, whose release bench runs with 2 pF and 5 pF pads at the default gmin and whose first hold lasts 1.4 timer periods, `cti crossings --only ss_cold_tc ss_cold_rc_low ff_hot_rc_high ss_hot_tc ff_cold_tc --benches startup` gave 5.461 us at ss_cold_tc, 3.046 us at ss_cold_rc_low, 4.464 us at ff_hot_rc_high, 4.191 us at ss_hot_tc and 3.186 us at ff_cold_tc. The other crossings and rows were not run again on that commit.
- The offset misses at six crossings: at -40 C with low R and C (ss -2.30 % FS, fs -2.24 % FS, sigma 0.72 % FS to 0.76 % FS) and, by 0.07 % FS at most, at 85 C (ff and sf with high R and C, fs with low R and C, ff with the coefficient). Low R refers the comparator offsets up by 1/R2. At 85 C with high R the mean moves to -0.8 % FS to -0.9 % FS, where the lowest threshold sits lowest. Ten samples give sigma to about ±24 % (one standard error), so every one of these misses lies within that scatter of the limit. The two at -40 C with low R and C have the largest sigma of the study, and an earlier run of the study on the extracted netlist of commit 50d95bb, whose mismatch samples fall on other devices because the widths differ by 5 nm, missed there too (2.27 % FS and 2.08 % FS), while it met the four at 85 C.
- At 1.71 V and ss_cold the supply detector, which releases at 1.75 V there in the sizing's line, held the block in power-down from the operating points of the transfer and offset benches. The release bench's operating point came up released and gave 5.03 us.

Both misses stand in `tests/misses.md` with these figures. The rate at ss_cold with the coefficient is 193.7 kS/s in the transfer run, under its 200 kS/s stretch goal, which gates nothing.

### Release at ss_cold with the coefficient

The release runs from the fall of PD to the EOC of the first conversion. In a probe of the Is,max deck at ss_cold with the coefficient (the same deck with more nodes written, on the extracted netlist of commit 50d95bb, which has the same circuit) the ramp leaves VDD 1.68 us after the fall of PD and the EOC follows 3.90 us later. The conversion itself is (VDD - VT + R·Is,max)·C/Ir with R 18 % high, so only the wait before the ramp can give. That wait is the first hold after power-down, 1.5 timer periods on that netlist (1.4 since commit 6b0ac92), with the timer charged by a PMOS copy on VBP. MBN, which feeds VBP, sits below RBC with 0.12 V of drain room there, so the timer ran at about 0.15 uA of its 0.25 uA (its node rose at 0.437 V/us with about 0.34 pF on it).

The first hold cannot simply shrink, because the first conversion must match the settled one within 0.5 % of the full-scale width, 5.1 ns to 6.9 ns at the fast corners. Released from power-down, the cut copies on the IR gate line move it, and with about 5.6 pF of gate area on the 6 uS of the IR diode it settles with a time constant near 1 us. The compensators cancel most of the charge, and the hold lets the rest decay. The attempts, each on copies of the netlist outside the repository:

| Attempt | Change | Release at ss_cold_tc | First conversion at the fast corners |
|---|---|---|---|
| 1 | First hold of one timer period (CTMX removed), extracted | 5.08 us | valid at every crossing |
| 2 | Timer source on a diode of its own (MTDP, fed by the copy MTDN through MTDS, kicked by MTDK), one period, schematic | 4.29 us | no valid first conversion at ff_cold_tc, ff_hot_tc, sf_cold_tc and sf_hot_tc: MTDK held the diode at 0 V, so the first hold lasted 0.2 us to 0.25 us at ff; without MTDK 5.23 us at ss_cold_tc |
| 3 | Timer source on comparator 1's diode VBP1 (a dummy gate on VBP2), timer held while KICK is high, 1.25 periods, extracted | 4.86 us | +14.6 ns against 6.9 ns at ff_cold_tc, +8.1 ns against 5.1 ns at ff_hot_tc, +10.6 ns against 7.8 ns at tt_tc; with MCIR at 0.85 of its width +6.7 ns and -6.5 ns against 5.9 ns at the locked ff_cold and ff_hot, and no width from 0.8 to 1.1 met both |
| 4 | As 3 with 1.3 periods and VBP made accurate (MBN twice as wide and long, with its whole drain room, VBPC from an ideal source 0.375 V below VBP), extracted | 4.84 us | +1.6 ns against 6.8 ns at ff_cold_tc, -10.6 ns against 5.1 ns at ff_hot_tc |

The fast corners need a first hold near 1.2 us and more at ff_hot after a long power-down, while ss_cold with the coefficient leaves about 1.0 us, and a MiM timer charged by a copy of Ir runs 1.3 times longer at ss_cold than at ff_cold. No hold length meets both, so the circuit was left as signed off and the row stays a listed miss. A fresh review of attempt 2 is rows X1 to X10 of the design review table. A way out needs a faster IR gate line or a hold that ends once the line has settled, and belongs to a later issue.

## Cost

| Bench | Runs | Core-seconds | Core-seconds per run | Time points per run | Iterations of one run |
|---|---|---|---|---|---|
| transfer (11 points and the reference) | 21 | 1,782 | 85 | 24,132 | 8,248 for point 5 at tt_tc, 2,755 time points |
| release (both currents) | 21 | 1,022 | 49 | 15,787 | 30,603 for Is,max at tt_tc, 10,634 time points |
| offset (one sample) | 210 | 1,387 | 6.6 | 1,708 | 6,217 for seed 1 at tt_tc, 2,056 time points |
| power-down (operating point) | 10 | 7 | 0.7 | none | 50 at ff_hot_tc |
| whole study | 262 | 4,199 | | | |

The core-seconds are each bench process's own with its ngspice runs, from `wait4`, in the run of commit 1432e44 on eight cores that ran nothing else. The earlier session's run took 2,224, 1,375, 1,563 and 10 core-seconds for the same benches, 5,172 in all, with the same time points. The time points per run are the rows of the waveform files the benches wrote, averaged over the runs. The iterations come from `rusage all` added to one deck of each bench and run again, in the earlier session.
