# Converter layout

`cti build` draws the whole converter as one flat cell, `cti_converter`, from the same device list that writes its netlist (`cti/cells/converter_layout.py`). Every device is drawn by our own primitives with klayout.db, and no kit cell or PCell is used.

## Units

The placer works on units, each a piece of layout drawn at the origin with the met1 pads that the router lands on.

| Unit | Drawn by | Contents |
|---|---|---|
| MOS device | `parts.mos_unit` | One series step of a device with all its fingers. A device whose length exceeds its total width by more than 2 um stands upright (gate along x), so that long mirror copies stay narrow. |
| Common-centroid group | `Floorplan.centroid` | The series steps of several devices in the order of `parts.centroid_order` (half of each, the odd steps, then the first half mirrored), with a dummy of the first device's size at each end, all its terminals on the island's body net. |
| Input pair | `isolated.isolated_pair_unit` | Both input devices of a comparator finger by finger in the order dummy, A B B A A B B A, dummy, in a p-well tied to the common source by a p-tap ring, over a deep n-well whose n-well ring is tied to VDD. Each 20.22 um finger of the record is drawn as two of half the width, which LVS merges. |
| Resistor group | `parts.resistor_group` | res_xhigh_po segments under one set of implants, turned to run along x, with a dummy segment on VSS at each end. R1 with R2 and each pair of comparator loads are interleaved A B B A. |
| Ramp or timer array | `parts.mim_unit` | MiM units on one met3 plate inside a closed p-tap guard ring tied to VSS. The ring lies under the plate margin, so via stacks on it tie the plate to VSS. The top plate rises on met4 from a column strap. |
| Logic gate | `gates.gate_unit` | One tapped cell per gate (inverter, NOR or NAND with the Builder's transistor order), 7.155 um high, abutting its neighbours on shared rails and n-well. |

## Rows and routing

Units sit side by side in islands, and islands side by side in rows. An island of NMOS devices or resistors is closed by a p-tap ring on VSS, and an island of PMOS devices by an n-tap ring in one n-well on its body net (VDD or VDDP). Gate cells and the input pairs carry their own taps.

Above each row lies a routing channel. Every pin pad gets a via1 and a 0.28 um met2 column straight up to the channel, at an x that no other column of the row uses, and each net has a 0.4 um met3 track in the channel. A net with pins in more than one row, or with a MiM riser, gets a met4 trunk at an x of its own that joins its tracks. Columns of one row never share an x and trunks never share an x, so no two nets can touch.

| Pitch | Value |
|---|---|
| Columns | 0.42 um |
| Tracks | 1.6 um (1.2 um space) |
| Trunks | 1.5 um |

Tracks are packed short nets first, so local nodes sit on the lowest tracks with short columns and the long supply and bias tracks lie above them.

The rows, from the bottom:

1. The two ramp arrays.
2. The mirror copies of Ir (MIR, MT1, MSNK, MSNKR) and of Is (MIS, MT2), each a common-centroid group.
3. The timer unit and the first-hold unit, MCCR in an n-well of its own whose tap ring is tied to IR, the bias copies of Ir as a common-centroid group, the NC diode and kick device, the compensators, and the small switches and cascodes, MCRD and MVGHPD among them.
4. The logic gates.
5. The VDDP and VDD PMOS devices (MCRU among the latter), and R1 with R2, RT and RBC.
6. Comparator 1, then comparator 2 in the same order: its loads, its input pair, the tail copies with their drain switches, the second-stage NMOS pairs and the copy, switch and kick of its own bias, the PMOS loads, cascodes and bias diode, and its first gate (XK1A or XK2A).

The tracks of comparator 2's channel copy those of comparator 1 net for net, and FLB, which only comparator 2 has, sits on a track of its own above an empty one. Without this the two comparators saw different neighbours, and the extracted zero moved by +62 nA at tt. RAMP and RAMPR carry trunks of the same height and tracks of the same total length, which holds their extracted wiring within the 5 fF of review case T4 (0.44 fF on commit 98351cb, 0.13 fF on 07747e1); the transfer bench fails a run where it does not. No other trunk runs within 6 um of theirs, each takes a track of its own above an empty one, and each reset switch sits between devices whose nets hold still during a conversion, because RSTB beside RAMP alone kicked it at every reset end and moved the zero by -15 nA. No trunk crosses an input pair. The timer array and its switches start the switch row, beside the logic that reads TM, and the gate-line compensators lie flat, so that their gate columns do not run beside the PDC columns.

Every port and the probe nets that the benches use (among them RAMP, RAMPR, VT, TH1 and TH2) are labelled on met3 in the top cell.

## Planted faults

| Fault | Patch | Caught by |
|---|---|---|
| Both ramp arrays drawn and netlisted with half their units, design record untouched | `tests/faults/halved_ramp_capacitor.patch` | spec row gain |
| MC2IB, the threshold-side input of comparator 2, drawn and netlisted at half width | `tests/faults/half_width_input_device.patch` | spec row offset |
| A via3 from the RAMP riser to the VSS plate of its array | `tests/faults/ramp_shorted_to_ground.patch` | lvs |

The half-width device sits on the threshold side of comparator 2, so its offset delays the trip and widens the re-arm margin, and the fault copy still delivers figures (review case Q6).
