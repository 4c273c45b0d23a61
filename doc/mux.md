# CTI input mux

The mux is a 4:1 transmission-gate switch behind four analog pads, drawn by the same generator as the converter. Two instances serve each converter, one on the sensor channel (IS) and one on the reference channel (IR). The switches carry at most 5 uA, so off leakage and the clamp diodes set the pad figures rather than the on-resistance. Each clamp diode sits in its own guard ring, and the mux carries a VDD-to-VSS clamp for pad pulses that reach VDD through the pd2nw diode.

The mux is not built yet.

## Ports

| Port | Direction | Function |
|---|---|---|
| PAD0 to PAD3 | analog | Pad side, each with a sky130_fd_pr__diode_pw2nd_05v5 to VSS and a sky130_fd_pr__diode_pd2nw_05v5 to VDD. The current source on every pad must be fed from this VDD |
| OUT | analog | To IS or IR of the converter |
| S0, S1 | digital in | Channel select |
| EN | digital in | All switches open when low |
| VDD, VSS | supply | 1.8 V |

The sensors and references source their current into the pads, and a deselected pad is left open. Its source then drives the pad up to the end of its compliance. Fed from the mux VDD, the source stops at VDD, where the pd2nw clamp carries no current.

A source on a higher supply would lift the open pad until the pd2nw clamp conducts into VDD. It would also forward bias the pad-side junction of the deselected switch's PMOS, which can inject current into OUT. With both muxes, three deselected sensors at 5 uA and three references at 1 uA would put 18 uA into VDD, while the converter draws under 200 nA in power-down. A regulator that cannot sink current would then let VDD rise above 1.8 V. With the rule in place no pad goes above VDD, which is the range that the pad leakage row sweeps.

## Supply bench

Every deselected pad is driven by a current source whose compliance ends at VDD, and VDD is supplied by a source that cannot sink current. VDD must stay at 1.8 V, and no pad may pass more than the 5 nA pad leakage limit into VDD. The bench is not built yet.
