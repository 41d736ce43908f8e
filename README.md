# kohtrim

kohtrim sizes, draws and signs off the trimmed ramp oscillator that clocks the PWM loop of a boost converter on IHP SG13G2. The oscillator is built from the 3.3 V devices (sg13_hv_nmos, sg13_hv_pmos), rppd and cap_cmim. A PMOS source charges the ramp capacitor to VH, an NMOS sink discharges it to VL, two comparators drive a NOR RS latch with RST, and both currents mirror one master current set by a 5-bit trim DAC. The first configuration is pwm800k (800 kHz).

The cells drawn so far are comp_high, comp_low and rs_latch. The design notes are in doc/design.md and the design review table in doc/design_review.rst.

## Set-up on a fresh machine

The project needs these tools on the PATH, as the `chip` machine kind provides them:

| tool | used for |
|---|---|
| ngspice (45) with the kit's OSDI models | benches |
| KLayout (0.30) | the kit's PCells and DRC deck |
| Magic and Netgen | extraction and LVS, called by signoff |
| `signoff` | the project's sign-off command |
| Python 3.11 with pip, GNU make | layout scripts and tests |

The kit ihp-sg13g2 must lie under `$PDK_ROOT`. The Python packages are pinned in requirements.txt:

    python3 -m pip install -r requirements.txt

gdstk is taken from PyPI. `.ci/run` makes the same installs and then runs both commands below.

## Commands

Build pwm800k (the device library and the cell layouts from the committed netlists):

    make pwm800k

Run the unit tests and the whole sign-off:

    make check

`make check` runs `pytest` on tests/ and then `signoff run signoff/pwm800k.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in signoff/pending, which holds every row, cell, fault, check and view not built or not met yet.

## Repository

| path | contents |
|---|---|
| netlist/pwm800k/ | cell netlists |
| layout/ | device library script (KLayout), one gdstk script for each cell, layer map reader |
| benches/ | ngspice decks that signoff runs on the extracted cells |
| signoff/ | sign-off configuration, copy of the locked limits, pending list |
| doc/ | design notes and design review table |
| tests/ | unit tests |
