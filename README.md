# cti

`cti` turns a typed specification into a differential current-to-time interval converter on SKY130 and SG13G2, and draws the 4:1 analog input mux that sits in front of it. The converter discharges two equal on-chip MiM capacitors with cascoded copies of the reference current Ir and compares each falling ramp with a threshold that an OTA places R·Ir or R·Is below a common top node. The pulse between the two trips is dt = (C·R/Ir)·(Is - Ir), equation (4) of "Differential current-to-time interval converter for current-mode sensors" (section II). Every view (SPICE, GDS and the device record) is written from one device list, and the layout is drawn with klayout.db from our own primitives.

Today the tool sweeps gm/ID tables for both kits (`cti tables`), sizes every converter device from them into a design record (`cti size`), writes the whole SKY130 converter netlist from that record (`cti build`) and simulates it at tt against the gain and INL rows and its own benches, among them two VDD ramps and an IR outage (`cti check`). signoff runs the transfer, release and offset benches on that netlist at all nine corners, the offset bench with 40 mismatch samples at each, and the power-down bench at the four hot corners. `cti build` also draws the whole converter `cti_converter` from the same device list, and signoff runs its DRC, LVS and extraction and every converter row on the extracted netlist. It also draws the ramp generator cell `cti_ramp`: a 3.6 pF MiM unit array inside a closed substrate guard ring tied to VSS, the PMOS reset switch to VDD and the cascoded NMOS discharge sink, still from fixed first-cut sizes. The mux, the SG13G2 benches and the views of the release are still open and are listed in `signoff/pending`. `cti crossings` runs the same benches once at the crossings of the ranges, with the resistor's temperature coefficient applied where signoff's models leave it out, outside CI ("Crossing study of the SKY130 converter"). The design is described in "CTI converter", the sizing in "Sizing" and the layout in "Converter layout", all in `doc/`.

## Prerequisites

| Tool | Used for |
|---|---|
| Python 3.11 with pip | the `cti` package, installed by `make` with its pinned dependencies (`pyproject.toml`) |
| KLayout 0.30 Python module (`klayout` on PyPI) | drawing the layout |
| NumPy, SciPy and pygmid 1.2.12 (PyPI) | the gm/ID tables and their lookups |
| ngspice 45 | benches |
| Magic 8.3 and Netgen 1.5 | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| OpenVAF | the behavioural Verilog-A model (not built yet) |
| `signoff` | the project's sign-off command, which the project needs |
| SKY130A and IHP SG13G2 kits under `$PDK_ROOT` | models, rule decks and technology files |

`signoff run signoff/NAME.toml` judges what the project has built. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up:

    make          # installs the dependencies, sweeps the tables of both kits, sizes both default
                  # specifications, builds every view of the default one (specs/sky130_converter.toml)
                  # and runs cti check on it
    make test     # the same, then pytest, the three signoff runs and the release at ss_cold with
                  # the resistor's temperature coefficient on signoff's extracted netlist

`.ci/run` installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending` and `tests/misses.md`. Its last line gives the core-seconds of the whole run, the user and system time of every process it started.

## Commands

| Command | Reads | Writes |
|---|---|---|
| `cti tables --kit sky130` (or `sg13g2`) | the kit file and the corners of its locked limits file | `build/<kit>/gmid/`: `nmos_<corner>.mat`, `pmos_<corner>.mat`, `mismatch_<corner>.json`, `passives_<corner>.json`, `index.json` |
| `cti size specs/sky130_converter.toml` | the typed specification and the tables | `build/<kit>/cti_converter.design.json` |
| `cti build --kit sky130` | the kit file and the design record | `build/<kit>/cti_converter.{spice,gds,json}` (netlist, layout and device list) and `build/<kit>/cti_ramp.{spice,gds,json}` |
| `cti check specs/sky130_converter.toml` | the netlist, the design record and the locked gain and INL rows | `build/<kit>/check/`, one folder per ngspice run; prints the gain error, the INL and the zero of the transfer line and exits non-zero when a row or an own bench fails, or when the zero lies further from Ir than the mean offset allowance of the design record; `--transfer` runs the transfer alone |
| `cti crossings --netlist NETLIST` | a netlist (signoff's extracted one for the study), the design record and the kit's locked limits file | `build/crossings/`: one folder per bench run with its model header, and `results.json`; prints one table per row with figure, limit and margin. It runs the transfer, release, offset (ten fixed seeds) and power-down benches at the 21 crossings of "Crossing study of the SKY130 converter", outside CI. `--only` and `--benches` choose a part, `--report` prints the tables of an earlier run. It exits 3 when a row misses with every figure in, and 1 when a figure is missing |

A specification that is malformed or that no sizing can meet stops `cti size` with a one-line error that names the key or the budget, and nothing is written. The typed specification holds one `[converter]` table of quantities with their units, such as `gain = "0.4 us/uA"`.

The tables are MATLAB structs in the layout of the gm/ID starter kit, because pygmid 1.2.12 reads `.mat` and its own pickles but not the `.npz` files that the architecture names. We read them with pygmid and wrap every call in `cti/gmid.py`, because pygmid never refuses a lookup: a gm/ID above the curve's peak prints a warning and returns an extrapolated number (40 /V on the sky130 nfet at L = 1 um gave 34 uA/um), and lengths, VDS and VSB off the grid are extrapolated without a word. The wrapper checks every bias against the grid and the falling part of the gm/ID curve, and raises an error that names the table, the quantity and the bias. Where the sky130 pfet's gm/ID curve has a small bump in moderate inversion, pygmid's ratio lookup mixes points from both sides of it, so the wrapper finds VGS on the falling stretch itself and reads every quantity with pygmid at that VGS. For VGS at a current density the wrapper fits once per bias the same pchip curve that pygmid's `look_upVGS` fits on every call, because the sizing makes tens of thousands of such lookups.

## Layout

| Path | Contents |
|---|---|
| `cti/` | the tool: kit files, typed specification, tables, sizing, device lists, SPICE writer, layout primitives and cells |
| `specs/` | the default typed specifications of both kits |
| `cti/benches/` | the benches of signoff and `cti check`: decks, ngspice runs, figures and the runner |
| `benches/` | `ramp_slope.sp`, the deck body that the ramp slope bench includes |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest suites, `cases/` for inputs we write, `faults/` for planted patches |
| `doc/` | design review table, converter, sizing and mux notes, CI budget |

## Sign-off rows

`signoff/cti_converter.toml` lists `cti_converter` with its layout and schematic, so signoff runs DRC, LVS and extraction on the whole block and every row below on the extracted netlist. The extraction keeps the default `parasitics = "c"`: wiring capacitance with no wire resistance. With `"rc"` Magic split the block into 42,851 resistors and one transfer point had not finished after 14 CPU-minutes, against about 15 s with `"c"`. The resistance that matters is small beside the circuit's own: a 100 um met3 track is about 12 Ohm, which is 1e-4 of R1 or R2 and 12 uV at the 1 uA of a ramp sink. The file also lists the bench `transfer` (`cti/benches/transfer.py`). At each corner the bench runs 11 Is points from 1.25 uA to 5 uA, each in its own ngspice process from an operating point in the settled reset, one process at a time, and measures dt on the second conversion, after a real reset. It prints gain_error_pct against G4 = Cx·Rx/Ir, where Cx is the designed MiM array with the corner's card plus the wiring capacitance on RAMP read from `$SIGNOFF_NETLIST` (none on the schematic) and Rx is a copy of R2 simulated in the same deck, and inl_pct_fs, rate_ksps and idd_active_ua. The bench `startup` (`cti/benches/release.py`) runs at Is,min and at Is,max at each corner, once with ideal current sources on IR and IS and twice with each source into 2 pF or 5 pF through 5 kOhm to its pin, each run from an operating point in power-down. The runs with ideal inputs hold three releases: the first, one after PD asserted just after t1, and one after PD asserted during a reset. The runs with pads hold the first alone, run at ngspice's default gmin and take the mean of conversions 3 to 6 after the release as the settled width. It prints release_us, the longest time from a fall of PD to the EOC of the first conversion after it, or inf where that conversion does not carry exactly one OUT pulse within the window of the settled width. The bench `offset` (`cti/benches/offset.py`) runs once per corner and mismatch sample, with two conversions at 25 % and 75 % of the Is range from an operating point in the reset state, and prints offset_pct_fs; signoff takes mean ± 3 sigma of 40 samples. The bench `powerdown` prints idd_pd_na at the four hot corners. The transfer bench also reads the wiring on RAMPR and fails a run where it differs from that on RAMP by more than 5 fF (review case T4), and prints the difference as wiring_difference_ff. The benches `transfer`, `offset` and `powerdown` feed IR and IS from ideal current sources straight into the pins, with no pad on them, as do the runs of `startup` with ideal inputs. `signoff run signoff/cti_converter.toml -v` on commit 6b0ac92 ended in SIGNOFF PASS: every converter row was met at every corner on the extracted netlist with those sources, and the release row also with 2 pF and 5 pF pads behind 5 kOhm at ngspice's default gmin. With the runs of 1 pF pads outside signoff that "CTI converter", section "Release from power-down", gives, the release row holds for a pad of 0 to 5 pF behind 5 kOhm on each input, with IR and IS present through the whole power-down; no run went above 5 pF. The offset row held with 1.52 % FS at ff_cold and the release row with 4.76 us at ss_cold. In that run the active current missed its 20 uA stretch goal, which gates nothing, at ff_hot (21.2 uA). For IR that arrives or returns shortly before a release, with or without a pad, that note's section "VDD-ramp and IR-outage benches" gives no lead, and the first conversions after that release can read long.

`signoff/cti_converter.toml` lists `cti_ramp` with its layout and schematic and adds the project row `ramp_slope`. The bench `ramp` (`cti/benches/ramp_slope.py`, with its deck body in `benches/ramp_slope.sp`) simulates the extracted cell at every corner, biases the sink from ideal sources and measures the fall rate of RAMP between VDD - 0.1 V and VDD - 0.8 V. It compares that rate with I/Cx, where I is the sink current of a second copy of the cell in the same run with RAMP held across the same range, and Cx is the designed MiM capacitance evaluated with the corner's model card plus the extracted wiring capacitance on RAMP. The row holds -2 % to +2 % at all nine corners.

The layout carries three planted faults, each a patch in `tests/faults/`. `halved_ramp_capacitor` draws and netlists both ramp arrays with half their units, while the design record keeps the designed array, and the gain row must catch it. `half_width_input_device` draws and netlists MC2IB, the threshold-side input of comparator 2, at half width, and the offset row must catch it by its value. `ramp_shorted_to_ground` joins the RAMP riser to the VSS plate of its array in the layout alone, and LVS must catch it. The first two rerun a whole extracted row at every corner, so they run only with `signoff run --release`; the third runs in every signoff run. `signoff run signoff/cti_converter.toml --release -v` on commit 07747e1 caught all three.

The planted fault `ramp_capacitor_row_missing` drops one row of MiM units from the drawn and netlisted views while the device record keeps the designed array, and the `ramp_slope` row must catch it. The planted fault `load_segment_shorted` shorts a sixth of the first-stage load RL2A of comparator 2 in the netlist. It leaves the gain and INL rows met and moves the zero of the transfer line, so `cti check --transfer` must fail on it by the zero.

Every command bench of signoff runs through one runner, `python3 -m cti.benches NAME`, started from the project's root. It reads the corner, supply, model header, netlist and run folder from the `SIGNOFF_*` variables that signoff sets, writes its decks into `$SIGNOFF_DIR` and prints its figures as `name = value` lines. A run that fails prints one line on stderr and exits non-zero.

| NAME | Module | Figures that signoff judges |
|---|---|---|
| `transfer` | `cti/benches/transfer.py` | gain_error_pct, inl_pct_fs, rate_ksps, idd_active_ua |
| `offset` | `cti/benches/offset.py` | offset_pct_fs |
| `startup` | `cti/benches/release.py` | release_us |
| `powerdown` | `cti/benches/powerdown.py` | idd_pd_na |
| `ramp` | `cti/benches/ramp_slope.py` | slope_error_pct |

The parts that several benches share (wave reading, the ngspice run, deck lines and the design record) are in `cti/benches/common.py`, and the start from the settled reset that the offset and transfer benches use is in `cti/benches/settled.py`. `cti check` takes its VDD-ramp and IR-outage runs from `cti/benches/powerup.py`. The offset bench also requires `SIGNOFF_SEED`, and `python3 -m cti.benches offset --zero` adds a conversion at Is = 0 (review case T3).
