# Listed misses

Test cases that fail and stay in the suite, and weaknesses found by probes or by reasoning that no test shows yet, are listed here. None of them fails CI.

## Failing test cases

| Test | What fails | Reason |
|---|---|---|
| `tests/test_sizing.py::test_sg13g2_first_stage_saturated_with_its_inputs_at_vdd` (strict xfail) | On SG13G2 the first comparator stage is saturated only up to the highest trip level plus 50 mV, not with its inputs at VDD | At 1.2 V no input gm/ID leaves the resistor load a drop that keeps a first-stage gain of 4 at VDD by the PSP saturation voltage. At VDD, during the re-arm, the pair only conducts forward with a gain of about 2.3 at tt (review case S3). Whether it still reports armed at every corner needs the re-arm bench, which is not built |

## Weaknesses found by reasoning

- The OTA gate level on SKY130 lies only 12.9 mV inside its window at sf_hot, from `cti size` at commit df4caba. The two-diode stack falls with temperature by twice one VGS, while the window moves less.
- The sizing allocates half the mean offset allowance (3 ns at 0.4 us/uA) to the trip delay difference of the two comparators without computing it, and its comparator delay (88 ns at tt on SKY130) is an estimate from the first-stage time constant and the slewing of the folded output, not a simulation.
- The ramp load line leaves out the drain junctions of the reset switch and the sink cascode on each ramp, and the offset line leaves out the MiM mismatch of the two ramps, because the tables hold neither.
- A series stack of n devices is looked up as one device of width W/n at the table length. No bench has checked that yet.
- On SG13G2 the plain OTA tail copies change their ratio with Is through the pair's VGS (review case S2). The sizing does not estimate the resulting gain and INL error.
