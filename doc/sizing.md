# Sizing

`cti size SPEC` reads a typed specification and the kit's tables from `cti tables`, gives every converter device a role with a target gm/ID and length, takes its width from the tables and writes `build/<kit>/cti_converter.design.json`. Nothing in the record is typed in by hand. The design constants that the sizing works to (margins, variance shares, role targets) are at the top of `cti/sizing.py`.

## Tables

`cti tables --kit K` sweeps the kit's NMOS and PMOS at every corner of the kit's locked limits file, with one ngspice process per run in its own folder. The tables hold id, gm, gmb, gds, cgg, cgs, cgd, cgb, vth and vdsat per um of width over VGS and VDS (25 mV and 50 mV steps up to VDD), VSB and six lengths from 0.25 um to 8 um, and are written as MATLAB structs that pygmid reads. The gate capacitances include the overlap terms, which both model cards report apart from the intrinsic ones. The same step runs a Monte Carlo of 100 diode-connected pairs (4/2 um and 2/0.5 um at 1 uA) and 100 resistor pairs with seed 11, and fits the kit's resistor at every drawable width and the MiM capacitor at three sizes.

| Figure at tt, seed 11 | SKY130 | SG13G2 |
|---|---|---|
| NMOS pair A_VT, 4/2 um | 5.47 mV·um | 4.73 mV·um |
| PMOS pair A_VT, 4/2 um | 7.90 mV·um | 3.03 mV·um |
| Resistor pair A_R | 6.84 %·um (res_xhigh_po, 1.41/20 um) | 2.61 %·um (rppd, 1/20 um) |

Several lines read the tables between the 25 mV points of the VGS axis, at the VGS that `vgs_for_density` gives for a device's current:

- the INL line of the Is tail copy (`check_tail_ratio`) reads ID at the copy's gate with its own drain level and its diode's,
- the switching level of the logic inverter that sets the reset timer (`switching_level`, used by `size_timer`) reads ID of both devices,
- `gm_id_at` divides GM by ID at a device's bias, which sets the comparator's input gm/ID, its load, the offset terms of the comparator and the `gm_id_tt` figures of the record,
- the settling line of the bias nodes (`node_settling`, used by `check_times`) reads GM of the diode,
- the ramp load line (`approach`, used by `ramp_load`) reads GM and GMB of the armed input pair.

The leakage line (`check_leakage`) reads ID at VGS = 0, which is a grid point. pygmid interpolates linearly between grid points, which in weak inversion reads ID, GM, GMB and GDS up to 8.5 % high midway (GDS of sg13_lv_pmos up to 15 %). `Table.value` therefore reads these fields and ID_W from a pchip of their log over the VGS axis at the device's L, VDS and VSB. Grid points read as before. Where one of the four grid points around a reading is not positive (the VDS = 0 row of ID, PSP's negative gm and gmb near VGS = 0), the linear reading is kept. `tests/test_gmid.py` compares ID, GM and GDS midway between two grid points, at L = 1 um and VSB = 0, with an ngspice operating point of the same models at tt, and allows 1 %:

| Device | VGS, VDS | ID, linear | ID, log fit | GM, linear | GM, log fit |
|---|---|---|---|---|---|
| SKY130 nfet_01v8 | 0.4125 V, 0.9 V | +5.11 % | 0.00 % | +4.75 % | 0.00 % |
| SKY130 pfet_01v8 | 0.7125 V, 0.9 V | +3.79 % | -0.01 % | +2.89 % | -0.01 % |
| SG13G2 sg13_lv_nmos | 0.2375 V, 0.6 V | +3.29 % | -0.02 % | +1.40 % | -0.04 % |
| SG13G2 sg13_lv_pmos | 0.2875 V, 0.6 V | +6.70 % | +0.02 % | +5.56 % | +0.02 % |

In a sweep run once outside the tests, over every midpoint from VGS = 0.1 V to VDD - 0.1 V, at L = 0.5, 1 and 4 um and three drain and body biases, the log fit stayed within 0.3 % of ngspice for all four fields. The gm/ID that `gm_id_at` gives for the comparator input pair at tt was 0.25 % low on SKY130 and 1.6 % low on SG13G2 against ngspice, and is now within 0.02 %.

`Table.id_w` reads ID/W through pygmid's gm/ID lookup, which takes ID/W at the grid points only and fits it over gm/ID, so it does not share the fault. Against a 0.5 mV ngspice sweep it is within 0.3 % at the sizing's gm/ID targets. The SKY130 pfet is the exception, because its gm/ID has a bump at most biases. There `id_w` takes the VGS of the strong-inversion crossing and reads ID/W by `Table.value`, which was 0.1 % high at the mirrors' gm/ID of 6 and now takes the log fit. `vgs_for_density` is within 0.04 mV of the sweep. The shoulder of the pfet's gm/ID near 17.5 /V is listed in `tests/misses.md`.

## Roles

| Role | Target | Length | Width |
|---|---|---|---|
| Input diode, copy, ramp sink | gm/ID 6 (9 or 12 where the supply needs it) | 8 um, stacked in series | to the copy and ramp shares of the offset |
| Cascode gate diode | the gm/ID whose VGS tops the cascodes' by the copies' drain room at every corner | 8 um, stacked | from the table at Ir |
| Cascode, folded cascode | gm/ID 15 | 1 um | from the table at its current |
| Comparator input pair | gm/ID 24, lower where the load drop needs it | shortest table length that reaches the offset area | raised to the offset area |
| OTA steering pair | gm/ID 12 | 1 um | from the table at Ir or Is,max |
| PMOS bias and second-stage sources | gm/ID 6 | 4 um, stacked in series | sources to four times the area of the second-stage share of the offset, because their mismatch also moves the trip delay; each comparator's diode MCkBP as MBP |
| Bias copy of Ir (MBN, MTB, MCkBN, comparator tails) | gm/ID 6 | 8 um, one device | from the table, no matching asked |
| Timer and floor detector sources | gm/ID 6 at a quarter of Ir | 4 um, stacked in series | from the table |
| Floor sense on RAMP | gm/ID 20 | 1 um | from the table at a quarter of Ir |
| Switch | on-resistance | 0.25 um | reset switch: Ir·Ron under 1 mV; cut switches: under 10 mV |
| Logic | minimum | 0.25 um | kit minimum, PMOS twice |

A series stack of n equal devices is looked up as one device of width W/n at the table length, which keeps its inversion level, and its mismatch area is n·W·L. The transfer and offset benches will show how far that holds.

## Drawn form

The sizing works with stacks of table-length devices, while the record gives every device as it is drawn, which is what the netlist and the layout carry. A stack of n devices of length L is drawn as the fewest devices of at most 20 um (`max_length` in the kit file) with the same total length, so MC1NA, sized as two devices of 8 um, is drawn as one of 16 um. On SKY130 the bins of nfet_01v8 and pfet_01v8 end at L = 20.2 um. The record keeps the sized stack of such a device under `sized_l_um` and `sized_series`, and its lookups stay those of the stack. The input diodes MIR and MIS and the copies on their gate lines (the devices whose gate area sets the compensators) stay stacks of 8 um. The compensators are a fraction of that gate area taken from release runs on stacks, and with those copies drawn as single long devices the first conversion after a long power-down came 5.5 ns short at ff_hot at Is,max, against a window of 5.7 ns; a long device pinches off more of its channel than a stack when it saturates on release. Fingers are at most 25 um wide, and each comparator input device has an even number of them so that the pair can be drawn common-centroid. The compensators take fingers by the same rule, and the OUT, EOC and PDC drivers are single devices of twice and four times the unit width.

Resistors are drawn in as few segments as the passive fit covers, from 10 um to 200 um of body. R1 and R2 and each comparator's two loads take an even number of segments, so that each pair can be interleaved common-centroid.

Every res_xhigh_po segment is a behavioural body that ngspice evaluates at every Newton iteration, and every stack member and finger is one more model evaluation. The drawn form cut the SKY130 netlist from 346 to 266 kit instances (299 to 242 MOS, 37 to 14 resistor segments) and halved the cost of every converter bench, which the CI budget note gives per bench.

## Order of the sizing

1. RT is the smallest value that keeps RAMP - VT at 20 mV at Is,min at every corner, with the card's temperature coefficient applied.
2. The input diodes and all copies of them are sized to their offset shares, the Is side at Is,min where its gm/ID is highest.
3. The comparators are sized from their offset share at the lowest R, R1 and R2 from the headroom, and the two repeat until R settles. R is the largest value that keeps the lowest threshold 50 mV above the comparator floor and leaves the OTA gate level a 100 mV window at every corner, with the card's coefficient applied.
4. C = G·Ir/R, drawn as n × n square MiM units on the grid. The gain of equation (4) is recomputed from the drawn C, the drawn R and Ir.
5. Where the load of the armed comparator on its ramp passes 3 % of C, the input pairs move into their own p-well on the common source. Where that is not enough, the comparators take a larger share of the offset variance.
6. The OTA steering pairs and their gate level follow. Cascoded OTA tails are tried first, and plain ones where the gate level finds no window. The Is tail copy's ratio change over the range is read from the tables at its own drain level and its diode's, with the drain difference split over the series stack, and must add no more than 0.1 % FS of INL.
7. The bias, the logic, the floor detector (review case Q7) and every budget line follow. The reset timer is sized from the hold and the reset time. The supply detector, the bias-ready detector, the gate-line compensators and the second timer capacitor of the first hold after power-down come next, then the leakage, release and rate lines. A budget that fails stops the sizing with a one-line error that names it, and nothing is written.

The compensators are not sized from the tables: each is a fixed fraction of the gate area of the copies that power-down cuts on its line (0.332 on IR, 0.232 on IS), and MCCR, the PMOS in accumulation that gives back the share of IR that barely moves with temperature, is a square of 0.0236 um² per um² of the IR copies' gate area. All three were taken from release runs at all nine corners, at Is,min and Is,max, with ideal inputs and with 2 pF and 5 pF pads on both inputs at ngspice's default gmin, and the release bench shows whether they still hold. MCRD, which pulls the IR compensator's drive down as NC rises, is 2 um wide, and MCRU, which pulls it up in power-down, is a minimum-width PMOS 6 um long. The supply detector's devices are sized at a gm/ID of 17.3 (PMOS diode) and 20.5 (NMOS sense) at a quarter of Ir, and its release level is the sum of their VSG and VGS from the tables, which must stay 30 mV below the supply at every corner.

## Budget lines

The figures below were written by `cti size specs/sky130_converter.toml` and `cti size specs/sg13g2_converter.toml` at commit f77db5a, on tables from `cti tables` at commit 89098fe, which the later commits did not change. The rows for the first hold, the supply detector, the release, the leakage and the active current were written by the same commands on the working tree of the commit that added the supply detector (named in the converter note's release section). The active current row was written again when each comparator's sources got a bias diode of their own, which added two copies of Ir, the offset row at commit 3d44c5c, where the second-stage sources took four times their offset area, and the first hold and release rows at commit 6b0ac92, where the first hold lasts 1.4 timer periods.

| Line | SKY130 | SG13G2 | Limit |
|---|---|---|---|
| C per ramp, R, RT | 3.27 pF, 122.4 kOhm, 12.0 kOhm | 5.59 pF, 71.6 kOhm, 9.97 kOhm | |
| G from equation (4) | 0.400 us/uA | 0.400 us/uA | 0.4 us/uA (specification) |
| Offset 3 sigma at the lowest R (ff_hot, ff_cold) | 38.5 nA | 38.4 nA | 42.5 nA, 85 % of the 50 nA share |
| Offset mean, allowance for dtau plus the approach charge difference | 7.5 nA | 7.7 nA | 15 nA |
| Headroom at ss_cold with the card's coefficient | 1.0 mV above the guard | 120 mV (82 mV at ss_hot) | 0 or more |
| Armed comparator load on RAMP | 0.51 % of C (ff_cold) | 2.96 % of C (ff_hot) | 3 % |
| INL from the Is tail copy's ratio change | 0.007 % FS (sf_hot) | 0.043 % FS (ff_hot) | 0.1 % FS |
| Power-down leakage at 85 C | 0.10 nA | 85 nA | 200 nA |
| Hold after power-down (minimum reset, R4) | 0.43 us (ss_cold) | 0.37 us (ss_hot) | |
| Reset timer, shortest and longest | 0.54 us (ff_cold), 0.77 us (ss_hot) | 0.47 us (ff_hot), 0.60 us (ss_cold) | at least 1.25 times the hold |
| First hold after power-down, shortest and longest | 0.76 us (ff_cold), 1.08 us (ss_hot) | 0.65 us (ff_hot), 0.84 us (ss_cold) | 1.4 timer periods |
| Supply detector release level | 1.37 V (ff_hot) to 1.75 V (ss_cold) | 0.51 V (ff_hot) to 0.84 V (ss_cold) | at least 30 mV below the supply |
| Floor detector below the lowest threshold, its load on RAMP | 206 mV (ss_cold), 0.18 % of C | 393 mV (ss_cold), 0.09 % of C | at least 150 mV |
| First conversion after release, Is,max | 4.81 us with the coefficient (ss_cold), 4.35 us without (ss_hot) | 3.95 us | 5 us |
| Conversion rate at the slowest corner | 236 kS/s | 288 kS/s | 200 kS/s |
| Active supply current without the inputs and logic | 19.75 uA | 19.75 uA | 20 uA |
| Re-arm margin at Is = 0 with the reset boost, after switch drop and 3 sigma offset | 14.3 mV (ff_hot) | 15.6 mV (ff_hot) | more than 0 |
| OTA gate level inside its window | 106 mV (ss_cold) | 22.2 mV (ss_hot) | more than 0 |

The offset line refers the comparator offsets through the lowest R of the nine corners and the copy and R1/R2 mismatch to Ir (review finding R2), and adds the mismatch of the two ramps (review case S1). Half of the 15 nA mean allowance is kept for the trip delay difference of the comparators, 3 ns at G = 0.4 us/uA, which the sizing does not compute. The MiM mismatch of the two ramps is not in the tables and not in the line. The ramp load counts the gate of the armed comparator's ramp-side device. The drain junctions of the reset switch and the sink cascode on each ramp are not counted.

## Against the first-cut values

| Value | First cut | SKY130 | SG13G2 (first cut) | SG13G2 |
|---|---|---|---|---|
| R | about 110 kOhm | 122.4 kOhm (+11 %) | about 100 kOhm | 71.6 kOhm (-28 %) |
| C | about 3.6 pF | 3.27 pF (-9 %) | about 4 pF | 5.59 pF (+40 %) |
| RT | about 12 kOhm | 12.0 kOhm | | 9.97 kOhm |

On SKY130 every value lies within 20 % of the first cut. On SG13G2, R and C differ by more than 20 %. The headroom line shows 120 mV to spare below the lowest threshold, so the comparator floor does not set R there. R is set by the OTA steering pair at Is,max (`resistance_limit_ohm` in the record, ss_hot). That pair must stay saturated with its drain at the lowest threshold while its plain tail copy keeps 50 mV above the PSP model's saturation voltage, and the OTA gate level needs its 100 mV window. C then follows from G·Ir/R.

## Findings of the sizing

- The res_xhigh_po card gives its body tc1 = -1.47e-3 - 5e-7·rs, which is -2.47e-3/K at the nominal sheet value and -2.62e-3/K at the high one. The architecture and review finding R3 quote -1.47e-3/K, the constant term alone. At ss_cold the resistors are therefore 18.2 % higher in silicon than in simulation, not 10.7 %. The sizing applies the whole expression, which costs 0.14 V of headroom at ss_cold and sets R on SKY130.
- One ramp shared by both comparators cannot meet the RAMP load and offset budgets together. We give each comparator its own ramp (review case S1, described in the converter note).
- Cascoded OTA tails leave no gate level that keeps them in compliance and the steering pairs saturated on SG13G2 at 1.2 V, and on SKY130 once NC comes from a diode, so the tails are plain copies on both kits (review case S2). On SG13G2 the comparator pair cannot stay saturated with its inputs at VDD, only up to the highest trip level plus the guard (review case S3).
- The resistor levels (VBPC, the first-stage drop and, on SG13G2, the OTA gate level) are sized with the card's coefficient at every corner, and NC comes from a diode (review case T2). The offset line is a simulation figure with a flat R. In silicon the first-stage gain falls at 85 C and the offset at ff_hot rises by a few nA, which the crossing study will show with the resistors scaled.
