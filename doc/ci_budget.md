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

## Not measured yet

The offset sample (at most 1.5 s as one ngspice run) and the transfer run (20 s per corner in the estimate), which the architecture's review finding R6 asks us to measure first, do not exist yet because the converter netlist and its benches are not built. The time of `cti tables` for each kit belongs to the sizing work and is not measured yet either.
