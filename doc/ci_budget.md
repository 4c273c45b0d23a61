# CI budget

CI must end within 60 minutes on a 2-core machine, which is 7,200 core-seconds. The architecture's estimate is 4,510 core-seconds in all, of which 700 go to DRC, LVS and extraction of both blocks and their layout faults. We replace that estimate with measured figures stage by stage as the blocks are built.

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

We tried `trtol=7` in place of `trtol=1` on the transfer bench at tt, ss_cold, ff_hot and fs_cold. It halved the time of a single point and agreed within 0.001 % of gain and INL at three corners, but at ff_hot it gave a gain error of 0.65 % and an INL of 0.236 % FS where `trtol=1` gives 0.40 % and 0.093 % FS, so the benches keep `trtol=1`.

## Offset, VDD-ramp and outage runs

An offset sample is one ngspice process with two transients from operating points in the reset state: 4,600 to 6,500 Newton iterations and 1,000 to 1,500 time points, of which about 1 s is the loading of the netlist and the models. It took 6.3 s to 10.9 s of CPU while helpers loaded the machine (the same deck gave 6.4 s once and 10.9 s another time), and signoff's 360 samples took 2,846 core-seconds in a run pinned to two cores, about 7.9 s per sample, against the 1.5 s of the architecture (review case V4).

In `cti check` the two 100 us VDD ramps take 128 s to 200 s of CPU each with the supply detector, with a 20 ns step bound that moved dt by 0.04 ns against 4 ns, and the outage run 120 s to 160 s. The whole `cti check` on commit 9ceb1c6 took 5 min 17 s of wall time and 588 core-seconds on two cores while helpers loaded the machine. The transfer runs now go first and alone, so `tests/test_check.py` stops after them on the halved-capacitor netlist. A 1 ms ramp costs about 1,240 s of CPU (188,000 time points, because the wake from 0.9 V runs at about 4 ns steps), so the 1 ms ramps and the other power-up states ran once outside CI.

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

