# arum-ladder

arum-ladder sizes, draws and signs off a 5-bit threshold-inverter-quantization (TIQ) flash quantizer. Each of the 31 comparators is a pair of identical cascaded inverters whose switching point is set by the strength ratio of its nfet and pfet, so the quantizer needs no resistor ladder. The `arum` command extracts device parameters from ngspice, computes the ratio of every cell, writes the sizes to `designs/KIT/sizes.csv`, and builds every netlist and the SKY130 layout from that file.

## Set-up

The project needs these tools on PATH: ngspice 45, Magic 8.3, netgen, KLayout and the sign-off command `signoff`, with `PDK_ROOT` pointing at the folder that holds `sky130A` and `ihp-sg13g2`. The Python packages (numpy, scipy, optuna, jinja2, pytest, and tomli on Python older than 3.11) are all served by PyPI and are installed with the package:

    python3 -m pip install -e .

## Use

The whole job, from the seed sizes to the sign-off of both kits, is

    arum seed --kit sky130 --bits 5 --vdd 1.8 --range 0.55:1.15
    make signoff

`make all` builds the netlists (`build/netlist/`) and the layout (`build/mag/`, `build/gds/`) from the committed `designs/sky130/sizes.csv` without re-running the seed.

| command | result |
|---|---|
| `arum seed --kit KIT [--bits N] [--vdd V] [--range LOW:HIGH]` | device parameters, the seed table and `designs/KIT/sizes.csv` |
| `arum netlist --kit sky130` | `build/netlist/tiq_cell_NN.spice`, `tiq_core.spice`, `tiq_encoder.spice` and `tiq_adc.spice` |
| `arum layout --kit sky130` | Magic layout and GDS of every cell, of `tiq_core`, of `tiq_encoder` and of `tiq_adc` |
| `arum verify --kit KIT [--sizes FILE]` | every cell's threshold at tt, 27 C, bisected with `.op` runs to 0.05 mV and compared with `sizes.csv`, exit 1 when a cell is more than 0.5 mV off |

Every command takes `--help`. An unknown kit, a bad range or a garbled sizes file stops the command with exit 2 and a one-line message, and nothing is written.

## Sign-off

Sign-off is the installed command `signoff`, configured in `signoff/tiq_sky130.toml` and `signoff/tiq_sg13g2.toml`. The specification's limits are the locked copies `signoff/*.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row of the specification not yet met and every part not yet built.

## Benches

The DC ramp (`benches/dc_ramp.sp`) sweeps `vin` of `tiq_adc` from 0.3 V to 1.5 V in 0.25 mV steps and writes the decoded code and the supply current of every point into its run folder. Its post script, `python3 -m arum.measure dc`, prints the input range, DNL, INL, missing codes and mid-scale current by the code-density method. The sign-off runs it on the RC extraction at every corner and temperature of the specification, and 40 times with mismatch at tt. The thresholds of `designs/sky130/sizes.csv` are compared with the transitions of that ramp in `doc/thresholds_sky130.rst`.

## Tests

    python3 -m pytest -q

This is the command that CI (`.ci/run`) calls before it builds everything and runs `signoff run` on both configurations.
