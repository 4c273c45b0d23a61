# CTI converter

The converter turns the difference between a sensor current Is and a reference current Ir into the width of a pulse on OUT, dt = (C·R/Ir)·(Is - Ir). RAMP is precharged to VDD and then discharged at Ir/C. Each of two comparators compares RAMP with a threshold set R·I below the common top node VT, and its trip sets a latch, T1 for the Ir channel and T2 for the Is channel. For Is above Ir, RAMP reaches TH1 first (t1) and TH2 later (t2), and OUT is high between the two trips.

Only the ramp generator cell `cti_ramp` is built so far. The comparators, latches, reset timer, gates, converter top and every bench below are not built yet, so this note describes the design as it will be built.

## Reset and latches

| Signal | Rule |
|---|---|
| Tk | Set when comparator k reports tripped. Cleared only during the reset, once comparator k reports armed |
| EOC | High while T1 and T2 are both set |
| RESET | High while PD is high, and starts when T1 and T2 are both set. Ends only when T1 and T2 are both clear and the minimum reset time has passed, counted from the later of the reset start and the fall of PD |
| OUT | T1 AND NOT T2 AND NOT RESET |

The reset timer runs whenever RESET is high and is cleared whenever RESET is low, so its state follows the level of RESET and nothing waits for an edge (review case Q4). During the reset, RAMP is held at VDD and both thresholds sit at VT, so each comparator reports armed and clears its own latch. The minimum reset time is derived by the sizing from the mirror settling. The reset is set by level, not by an edge, because after power-up with C at 0 V both comparators report tripped and an edge would never come.

EOC starts the reset but does not end it. Ending the reset on the fall of EOC, as first planned, fails on a slow VDD ramp. Both latches set and the minimum time runs out while the comparators are still waking. If comparator 2 reports armed a few ns before comparator 1, T2 clears, EOC falls and the ramp starts with T1 still set. OUT then rises at once and stays high until t2, about 0.59 us at Is,min where 0.1 us is correct. In the reverse order the ramp starts with T2 still set, and that conversion ends at t1 without an OUT pulse. Waiting for both latches to clear removes both cases.

## OUT and EOC

OUT is high only between the T1 trip and the T2 trip of one conversion. Because both latches are clear when the reset ends, OUT is low when the ramp starts and its rising edge is always the T1 trip. An input below Ir (an open mux channel, for example) trips comparator 2 first, so OUT gives no pulse. Each conversion gives one EOC pulse and at most one OUT pulse. Power-down forces OUT and EOC low.

## Release from power-down

Power-down cuts the mirror copies at their cascode gates, cuts the comparator bias and holds RAMP at VDD. On the falling edge of PD the reset is held for its minimum time, and it ends only once both latches are clear.

| Figure | Definition | Limit |
|---|---|---|
| startup.release_us | Time from the falling edge of PD to the trailing edge of the first OUT pulse of any width after release. Measured at Is,min and at Is,max, and the larger time is reported | <= 5 us |

The figure fails if that first pulse is not within 0.5 % of full-scale dt of the settled width, which is 7.5 ns at the nominal gain of 0.4 us/uA over 3.75 uA. A pulse of a few ns counts as the first pulse.

The 5 us limit does not keep a wrong pulse out by itself. With low R and C, t2 at Is,max is about 1.64 us, so two conversions with a 0.2 us reset end by about 3.7 us, and at Is,min a conversion takes about 0.8 us. A rule that waited for the first pulse of the settled width would therefore pass a false first reading.

## Benches

- VDD ramp: VDD is ramped slowly with PD low and C at 0 V, once with comparator 2 reporting armed a few ns before comparator 1 and once the other way round. Conversions must follow without a PD toggle, and the first OUT pulse must be within the release window of the settled width. It runs at Is,min and Is,max, at tt in `cti check` and at the crossings.
- Release: startup.release_us as defined above at all nine corners, on the schematic and after extraction.
- The figure script is tested with a wrong first pulse followed by a right one, which must fail, and with the two currents in either order, where the larger time must be taken.

The one-pulse-per-EOC bench does not show the stale latch, because the false pulse is followed by exactly one EOC.
