# kohtrim

kohtrim sizes, draws and signs off the trimmed ramp oscillator that clocks the PWM loop of a boost converter on IHP SG13G2. The oscillator is built from the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), rppd and cap_cmim. A PMOS source charges the ramp capacitor to VH, an NMOS sink discharges it to VL, two comparators drive a NOR RS latch with RST, and both currents mirror one master current set by a 5-bit trim DAC. The first configuration is pwm800k (800 kHz).

The sizing tool (`python -m kohtrim`) turns a configuration into the sizes file and the netlists of every cell. The cells drawn so far are comp_high, comp_low, rs_latch, ramp_core, cap_array and vi_ref, and the top cell pwm800k_osc, which places them with a fixed master current in place of the trim DAC (not built yet). VH and VL, the trip levels of pwm800k_osc, are gate inputs and draw no DC current, but they must be driven from low-impedance sources, buffered or decoupled at the block, as the benches drive them from ideal sources. Through a series resistance the comparators' kickback moves the trip points and can widen the ramp past its limit. pwm500k (500 kHz) is the first variant. It is sized and has its netlists, but it is not drawn or signed off. The design notes are in doc/design.md, the prediction tables in doc/prediction/ and the design review table in doc/design_review.rst.

## Set-up on a fresh machine

The project needs these tools on the PATH, as the `chip` machine kind provides them:

| tool | used for |
|---|---|
| ngspice (45) with the kit's OSDI models | the sizing tool and the benches |
| KLayout (0.30) | the kit's PCells and DRC deck |
| Magic and Netgen | extraction and LVS, called by signoff |
| `signoff` | the project's sign-off command |
| Python 3.11 with pip, GNU make | the sizing tool, layout scripts and tests |

The kit ihp-sg13g2 must lie under `$PDK_ROOT`. The Python packages are pinned in requirements.txt:

    python3 -m pip install -r requirements.txt

gdstk, matplotlib, NumPy, SciPy and pytest are taken from PyPI. `.ci/run` makes the same installs and then runs both commands below, with the check of the variant (`make size-check CONFIG=pwm500k`) between them.

## Commands

Run the sizing tool on pwm800k and build the netlists and layouts:

    make pwm800k

This runs `python -m kohtrim size configs/pwm800k.toml --check` (the current equations, the square-law sizes, the gm/ID tables, the sizes from the tables, and the oscillator on the committed sizes at tt, ff and ss with the prediction table), then writes the netlists to build/netlist/pwm800k from configs/pwm800k.sizes.toml and draws the cells from them. It fails when the period, charge time, discharge time or supply current at tt misses its target.

Run the unit tests and the whole sign-off:

    make check

`make check` runs `pytest` on tests/ and then `signoff run signoff/pwm800k.toml`. It takes about 21 minutes on 8 cores and 52 minutes on 2 (19 and 50 of them in signoff). Only a last line of `SIGNOFF PASS` is signed off. The verdict stays `SIGNOFF OPEN` until signoff/pending is empty. That file lists every row, cell, fault, check and view that is not built or not met yet (the trim DAC, the rows that need it, and the rows still missed), and `SIGNOFF OPEN` means that everything that failed is on it. The `rebuilt` check holds the committed netlists in netlist/pwm800k equal to the ones just built, byte for byte.

`WORKERS=N` caps the ngspice runs of both the sizing tool and signoff, for example `make check WORKERS=2`. Without it both take every core that the process may run on, so `taskset -c 0,1 make check` caps them as well.

The osc bench runs the whole oscillator from RST, holds it under RST for 2 us mid-charge and again mid-discharge, and leaves its raw waveform in the run folder. Its figures, the period from the rising crossings of RAMP beside the .meas period of the same run, the held state and the first cycle after each release, and a picture of RAMP, CLK and DIS (osc.png) come from

    python3 -m kohtrim.osc RUN_FOLDER --limits signoff/pwm800k.limits.toml

which signoff runs after each run of the deck, with the run folder in $SIGNOFF_DIR. After `make check` the picture of each corner lies in build/signoff/pwm800k/spec/osc/CORNER/osc.png. The powerup bench starts the block from 0 V on every node, and the zero_start bench releases its reference from zero current; `python3 -m kohtrim.powerup RUN_FOLDER --limits signoff/pwm800k.limits.toml` and `python3 -m kohtrim.powerup RUN_FOLDER --held` read their runs in the same way.

To size again after a change of the configuration or the tool, run `make size` (outside CI, a few minutes on 8 cores). It adds the SciPy settle of the whole oscillator at tt and rewrites configs/pwm800k.sizes.toml, the netlists in netlist/pwm800k and doc/prediction/pwm800k.md, which are then committed together. `python -m kohtrim netlist configs/pwm800k.toml` writes the netlists alone from the sizes file. The tiles are sized for the RAMP wiring of the extracted top (load.wiring_ff in the configuration), which is read from the extracted netlist of a sign-off run with

    python3 -m kohtrim.wiring build/signoff/pwm800k/netlists/pwm800k_osc.spice RAMP

## Where the results land

| result | path |
|---|---|
| sizes written by the tool | configs/CONFIG.sizes.toml |
| netlists of the committed sizes | netlist/CONFIG/, and build/netlist/CONFIG/ as built by `make` |
| prediction table (hand values against the schematic oscillator) | doc/prediction/CONFIG.md, and build/kohtrim/CONFIG/prediction.md from the check |
| gm/ID tables and the tool's ngspice runs | build/kohtrim/CONFIG/ |
| layouts | build/gds/CELL.gds, the top cell in build/gds/pwm800k_osc.gds |
| sign-off table of every row at every corner | build/signoff/pwm800k/spec/table.md |
| sign-off verdict and figures | build/signoff/pwm800k/report.json |
| extracted netlists | build/signoff/pwm800k/netlists/ |
| waveform pictures of the osc bench | build/signoff/pwm800k/spec/osc/CORNER/osc.png |

A layout is viewed with the kit's layer properties by

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/pwm800k_osc.gds

## A new configuration

A variant starts as a copy of a configuration under its own name, and `name` must be the file's name, because it names the top cell, the sizes file, the netlist folder and the prediction table. The timing, the loads and the budgets are then set for the variant:

    cp configs/pwm800k.toml configs/pwm500k.toml
    make size CONFIG=pwm500k

The configuration is checked whole before any ngspice run. An unknown or misspelt key fails with its section, and so does a combination that the cells cannot build: a discharge that is not shorter than the charge, loads that leave no room for the tiles, or a current of step 1 that passes its budget under budget.supply_ua by more than budget.branch_margin_pct. A configuration without a sizes file starts from the sizes of step 4 and the logic sizes in kohtrim/held.toml, and `make size` writes the sizes file. `make size-check CONFIG=pwm500k` then checks it as `make pwm800k` does. The transients last for the first cycle and three settled ones at the longest period that the hand values allow, so a longer period gives longer runs.

## Runs on more than one machine

Every ngspice run of the tool goes through one executor, each run in its own folder under build/kohtrim with one ngspice thread, and the results are collected by key. `make size` uses a process pool over the cores of the machine (`--workers N` sets its size). When a sweep outgrows one machine, any `concurrent.futures` executor can be given to `kohtrim.tool.Steps` in its place, for example the executor of a Dask cluster:

    from dask.distributed import Client
    from kohtrim import tool
    steps = tool.Steps(build, kit.model_folder(), Client("tcp://scheduler:8786").get_executor())

The build folder must then lie on a file system that every worker sees, and every worker needs ngspice and the kit under the same `$PDK_ROOT`.

## Repository

| path | contents |
|---|---|
| kohtrim/ | the sizing tool |
| configs/ | for each configuration, CONFIG.toml (targets and budgets) and CONFIG.sizes.toml (sizes written by the tool) |
| netlist/CONFIG/ | cell netlists written by the tool, committed |
| layout/ | device library script (KLayout), one gdstk script for each drawn cell and for the top cell, layer map reader |
| benches/ | ngspice decks that signoff runs on the extracted cells |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design notes, prediction tables and design review table |
| tests/ | unit tests, cases written here and fault patches |
