# Listed misses

Test cases that fail and stay in the suite, and weaknesses found by probes or by reasoning that no test shows yet, are listed here. None of them fails CI.

## Failing test cases

| Test | What fails | Reason |
|---|---|---|
| `tests/test_sizing.py::test_sg13g2_first_stage_saturated_with_its_inputs_at_vdd` (strict xfail) | On SG13G2 the first comparator stage is saturated only up to the highest trip level plus 50 mV, not with its inputs at VDD | At 1.2 V no input gm/ID leaves the resistor load a drop that keeps a first-stage gain of 4 at VDD by the PSP saturation voltage. At VDD, during the re-arm, the pair only conducts forward with a gain of about 2.3 at tt (review case S3). Whether it still reports armed at every corner needs the re-arm bench, which is not built |

## Weaknesses found by reasoning

- The OTA gate level on SG13G2 lies only 22.2 mV inside its window at ss_hot, from `cti size` at commit 89098fe.
- The sizing allocates half the mean offset allowance (3 ns at 0.4 us/uA) to the trip delay difference of the two comparators without computing it, and its comparator delay (88 ns at tt on SKY130) is an estimate from the first-stage time constant and the slewing of the folded output, not a simulation.
- The ramp load line leaves out the drain junctions of the reset switch and the sink cascode on each ramp, and the offset line leaves out the MiM mismatch of the two ramps, because the tables hold neither.
- A series stack of n devices is looked up as one device of width W/n at the table length. No bench has checked that yet.
- The tail ratio line (review case T1) reads one table device at 8 um and splits the drain difference over the series stack. Review case T1 simulated 0.16 % to 0.35 % FS on SG13G2 with its own shorter tail devices, where the line gives 0.043 % FS for the sized stacks. The transfer bench will tell.
- The first-stage VDS at VDD in silicon (with the card's coefficient on the load) comes down to 0.10 V at sf_hot on SKY130, which the re-arm bench will have to show is enough.
