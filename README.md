# cti

`cti` turns a typed specification into a differential current-to-time interval converter on SKY130 and SG13G2, and draws the 4:1 analog input mux that sits in front of it. The converter discharges an on-chip MiM capacitor with a cascoded copy of the reference current Ir and compares the falling ramp with two thresholds that an OTA places R·Ir and R·Is below a common top node. The pulse between the two trips is dt = (C·R/Ir)·(Is - Ir), equation (4) of "Differential current-to-time interval converter for current-mode sensors" (section II). Every view (SPICE, GDS and the device record) is written from one device list, and the layout is drawn with klayout.db from our own primitives.

Today the generator builds the ramp generator cell `cti_ramp`: a 3.6 pF MiM unit array inside a closed substrate guard ring tied to VSS, the PMOS reset switch to VDD and the cascoded NMOS discharge sink. The rest of the converter, the mux and the sizing from gm/ID tables are still open and are listed in `signoff/pending`.

## Prerequisites

| Tool | Used for |
|---|---|
| Python 3.11 with pip | the `cti` package, installed by `make` with its pinned dependencies (`pyproject.toml`) |
| KLayout 0.30 Python module (`klayout` on PyPI) | drawing the layout |
| ngspice 45 | benches |
| Magic 8.3 and Netgen 1.5 | extraction and LVS, run by `signoff` |
| KLayout | DRC, run by `signoff` |
| OpenVAF | the behavioural Verilog-A model (not built yet) |
| `signoff` | the project's sign-off command, which the project needs |
| SKY130A and IHP SG13G2 kits under `$PDK_ROOT` | models, rule decks and technology files |

`signoff run signoff/NAME.toml` judges what the project has built. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed stands in `signoff/pending`.

## Set-up

On a fresh machine two commands do all the set-up:

    make          # installs the package and builds every view of the default specification into build/sky130/
    make test     # runs pytest and the three signoff runs

`.ci/run` installs what is missing, runs `make test` with an empty HOME and prints `signoff/pending` and `tests/misses.md`.

## Layout

| Path | Contents |
|---|---|
| `cti/` | the tool: kit files, device lists, SPICE writer, layout primitives and cells |
| `benches/` | ngspice benches and their figure scripts |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest suites, `cases/` for inputs we write, `faults/` for planted patches |
| `doc/` | design review table, converter and mux notes, CI budget |

## Sign-off rows

`signoff/cti_converter.toml` lists `cti_ramp` with its layout and schematic and adds the project row `ramp_slope`. The bench (`benches/ramp_slope.py`) simulates the extracted cell at every corner, biases the sink from ideal sources and measures the fall rate of RAMP between VDD - 0.1 V and VDD - 0.8 V. It compares that rate with I/Cx, where I is the sink current of a second copy of the cell in the same run with RAMP held across the same range, and Cx is the designed MiM capacitance evaluated with the corner's model card plus the extracted wiring capacitance on RAMP. The row holds -2 % to +2 % at all nine corners.

The planted fault `ramp_capacitor_row_missing` drops one row of MiM units from the drawn and netlisted views while the device record keeps the designed array, and the `ramp_slope` row must catch it.
