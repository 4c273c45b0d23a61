# CI budget

CI must end within 60 minutes on a 2-core machine, which is 7,200 core-seconds, and the first release is to stay at or below 6,500 core-seconds (90 %). The architecture's estimate is 4,510 core-seconds in all, of which 700 go to DRC, LVS and extraction of both blocks and their layout faults. We replace that estimate with measured figures stage by stage as the blocks are built. CPU times of one deck vary by 25 % either way on a loaded machine here, while the iteration and time-point counts of ngspice repeat exactly, so every bench figure below gives both.

## Ramp cell

The figures below were measured at commit 70e8425 on the cell `cti_ramp`, with every command pinned to two cores (`taskset -c 0,1`) and timed by `/usr/bin/time`. Core-seconds are user plus system time.

| Work | Command | Wall s | Core-s |
|---|---|---|---|
| DRC, KLayout deck and Magic full rules | `signoff run signoff/cti_converter.toml --only drc` | 5.5 | 6.5 |
| LVS, Magic extraction and Netgen | `signoff run signoff/cti_converter.toml --only lvs` | 1.4 | 1.5 |
| Extraction with parasitic capacitance | `signoff run signoff/cti_converter.toml --only pex` | 1.2 | 1.2 |
| One ramp bench run at tt, with its extraction | `signoff sim signoff/cti_converter.toml ramp --corner tt` | 2.2 | 2.2 |
| The ngspice run of that bench alone | `ngspice -b ramp_slope.sp` in the run folder | 0.4 | 0.4 |

The whole `.ci/run` on a clean clone of commit 5ecf7c6 with an empty HOME, pinned to two cores, took 20.2 s of wall time and 28.9 core-seconds. Of that, `make test` took 19 s, pytest 5 s and the `cti_converter` signoff run 13 s, which includes the planted fault and the slope bench at nine corners. The slope row gave -0.098 % to -0.085 % over the nine corners in that run, and the planted fault read +49.0 % to +49.2 %.

## Tables and sizing

The figures below were measured at commit 4a5ee52 with every command pinned to two cores (`taskset -c 0,1`) and timed by `/usr/bin/time`, with the machine otherwise idle. Core-seconds are user plus system time.

| Work | Command | Wall s | Core-s |
|---|---|---|---|
| gm/ID tables, mismatch and passives of SKY130, 9 corners, 2 jobs | `cti tables --kit sky130` | 46.0 | 87.1 |
| The same for SG13G2 | `cti tables --kit sg13g2` | 20.8 | 40.0 |
| Sizing of the SKY130 default specification | `cti size specs/sky130_converter.toml` | 8.0 | 8.1 |
| Sizing of the SG13G2 default specification | `cti size specs/sg13g2_converter.toml` | 15.9 | 16.0 |

The tables take 127 core-seconds for both kits against the 450 of the architecture's estimate. On SKY130 most of it is the mismatch run, whose 1,000 device instances each load their own copy of the model (6 s to 10 s per corner). CI prints the wall time of each table run and each stage.

The whole `.ci/run` on a clean clone of commit 306d8e5 with an empty HOME, pinned to two cores, took 3 min 45 s of wall time. In that run the SKY130 tables took 48 s, the SG13G2 tables 16 s, the two sizings 17 s and 16 s, pytest 112 s (289 passed, 1 listed miss) and the three signoff runs 13 s side by side. The SKY130 sizing takes 17 s there against 8 s above because from that commit on it tries the cascoded OTA tails first and falls back to plain ones (review case S2), and pytest repeats the sizing a dozen times.

## Converter netlist

The figures below were measured at commit f77db5a on the converter netlist at tt, pinned to two cores (`taskset -c 2,3`) and timed by `/usr/bin/time`, while other work ran on the other cores of the machine. Core-seconds are user plus system time.

| Work | Command | Wall s | Core-s |
|---|---|---|---|
| One transfer run, 11 points, one ngspice process | the transfer bench (now `python3 -m cti.benches transfer`) with the `SIGNOFF_*` variables of tt | 160 | 160 |
| `cti check`, transfer and four own benches, two at a time | `cti check specs/sky130_converter.toml --jobs 2` | 170 | 313 |

One transfer run simulates about 79 us in all, because each point starts from the power-down operating point, with IR and IS held for the first microsecond, and runs past the second conversion after release. That is about 2 core-seconds per simulated microsecond, with 239 MOS devices and the time step held to 4 ns or less. The architecture's estimate of 20 s per corner was eight times too low, and its offset sample of 1.5 s cannot hold two conversions (review case V4).

The whole `.ci/run` on a clean clone of commit 85dc30e with an empty HOME, pinned to two cores, passed in 29 min 34 s of wall time and 3,218 core-seconds.

| Stage | Wall s |
|---|---|
| Tables, SKY130 and SG13G2 | 47 and 17 |
| Sizing, SKY130 and SG13G2 | 22 and 24 |
| `cti check` at tt | 198 |
| pytest (428 passed, 1 listed miss) | 443 |
| signoff `cti_converter`: nine transfer runs and four power-down runs two at a time, with DRC, LVS and extraction of `cti_ramp` beside them | 1,020 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | 1 each |

Of the 60 minutes, about 30 are left for the offset, release and VDD-ramp benches and the converter layout. At today's cost an offset sample of two conversions takes 7 s to 8 s, so 40 samples at nine corners would take about 2,700 core-seconds on their own (review case V4).

## Release and power-down benches

The release bench ran at commit 55680c4 at all nine corners, four corners at a time, each pinned to one core, while helpers used the other cores of the machine. Its two ngspice runs (Is,min and Is,max, three releases each) took 81 core-seconds at tt, and the eight other corners took 688 core-seconds together, 86 on average. That adds about 780 core-seconds to the `cti_converter` signoff run, or about 6.5 minutes of wall time on two cores. A power-down run is one operating point: at ss_hot on commit 55680c4 it took 4.7 s of wall time and 1.2 core-seconds, pinned to one core. On the buffered netlist of commit 513f16c the nine release runs took 903 core-seconds, 100 per corner, while the machine was loaded by helpers.

Since commit bba6b82 the bench runs each current with ideal inputs and again with 5 pF pads. On the extracted netlist of that commit its four ngspice runs at tt took 157 core-seconds, pinned to one core of an otherwise busy machine, with 31,790 time points (7,065 and 8,832 with ideal inputs, 7,061 and 8,832 with pads, at Is,min and Is,max). A whole CI run of commit c96c7b1 then took 60 min 31 s on two cores of a slow machine, 3,129 s of it in the `cti_converter` signoff run. Since the pad runs stop after the first release and the second conversion, the four runs at tt took 81 core-seconds with 21,688 time points (2,467 and 3,324 with pads), pinned to one core, and the release at ss_cold_tc of `make crossing-release` 126 core-seconds with 26,404 time points. The whole `signoff run signoff/cti_converter.toml -v` on that tree took 25 min 31 s of wall time and 8,077 core-seconds on eight cores, beside pytest, `cti check`, two crossing runs and other bench runs of our own. The iteration counts of these runs were not recorded.

Since commit 35d9ae1 the bench runs each current with ideal inputs and with 2 pF and 5 pF pads, and the pad runs go on to the sixth conversion after the release. On the extracted netlist of commit 3d44c5c its six ngspice runs took 193 to 221 core-seconds per crossing, with 47,245 to 60,977 time points, in `cti crossings --only ss_cold_tc ss_cold_rc_low ff_hot_rc_high ss_hot_tc ff_cold_tc --benches startup` with five benches at once on eight cores. Over nine corners that is about 500 core-seconds more than the four runs of commit bba6b82.

We tried `trtol=7` in place of `trtol=1` on the transfer bench at tt, ss_cold, ff_hot and fs_cold. It halved the time of a single point and agreed within 0.001 % of gain and INL at three corners, but at ff_hot it gave a gain error of 0.65 % and an INL of 0.236 % FS where `trtol=1` gives 0.40 % and 0.093 % FS, so the benches keep `trtol=1`.

## Offset, VDD-ramp and outage runs

An offset sample is one ngspice process with two transients from operating points in the reset state: 4,600 to 6,500 Newton iterations and 1,000 to 1,500 time points, of which about 1 s is the loading of the netlist and the models. It took 6.3 s to 10.9 s of CPU while helpers loaded the machine (the same deck gave 6.4 s once and 10.9 s another time), and signoff's 360 samples took 2,846 core-seconds in a run pinned to two cores, about 7.9 s per sample, against the 1.5 s of the architecture (review case V4).

In `cti check` the two 100 us VDD ramps take 128 s to 200 s of CPU each with the supply detector, with a 20 ns step bound that moved dt by 0.04 ns against 4 ns, and the outage run 120 s to 160 s. The whole `cti check` on commit 9ceb1c6 took 5 min 17 s of wall time and 588 core-seconds on two cores while helpers loaded the machine. The transfer runs now go first and alone, so `tests/test_check.py` stops after them on the halved-capacitor netlist. A 1 ms ramp costs about 1,240 s of CPU (188,000 time points, because the wake from 0.9 V runs at about 4 ns steps), so the 1 ms ramps and the other power-up states ran once outside CI.

## Whole runs at 5b50eff, 56304d5 and aab04cb

The whole `.ci/run` on clean clones with `shared/` beside them, an empty HOME and `taskset -c 0,1` passed `make test` on commit 5b50eff in 54 min 37 s of wall time and 6,300 core-seconds (user 6,121, system 178), and on commit 56304d5, which changed documents alone and so ran the same benches on the same netlist, in 67 min 45 s and 7,828 core-seconds (user 7,625, system 202), past the 60 minutes and the 7,200 core-seconds of the budget. Commit aab04cb, which also changed documents alone, took 73 min 24 s and 8,505 core-seconds (user 8,288, system 216) the same day. All three gave SIGNOFF PASS for `cti_converter`. The difference lies in the machine's speed: the offset deck of tt sample 1 from the signoff folder of the second run, run again with `ngspice -b` on one core while the rest of the machine was idle, took 7.0 s, 7.7 s, 9.5 s, 9.6 s and 13.1 s of user time in five runs, and 7.8 s and 11.7 s in two runs side by side on the two cores of CI. Their iteration counts were not recorded. On days like those the same work needs 10 % to 15 % less CPU time to end inside the hour.

| Stage | Wall s, 5b50eff | Wall s, 56304d5 | Wall s, aab04cb |
|---|---|---|---|
| Tables, SKY130 and SG13G2 | not recorded | 78 and 18 | 84 and 19 |
| Sizing, SKY130 and SG13G2 | not recorded | 19 and 16 | 21 and 20 |
| Views | not recorded | 2 | 1 |
| `cti check` at tt, with the two VDD ramps and the IR outage | not recorded | 205 | 259 |
| pytest, beside the signoff runs | 445 | 482 (829 passed, 1 listed miss) | 646 (829 passed, 1 listed miss) |
| signoff `cti_converter`: DRC 15, LVS 9, extraction 9, the rows on the extracted netlist 3,501 and three faults 96 in the second run | 2,826 | 3,599 | 3,855 |
| `crossing-release` | 102 | 126 | 143 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | not recorded | 2 each | 2 each |

## Whole run at bbb2204

The whole `.ci/run` on a clean clone of commit bbb2204 with an empty HOME, pinned to two cores with the rest of the machine idle, passed `make test` but took 69 min 35 s of wall time and 8,214 core-seconds, so it misses the 60-minute budget by about 10 minutes.

| Stage | Wall s |
|---|---|
| Tables, SKY130 and SG13G2 | 76 and 26 |
| Sizing, SKY130 and SG13G2 | 23 and 27 |
| `cti check` at tt, with the two VDD ramps and the IR outage | 432 |
| pytest (531 passed, 1 listed miss), beside the signoff runs | 593 |
| signoff `cti_converter`: transfer, release and power-down benches, 360 offset samples and the ramp cell | 3,588 |

Most of the signoff run is the offset row. Since the offset and transfer benches went back to `trtol=1` after the latch flip at `trtol=3` (commit ffde65a), one offset sample costs about 9 s instead of 7 s. The budget is not met; a cheaper offset sample is the first thing to find.

## Bench cost of the drawn form

The converter netlist now carries its devices as the sizing note's section "Drawn form" describes: resistors in 14 segments instead of 37, stacks other than the input diodes and the copies on their gate lines drawn as devices of up to 20 um, fingers of up to 25 um, and the OUT, EOC and PDC drivers as single wide devices. The netlist went from 346 kit instances (299 MOS) at commit 2012e56 to 266 (242 MOS) at commit 96bf603. The figures below were measured with the decks of the offset bench (tt, mismatch seed 1) and of the transfer bench (tt, 11 points and the G4 reference deck, run one after another), written by `cti.benches` from the same design record for both netlists, five times each, the two netlists side by side on two otherwise idle cores (`taskset -c 6` and `-c 7`), timed by `/usr/bin/time` on ngspice alone. The counts come from `rusage` in the same decks.

| Bench at tt | Netlist | Core-s, mean of 5 (range) | Newton iterations | Time points (rejected) |
|---|---|---|---|---|
| Offset sample, two conversions | 2012e56 | 10.3 (9.2 to 11.7) | 6,348 | 1,872 (353) |
| Offset sample, two conversions | 96bf603 | 6.4 (5.4 to 7.6) | 6,191 | 1,891 (356) |
| Transfer, 11 points | 2012e56 | 137 (130 to 148, four runs) | 88,632 | 27,043 |
| Transfer, 11 points | 96bf603 | 84 (81 to 90) | 87,929 | 27,199 |
| Release, Is,min and Is,max | 96bf603 | 51 at tt, 53 at ss_cold (three runs each) | | |
| `cti check` at tt, `--jobs 2` | 96bf603 | 511 (264 s of wall time on two cores) | | |

The iteration and point counts hardly moved, so the gain of 1.6 is the cost of each iteration, which follows the devices that ngspice evaluates. A res_xhigh_po segment costs about as much as four MOS, because its body is a behavioural expression. The goals of 2.5 core-seconds for an offset sample and 40 for a transfer run are not met.

The offset and transfer benches keep their time step of 4 ns at most, `trtol=1` and `reltol=1e-4`. They solve their operating point with node damping now, which changed no figure by more than 0.0024 % FS or 0.017 ns. This was checked against the benches of commit 2012e56 on the netlist of 96bf603 at the same seeds, with `signoff sim signoff/cti_converter.toml offset --corner C --schematic --samples 40` and `signoff sim ... transfer --corner C --schematic` at tt, ss_cold and ff_hot in a work tree of 2012e56, against the whole signoff run of 96bf603 below. Sample 38 at ss_cold gave no figure with the old benches (VT at 83 V in the operating point of its second conversion) and 0.69 % FS with node damping. The transfer points moved by at most 0.016 ns (ss_cold).

These bench changes were tried and dropped, each against today's benches at the same seeds on the netlist of that time:

| Change | Cost | Figures | Result |
|---|---|---|---|
| Time step of 20 ns at most on both benches | 16 % fewer iterations | Offset moved by up to 0.018 % FS at ff_hot (8 of 40 samples past 0.01 % FS); transfer points by up to 0.10 ns | Dropped |
| Time step of 10 ns at most | 12 % fewer iterations | Offset moved by up to 0.017 % FS at tt (5 of 40 past 0.01 % FS) and 0.015 % FS at ff_hot (12 of 40) | Dropped; no better than 20 ns, so the differences are the benches' own numerical spread at 4 ns |
| `reltol=3e-4` with a 20 ns step | 19 % fewer iterations at 4 ns | dt moved by up to 21 ns and the offset by up to 2.3 % FS at tt | Dropped |
| `bypass=1` | 10 % less CPU | dtb moved by 0.53 ns at tt, seed 1 | Dropped |
| `maxord=3` or `4` | none | none | Dropped |
| `chgtol=1e-15` or `1e-16`, with a 10 ns or 20 ns step | 50 % to 100 % more iterations | | Dropped |
| Options changed at a `stop` | none: ngspice takes the options of a transient when the analysis starts, so a `resume` keeps them (iteration counts unchanged) | | Not possible |
| Direct Newton before gmin stepping | 2 % fewer iterations | | Dropped |
| Timer node held below its switching level, so that the reset ends on its own | 3 % more iterations | | Dropped |

A circuit change that went further was undone: with the input diodes and the copies on their gate lines also drawn as long devices (222 MOS), an offset sample took about 5.5 core-seconds on a loaded machine, but the first conversion after a long power-down came 5.5 ns short at ff_hot at Is,max against a window of 5.7 ns, because the compensators were tuned on stacks.

## Cost of a planted fault

A `[[fault]]` whose `fails` names a spec row makes signoff run that row again on the fault's build at every corner of the row, and with `--only faults` it also runs the spec rows once on a clean copy to show that they pass there. We measured both on a scratch configuration that held the transfer and offset benches of `cti_converter` and two faults, `halved_ramp_capacitor` with `fails = "spec:gain"` and a half-width MC2IA with `fails = "spec:offset"`, with `signoff run --only faults` pinned to four cores on commit cbd18e9 while CI ran on two other cores.

| Run | Bench runs | Core-s |
|---|---|---|
| Offset fault on its build | 360 offset samples, all nine corners | 2,419 by the samples' own `cpu_s` (6.7 per sample on the loaded machine) |
| Gain fault on its build | 9 transfer runs | not printed by the bench; 416 s of wall time on four cores |
| Clean spec rows, with `--only faults` only | 9 transfer runs and 360 offset samples | 2,610 for the offset samples |
| Whole command | | 6,649 (2,145 s of wall time on four cores) |

In a whole `signoff run` the spec rows run once, so a fault costs its own row: one offset row (360 samples) for `spec:offset` and one transfer row (nine runs) for `spec:gain`. A fault with an own command costs that command on a clean copy and on the fault's build: `load_segment_shorted`, whose command is `cti check --transfer`, took 42 s of wall time together with `ramp_capacitor_row_missing` in the whole run of commit 96bf603 on six cores, about two transfer runs at tt.

## Converter layout

DRC, LVS and extraction of the whole converter, from `signoff run` with a configuration that names `cti_converter` alone, on the layout of commit e22824c, timed by `/usr/bin/time`:

| Work | Wall s | Core-s |
|---|---|---|
| DRC, KLayout deck and Magic full rules | 7.8 | 13.5 |
| LVS | 4.1 | 4.5 |
| Extraction with parasitic capacitance | 3.6 | 3.9 |

An extracted bench costs about twice the schematic one. One offset sample at tt (seed 1, commit 31c2589, before KLU), its extracted and its schematic deck run side by side on the same loaded machine, gave these counts for its first conversion. The counts repeat, the seconds do not:

| Quantity | Schematic | Extracted |
|---|---|---|
| Newton iterations | 2,954 | 3,045 |
| Time points (accepted, rejected) | 839 (662, 177) | 937 (743, 194) |
| Load time, s | 3.33 | 10.72 |
| Factor time, s | 0.63 | 2.53 |
| Analysis time, s | 4.75 | 16.10 |

The iterations hardly change, so the cost is in each iteration. Magic gives every device its drain and source areas and perimeters, which the schematic leaves at zero, and the kit's models then evaluate the junctions in every load: the extracted deck without its 2,400 coupling capacitors still took 8.34 s of load time, and without the junction areas, the capacitors and the 36 dummies 2.04 s. The capacitors make the matrix denser, which is most of the factor time. KLU factors it in about half the time of the default solver (1.38 s against 2.53 s above), so the benches now name `klu` in their options. On the schematic that changed no offset sample by more than 0.0008 % FS (six samples each at tt, ss_cold and ff_hot) and no transfer point at tt by more than 0.01 ns, and cut the CPU time by 10 % to 15 %.

With the faults as planted, the two that name a spec row rerun a whole extracted row at every corner: `halved_ramp_capacitor` the nine transfer runs (about 1,300 core-seconds) and `half_width_input_device` the 360 offset samples (about 3,600). Together with the extracted rows themselves they do not fit a two-core hour, so both carry `release = true` and run with `signoff run --release`, before a release is cut. `ramp_shorted_to_ground` needs one build and one LVS, about 10 core-seconds, and runs in every signoff run.

`signoff run signoff/cti_converter.toml --release -v` on commit 3df188f, on six cores beside other work, ran the faults of the layout in 60 min of wall time within a whole run of 1 h 14 min and 9,433 core-seconds. `halved_ramp_capacitor` was caught by the gain row at all nine corners (-48.1 % to -48.6 %), and `ramp_shorted_to_ground` by LVS. `half_width_input_device` gave -3.76 % to -11.28 % FS in all of the 356 offset samples that had finished (mean -7.0 % FS, 9.4 core-seconds each by their own `cpu_s`) when signoff stopped it at its 60-minute time-out, so signoff reported an error, not a catch. The configuration now sets `patience = 3`. The same run found that `ramp_capacitor_row_missing` no longer applied to `cti/build.py`, which the layout had changed; its patch was mended, and `tests/test_check.py` now applies every patch in `tests/faults/` to the tree.

The comparators' own bias (commit 07747e1) adds eight devices to the extracted netlist (276 against 266 in LVS). `signoff run signoff/cti_converter.toml -v` on that commit, on seven cores (`taskset -c 0-6`) while other work used the eighth, took 9 min 32 s of wall time and 3,755 core-seconds, with 548 s for the rows on the extracted netlist. Its 360 offset samples took 6.3 core-seconds each by their own `cpu_s`, against 9.6 on commit 98351cb on a more loaded machine. The iteration counts of the two were not compared, so the difference is not split between the circuit and the load.

The schematic rows of the same circuit, `signoff sim signoff/cti_converter.toml transfer offset startup powerdown --schematic -j 4` on commit 06ea31b, on four cores beside other work, took 11 min 5 s of wall time and 2,491 core-seconds for nine transfer runs, 360 offset samples, nine release runs and four power-down points.

`signoff run signoff/cti_converter.toml --release -v` on commit 07747e1, on six cores beside CI and other work, ended with SIGNOFF PASS after 51 min 59 s of wall time and 7,099 core-seconds. It caught all five planted faults of the configuration: `halved_ramp_capacitor` by the gain row at all nine corners (-48.45 % to -47.93 %), `half_width_input_device` by the offset row at all nine corners (mean ± 3 sigma from -10.98 % to -3.30 % FS), `ramp_shorted_to_ground` by LVS, and the two faults that run in every signoff run. signoff ran each fault's benches one at a time: the gain fault's nine transfer runs took 11 min 55 s of wall time from its build, and the half-width fault's 360 offset samples 2,382 core-seconds by their own `cpu_s` (6.6 each), within 2,440 s for the faults in all.

## Budget of the first release

The first release runs the converter's rows on its extracted netlist with the three faults of the layout issue, the mux with its benches and faults, the SG13G2 schematic benches, `cti check`, pytest and the tables. The per-run costs are those above (96bf603, schematic, one core): 6.4 core-seconds for an offset sample, 84 for a transfer run, 52 for a release run and 1.2 for a power-down operating point. An extracted run is taken as 1.2 times a schematic run. A trial on `cti_ramp` at tt, with the extracted and the schematic deck of `signoff sim signoff/cti_converter.toml ramp --corner tt [--schematic]` run five times each on one core, gave 1.18 times the CPU (1.10 over ten more runs), the same 3,017 time points and 0.99 times the iterations, because the extraction adds capacitors between existing nets only. The converter's extraction will add more of them. The SG13G2 runs are taken from a trial on its schematic at tt (the offset and transfer decks of `cti.benches` on the netlist written from `build/sg13g2/cti_converter.design.json`, five offset samples and one transfer run), which took 1.74 times the CPU of SKY130 for an offset sample and 1.44 times for a transfer run. That trial needed decks mended by hand, which `tests/misses.md` lists, so its factors are estimates.

| Item | Basis | Core-s |
|---|---|---|
| Installs and build of the views | measured | 15 |
| gm/ID tables, both kits | measured at 4a5ee52, five resistor lengths since | 130 |
| Sizing, both kits | measured | 41 |
| `cti check` at tt, SKY130 | measured | 511 |
| pytest | measured, `pytest -q tests` alone on two cores (255 s of wall time) | 371 |
| DRC, LVS and extraction of `cti_converter` and `cti_ramp` | measured (22 and 9 core-seconds) | 31 |
| SKY130 transfer, 9 corners, extracted | 9 × 84 × 1.8 × 0.87 (extracted factor, then KLU) | 1,184 |
| SKY130 offset, 360 samples, extracted | 360 × 9.6, the samples' own `cpu_s` at 98351cb | 3,456 |
| SKY130 release, 9 corners, extracted, ideal and pad inputs | 9 × 81, measured at tt with one release behind the pads | 729 |
| SKY130 power-down, ramp bench and ramp fault | measured | 50 |
| Fault `halved_ramp_capacitor`, transfer row and extraction, with `--release` only | measured at 07747e1: nine runs one at a time in 715 s of wall time, + 30 | 745 |
| Fault `half_width_input_device`, offset row and extraction, with `--release` only | measured at 07747e1: 360 samples, 2,382 by their own `cpu_s`, + 30 | 2,412 |
| Fault `ramp_shorted_to_ground`, build and LVS | measured LVS, build estimated | 10 |
| Fault `load_segment_shorted`, `cti check --transfer` twice | 2 × 84 | 168 |
| Release at ss_cold with the resistor's coefficient, extracted (`make crossing-release`) | the release bench at ss_cold_tc with one release behind the pads, pinned to one core | 126 |
| Mux: DRC, LVS, extraction, leakage and human-body-model benches, three faults | estimated | 190 |
| Mux benches of `cti check` (supply and channel switch) | estimated | 100 |
| SG13G2 transfer, 9 corners, schematic | 9 × 84 × 1.44 | 1,089 |
| SG13G2 offset, 360 samples, schematic | 360 × 6.4 × 1.74 | 4,009 |
| SG13G2 release and power-down, schematic | 9 × 52 × 1.5 + 8, the factor estimated | 710 |
| `cti check-layout`, LEF, Verilog-A model and datasheets | estimated | 50 |
| Total | | 16,127 |

The rows of the converter layout above replace their estimates with the figures of commit 98351cb, which raised the sum from 15,610 to 17,548 core-seconds, and the two faults that rerun a whole row with those of the release run of commit 07747e1 below, which brought it to 16,005, and the release run at ss_cold with the resistor's coefficient adds 78, to 16,083. Since commit bba6b82 the release bench runs each current twice, with ideal inputs and with 5 pF pads that hold one release, which changed the release rows by +44 core-seconds to 16,127. Those two faults (3,157 core-seconds) run only with `signoff run --release`, so CI carries about 12,970 of it. The budget of the first release is not met: the sum is about 2.5 times the 6,500 core-seconds and more than twice what two cores give in 60 minutes. The offset rows make up 9,877 core-seconds (SG13G2 4,009, the extracted SKY130 row 3,456 and the half-width fault 2,412), and the transfer rows with the gain fault 3,018. Met at today's sample counts, the budget asks for about 2.5 core-seconds per offset sample and 40 per transfer run, as the issue set, and the attempts above did not reach it.

## Crossing study

The crossing study (`doc/crossings.md`) runs outside CI. `python3 -m cti crossings --netlist ... --jobs 8` on the extracted netlist of commit 1432e44, on eight cores that ran nothing else, took 4,199 core-seconds over 262 bench runs, each bench process's own CPU time with its ngspice runs. An earlier session's run of the same study on a commit that did not land took 5,172 core-seconds with the same time points and figures:

| Bench | Runs | Core-s | Core-s per run | Core-s in the earlier run | Time points per run | Iterations and time points of one run |
|---|---|---|---|---|---|---|
| transfer, 11 points and the reference | 21 | 1,782 | 85 | 2,224 | 24,132 | point 5 at tt_tc: 8,248 and 2,755 |
| release, Is,min and Is,max | 21 | 1,022 | 49 | 1,375 | 15,787 | Is,max at tt_tc: 30,603 and 10,634 |
| offset, one sample | 210 | 1,387 | 6.6 | 1,563 | 1,708 | seed 1 at tt_tc: 6,217 and 2,056 |
| power-down, one operating point | 10 | 7 | 0.7 | 10 | none | ff_hot_tc: 50 iterations |

The release run at ss_cold_tc alone, which `make crossing-release` repeats in every CI run on signoff's extracted netlist after `signoff-cti_converter`, took 53 core-seconds of the study's 1,022 (78 in the earlier run), with 18,909 time points. It runs beside pytest and the other signoff runs, so it adds about 80 s of wall time on two cores at most.

## Whole runs of an earlier session

An earlier session ran `.ci/run` twice on clean clones with `shared/` beside them and an empty HOME, pinned to two cores (`taskset -c 0,1`) while the other six cores were mostly idle, on two commits of its own that did not land. Their trees held the crossing tool and CI stage of commit 5d61712; the first still wrote relative include paths into the study's headers, the second wrote absolute ones as commit 5d61712 does, and neither had the study's time-out message or the helper that its job list and summary now share. The first run reached the new stage `crossing-release` after 34 min 44 s of `make test` and 4,055 core-seconds, and failed there, because ngspice could not find the relative include paths from the deck's folder. The second passed `make test` in 53 min 50 s of wall time and 6,181 core-seconds (user 6,015, system 167), as its last line gave them. The same benches took half as much CPU time again in the second run, so the difference lies in the machine's speed over those hours, not in the work, and the hour holds only about 6 minutes to spare at the slower speed.

| Stage | Wall s, first run | Wall s, second run |
|---|---|---|
| Installs | 2 | 2 |
| Tables, SKY130 and SG13G2 | 38 and 13 | 90 and 16 |
| Sizing, SKY130 and SG13G2 | 11 and 10 | 14 and 14 |
| Views | 2 | 1 |
| `cti check` at tt, with the two VDD ramps and the IR outage | 129 | 176 |
| pytest (815 passed, 1 listed miss), beside the signoff runs | 333 | 531 |
| signoff `cti_converter`, SIGNOFF PASS (the rows on the extracted netlist 2,766 s in the second run) | 1,880 | 2,839 |
| `crossing-release`, the release at ss_cold with the coefficient (5.581 us, the listed miss; 78 core-seconds) | 1, failed | 80 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | 1 each | 2 each |

## Whole run at 06ea31b

The whole `.ci/run` on a clean clone of commit 06ea31b, with the comparators' own bias, `shared/` beside it and an empty HOME, pinned to two cores (`taskset -c 0,1`) while other work ran on the other six cores, passed `make test` in 40 min 15 s of wall time and 4,690 core-seconds (user 4,534, system 156). signoff gave SIGNOFF PASS for `cti_converter`.

| Stage | Wall s |
|---|---|
| Installs | 2 |
| Tables, SKY130 and SG13G2 | 75 and 15 |
| Sizing, SKY130 and SG13G2 | 13 and 12 |
| Views | 2 |
| `cti check` at tt, with the two VDD ramps and the IR outage | 160 |
| pytest (733 passed, 1 listed miss), beside the signoff runs | 366 |
| signoff `cti_converter`: DRC 15, LVS 3, extraction 3, the rows on the extracted netlist 2,068 and three faults 67 | 2,136 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | 1 each |

## Whole run at 019dbbe

The whole `.ci/run` on a clean clone of commit 019dbbe with `shared/` beside it and an empty HOME, pinned to two cores (`taskset -c 0,1`) while other work ran on the other six cores of the machine, passed `make test` in 45 min 49 s of wall time and 5,151 core-seconds (user 4,983, system 167), as its last line and `/usr/bin/time` gave them. This is the first whole run with the converter layout: every converter row runs on the extracted netlist, and the two faults that rerun a whole row are left to `signoff run --release`.

| Stage | Wall s |
|---|---|
| Installs | 36 |
| Tables, SKY130 and SG13G2 | 107 and 16 |
| Sizing, SKY130 and SG13G2 | 14 and 14 |
| Views | 2 |
| `cti check` at tt, with the two VDD ramps and the IR outage | 143 |
| pytest (731 passed, 1 listed miss), beside the signoff runs | 531 |
| signoff `cti_converter`: DRC 27, LVS 4, extraction 3, the rows on the extracted netlist 2,345 and the faults `ramp_capacitor_row_missing`, `load_segment_shorted` and `ramp_shorted_to_ground` 70 | 2,416 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | 2 and 1 |

The same run gave the extracted figures of the run of commit 98351cb at every corner (gain -0.49 % to +0.58 %, INL 0.515 % FS and offset -2.05 % FS at sf_hot, release 4.815 us at ss_cold, power-down 10.2 nA to 12.4 nA), because the layout has not changed since.

A scratch configuration that held the offset bench and `half_width_input_device` without `release`, run with `signoff run --only faults -v` on commit 019dbbe on six cores, ended after 1,044 s of wall time with the fault failed: signoff refuses to judge a fault whose row fails on the clean build too (`spec:offset fails without the fault too, so it can catch nothing`), and the offset row misses at sf_hot on the clean extracted netlist. Since the comparators have a bias of their own (commit 07747e1) the offset row is met, and signoff judges the fault.

## Whole run at 3f4d38b

The whole `.ci/run` on a clean clone of commit 3f4d38b with `shared/` beside it and an empty HOME, pinned to two cores (`taskset -c 0,1`) with the rest of the machine idle, passed `make test` in 41 min 11 s of wall time and 4,827 core-seconds (user 4,669, system 159), as its last line and `/usr/bin/time` gave them.

| Stage | Wall s |
|---|---|
| Tables, SKY130 and SG13G2 | 51 and 18 |
| Sizing, SKY130 and SG13G2 | 20 and 20 |
| `cti check` at tt, with the two VDD ramps and the IR outage | 224 |
| pytest (562 passed, 1 listed miss), beside the signoff runs | 451 |
| signoff `cti_converter`: transfer, release and power-down benches, 360 offset samples, the ramp cell and two faults | 2,135 |
| signoff `cti_mux4` and `cti_converter_sg13g2` | 1 each |

The run of commit bbb2204 took 69 min 35 s and 8,214 core-seconds, also pinned to two cores, so the drawn form brings today's CI inside its 60 minutes with about 19 minutes to spare. The first release as planned does not fit, as the budget above shows.

