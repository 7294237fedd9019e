# arum-ladder

arum-ladder sizes, draws and signs off a 5-bit threshold-inverter-quantization (TIQ) flash quantizer on SKY130 and SG13G2. Each of the 31 comparators is a pair of identical cascaded inverters whose switching point is set by the strength ratio of its nfet and pfet, so the quantizer needs no resistor ladder. An encoder of sky130_fd_sc_hd cells turns the 31 thermometer bits into a Gray code and then into binary. The `arum` command extracts device parameters from ngspice, computes the ratio of every cell, writes the sizes to `designs/KIT/sizes.csv`, and builds every netlist and the SKY130 layout from that file.

The top cell `tiq_adc` contains `tiq_core` (the cells `tiq_cell_01` to `tiq_cell_31` on one input) and `tiq_encoder`.

| port | direction | function |
|---|---|---|
| `vin` | input | analog input |
| `d0` to `d4` | output | output code in straight binary, `d4` is the MSB |
| `vddq` | supply | quantizer core, 1.8 V, the supply that the calibration trims |
| `vdd` | supply | encoder, 1.8 V |
| `vss` | ground | |

In the layout `vddq` and `vss` are met4 pins at the left end of the core's supply straps, which run over the whole row on met4 and met5, 5 µm wide. The encoder's ground reaches the `vss` strap by its own via stack. `python3 -m arum.feed` computes the resistance from each pin along its strap to the last columns by hand and from the RC extraction of `tiq_adc`, and fails when they differ by more than 15% or 0.1 Ω.

Thermometer bit `t_k` is high when `vin` is above threshold T_k. While the thermometer code has no bubble, the output code is the number of high thermometer bits, 0 to 31. The encoder forms it through a Gray code, so a single bubble disturbs a single Gray bit.

## Status

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. The runs so far end with SIGNOFF OPEN. The figures below are from `signoff run signoff/tiq_sky130.toml` on a checkout of commit 2cf4de7, on the RC extraction of `tiq_adc`, and every open row is listed with its reason in `signoff/pending`. The limits are the specification's. The DC rows hold at the locked corners tt, ss and ff and at the project's own skewed corners sf and fs, each at -40, 27 and 125 °C (15 points).

| row | limit | figure | state |
|---|---|---|---|
| input_range | at least 0.5 V at tt, 27 °C | 0.598 V | met |
| dnl | at most 0.5 LSB at the 15 points | worst 0.375 LSB at ff, 125 °C | met |
| inl | at most 1 LSB at the same 15 points | worst 0.808 LSB at sf, -40 °C | met |
| missing_codes | none at the same 15 points | none | met |
| mc_no_missing | at least 36 of 40 Monte Carlo runs at tt without a missing code | 39 of 40 | met |
| settle | at most 2 ns at ss, 125 °C | 3.074 ns on the falling step, 2.794 ns on the rising step, `d0` last on both | open |
| core_area | at most 4000 µm² | 1412.6 µm² | met |
| idd_mid (stretch) | at most 1 mA at the same 15 points | worst 2.094 mA at ff, 125 °C | missed |
| capture_250msps (stretch) | no code error at 250 MS/s | not measured, because the capture bench is not built | printed as not measured |
| DRC, LVS and PEX | pass | pass on `tiq_core`, `tiq_encoder` and `tiq_adc`, all three with RC extraction | met |
| SG13G2, every row (stretch) | as for SKY130 | not measured, because there is no `tiq_adc` netlist for SG13G2 yet | open |

The committed sizes come from `arum size --kit sky130 --trials 128` (172 minutes on 8 cores). All 31 cells use `nfet_01v8_lvt` with `pfet_01v8_lvt`, both at 0.4 µm, placed on the window 0.64 V to 1.24 V at tt, 27 °C, with 163.7 µm² of gate in 1412.6 µm² of columns (Sizing on SKY130, `doc/sizing_sky130.rst`). After RC extraction the block meets the DC rows at all 15 points (DC transfer of the SKY130 quantizer, `doc/dc_sky130.rst`) and misses the settle row by 1.074 ns, because each end cell alone takes more than 2 ns in the block (cell 1 2.110 ns on the falling step) and the sizing found no size of cells 1 and 31 within their delay limits. The encoder takes at most 1.474 ns from any input, against 0.60 ns in the timing budget (Thermometer-to-binary encoder, `doc/encoder.rst`). Each open row is in `signoff/pending` with its reason. Sizing against sign-off on SKY130 (`doc/prediction_sky130.rst`) sets every figure that the sizing predicts beside the signed-off one.

## Set-up

The project needs these tools on PATH: ngspice 45, Magic 8.3, netgen, KLayout and the sign-off command `signoff`. xschem 3.4 will be needed by the schematic views, which are not built yet. `PDK_ROOT` must point at the folder that holds `sky130A` and `ihp-sg13g2`.

    make venv
    . ~/.venvs/arum-ladder/bin/activate

`make venv` creates a venv in `~/.venvs/arum-ladder` (`make venv VENV=path` puts it elsewhere) and installs the package into it in editable mode, with numpy, scipy, optuna, jinja2, matplotlib, pytest, and tomli on Python older than 3.11. All of them are served by PyPI. Keep the venv outside the checkout, because signoff copies the project for every planted fault.

## Commands

The flow from the seed sizes to the sign-off of both kits is

    arum seed --kit sky130 --bits 5 --vdd 1.8 --range 0.55:1.15
    make signoff

`make all` builds the netlists of both kits and the SKY130 layout from the committed `designs/sky130/sizes.csv` and `designs/sg13g2/sizes.csv` without running the seed. Other files can be given with `make all SIZES=FILE SIZES_SG13G2=FILE`. `make signoff` runs `make all` and then `signoff run` on both configurations.

| command | result |
|---|---|
| `arum seed --kit KIT [--bits N] [--vdd V] [--range LOW:HIGH]` | device parameters and the seed table in `designs/KIT/seed.txt`, and the sizes in `designs/KIT/sizes.csv` |
| `arum netlist --kit sky130` | `build/sky130/netlist/` with 34 netlists: `tiq_cell_01.spice` to `tiq_cell_31.spice`, `tiq_core.spice`, `tiq_encoder.spice` and `tiq_adc.spice` |
| `arum netlist --kit ihp-sg13g2` | `build/sg13g2/netlist/` with the 31 cells and `tiq_core.spice` |
| `arum layout --kit sky130` | Magic views in `build/sky130/mag/` and GDS in `build/sky130/gds/` of every cell, `tiq_core`, `tiq_encoder` and `tiq_adc`, with the Magic run folders in `build/sky130/layout/` |
| `arum verify --kit KIT [--sizes FILE]` | the threshold of every cell at tt, 27 °C, bisected with `.op` runs to 0.05 mV and compared with `vth_tt_v` of the sizes file |
| `arum size --kit sky130` | the device family and input window for all 31 cells, each cell's sigma limit, and the 31 cells sized over the 15 points, in `designs/sky130/sizes.csv` and `doc/sizing_sky130.rst` with its plots |
| `arum cal`, `arum views` | not built yet (the calibration sweep, and the xschem symbol, LEF, behavioural Verilog and datasheet) |

Every command takes `--help`. The sizes file defaults to `designs/KIT/sizes.csv`, and `--output` writes elsewhere than the default. A netlist folder is written beside its place and moved in only when every file is written.

Every netlist holds one instance for each finger with `nf=1` (`ng=1` on SG13G2), as the extraction does, so a schematic run does not depend on the `hsa` compatibility mode of ngspice. Instances are named by stage and finger (`xn1_1`, `xn1_2`, `xp2_1`).

Every command reads the sizes file through one check that holds each row to the kit. The `nfet` and `pfet` columns must name devices of the kit with that polarity, and every finger must have a model bin.

| kit | W | width of a finger | L | grid of L and of a finger's width |
|---|---|---|---|---|
| sky130 | 0.42 µm to 80 µm | at most 4 µm | 0.15 µm (0.35 µm for `pfet_01v8_lvt`) to 8 µm | 10 nm |
| ihp-sg13g2 | 0.15 µm to 20 µm | at most 4 µm | 0.13 µm to 8 µm | 5 nm |

A row that fails the check stops the command with one line that names the file, line, cell and field, and nothing is written. An output or work folder that cannot be written stops it in the same way.

| exit code | meaning |
|---|---|
| 0 | the command ran and every check passed |
| 1 | a check ran and failed: `arum verify` with a cell more than 0.5 mV off, or `arum seed` with a cell outside 0.1 LSB of its target |
| 2 | bad input or usage (unknown kit, bad option, a sizes file that the kit refuses, an output folder that cannot be written), and nothing was written |
| 3 | a tool could not run or failed, for example ngspice or Magic missing, crashed, still running past its hang guard or leaving no output |

## Sizing

`arum size --kit sky130` sizes the 31 cells in three passes. Pass 0 chooses the device family and the input window by simulation, because cells of two families side by side drift apart over the corners. For every pair of an nfet flavour (`nfet_01v8`, `nfet_01v8_lvt`) and a pfet flavour (`pfet_01v8`, `pfet_01v8_hvt`, `pfet_01v8_lvt`), and every length from the flavour's least L to 0.5 µm in 50 nm steps, it sweeps the width ratio of a shorted inverter at tt, ss, ff, sf and fs at -40, 27 and 125 °C. The weaker device is at the least width and the stronger one goes up to 40 µm in fingers of at most 4 µm. Each run holds four families, so the full scan is 1200 ngspice runs of one thread each, sharing `--jobs` cores.

Every deck of the sizing and of `arum verify` carries one resistor for every source and drain column of a finger, because the kit's transistor models hold no contact resistance. Its value is the licon resistance over the cut count that the kit's device generator draws, with the diffusion from the gate to the cuts, the mcon cuts and the metal1 column. The netlists of `arum netlist` stay without these resistors, for LVS. Pass 0 lumps the columns of a device into one drain and one source resistor, and samples both sides of every change of cut count, so that no curve is interpolated across a step of the resistance.

The 31 thresholds of every window 0.52 V, 0.55 V or 0.60 V wide (in 10 mV steps) are interpolated from the sweep. Windows whose worst INL is at most 0.85 LSB and worst DNL at most 0.35 LSB over the 15 points go on to the end-cell delay bench at ss, 125 °C (`arum/templates/spice/cell_delay.spice.j2`, 1 LSB of overdrive, `and2b_1` and 5 fF on `t`). The window whose slower end cell is fastest wins, among those with at least 0.53 V of range at tt, 27 °C. On the chosen family, `--copies` mismatch copies at tt give the mismatch coefficient of each cell position at two sizes, and the 3% yield budget is split for the least summed gate area. The columns of the predicted sizes, as `arum layout` draws them, are summed against 2790 µm².

Pass 1 sizes cells 1 and 31, whose thresholds fix the endpoint line of every point, and pass 2 sizes cells 2 to 30 against those lines, against the cell below as built, and cell 30 also against cell 31. Every cell uses the family's nfet and pfet at the family's two lengths, so that a process skew moves every threshold by a smooth function of the width ratio. Each cell is a seeded Optuna study (`TPESampler`, multivariate, with constraints) of `--trials` trials over the total width, for the least gate area. The width ratio of each trial is solved at tt, 27 °C by secant steps of DC sweeps of the whole cell. A trial is feasible when:

- it lies within 0.05 LSB of its target at tt, 27 °C, within 0.85 LSB of the line and 0.35 LSB of a step from its neighbours at every point;
- its sigma from `--copies` mismatch copies keeps the swap probability of each pair that it closes within that pair's share of the 3% budget, at the pair's step as placed (pass 2 knows the cell below as built);
- its delay at ss, 125 °C meets its limit on both edges. `vin` steps between the full-scale step bench's levels, T1 - 1 LSB + 1 mV and T31 + 1 LSB at ss, 125 °C, from the end cells of pass 1, and each trial's own threshold there comes from a DC sweep before the transient. Each cell's limit on an edge is 2.0 ns less the encoder's delay from its own input on that edge (`designs/sky130/encoder_delay.csv`, written by `make encoder-delay`) less 0.15 ns;
- the columns fit 2790 µm².

Among trials that miss, placement, corner tracking, mismatch and footprint rank first, then the smaller gate area, then delay, so a cell whose delay limit is out of reach is not widened for it. The pass writes `designs/KIT/sizes.csv` with the predicted threshold at every point, sigma, delay, static current at mid-scale and column area of every cell, and the sizing report with its cell table and plots. At the end it predicts the share of runs with a missing code from the sigmas and placed steps, and `--mc` runs the DC ramp of the sized schematic (31 cells and the encoder) with the kit's mismatch at tt, one fixed seed a run, and prints the count of clean runs beside the prediction.

| option | use |
|---|---|
| `--family NFET:LN:PFET:LP` | scan one family only, such as `nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35` |
| `--range LOW:HIGH` | windows must lie inside LOW to HIGH |
| `--fixed-range LOW:HIGH` | hold the window; a held window that misses the INL or DNL limit gives exit 1 |
| `--points tt:27,ss:125,ff:-40` | fewer points, for a short scan with `--pass 0`; tt:27 and ss:125 must be among them |
| `--copies N` | mismatch copies behind each sigma, at least 200 (default 200) |
| `--mc N`, `--seed S` | whole-block Monte Carlo runs at the end (default 40, 0 for none) and the first seed (default 7) |
| `--pass 0` | stop after the family, window, yield split and footprint |
| `--trials N` | trials of each cell's study (default 200; `make sizing` uses 128) |
| `--width-only` | the classic TIQ reference: plain devices at their least length, widths only |
| `--cell K[,K...]`, `--sizes FILE` | size inner cells again against the other cells of a sizes file, which is rewritten unless `--output` is given |
| `--output FILE` | sizes file to write |

The command exits with 1 when no window passes, when the yield split and the footprint budget cannot both hold, or when a cell has no feasible trial (the cell is named with its figures, and the other cells are still sized against its best trial). A run that ngspice itself reports as failed (no convergence, a timestep too small, a size without a model bin) counts against its stretch or trial. A tool fault stops the command with exit 3 and one line that names the run (the deck for ngspice) and its run folder, and neither the sizes file nor the report is written. Tool faults are a missing ngspice or Magic, a run killed by a signal, a run still going after its hang guard (900 s for ngspice, 600 s for Magic), a non-zero exit of Magic or one of ngspice without a failure line, a model library that ngspice cannot open, and a run that prints nothing or leaves none of its values or its sweep file. They are never counted as a dropped stretch or a failed trial, so the sizes do not depend on the speed of the machine. `make sizing` runs the whole command.

## Sign-off

Sign-off is the installed command `signoff`, configured in `signoff/tiq_sky130.toml` and `signoff/tiq_sg13g2.toml`. The specification's limits are the locked copies `signoff/*.limits.toml`. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which holds every row of the specification not yet met and every part not yet built. The SKY130 configuration unsets the `hsa` mode of ngspice, under which the standard cells take about 40 Newton iterations a point of the DC ramp.

## Benches

The DC ramp (`benches/dc_ramp.sp`) sweeps `vin` of `tiq_adc` twice and writes the decoded code and the supply current of every point of each sweep into its run folder. The coarse sweep runs from 0.3 V to 1.5 V in 5 mV steps (`dc_coarse.txt`). The fine sweep runs in 0.25 mV steps from 10 mV below the last coarse point at code 0 before the first code change to 10 mV above the first coarse point at code 31 after the last change (`dc_fine.txt`), and over the whole span when the coarse sweep never leaves code 0 or never shows a code other than 31. Both sweeps are placed at the run's own corner. The coarse step is a quarter of the LSB of about 20 mV. Each cell switches once on a DC ramp, so a code that the coarse sweep misses outside the fine sweep needs two cells that switch within 5 mV of each other, away from the other cells, and an encoder that returns to the code it held before. The post script, `python3 -m arum.measure dc`, merges the two sweeps and prints the input range, DNL, INL, missing codes and mid-scale current by the code-density method from the fine points. It exits with 1 when a coarse point outside the fine sweep holds another code than the fine sweep's nearer end, when a coarse point and a fine point at the same input give different codes, or when the fine sweep ends less than 10 mV beyond T1 or T31 short of the span's end. It exits with 2 when either sweep is missing or garbled, when the fine step is not 0.25 mV or the coarse step not 5 mV, and when the coarse sweep does not run from 0.3 V to 1.5 V. The sign-off runs it on the RC extraction at every corner and temperature of the specification and at the project's own skewed corners sf and fs (1.8 V, -40, 27 and 125 °C), and 40 times with mismatch at tt.

The full-scale step (`benches/step.sp`) first finds T1, T31 and the LSB at its own corner with a 1 mV DC sweep, then steps `vin` from T1 - 1 LSB to T31 + 1 LSB with a 20 ps edge, holds 6 ns and steps back, with 10 fF on each output. Its post script, `python3 -m arum.measure step`, prints `settle_rise_ns`, `settle_fall_ns` and `settle_ns`, each from the 50% point of the input edge to the last moment at which any output bit is outside 10% of its final rail, with the output bit and the thermometer bit that settle last on each edge. The sign-off runs it on the RC extraction at ss, 125 °C. `python3 -m arum.plots step WAVE OUTPUT.png` draws both edges of a run's `step_wave.txt` with the figures of the post script marked (`doc/step_sky130.png`).

The encoder delay bench (`benches/encoder_delay.sp` with its own configuration `benches/encoder_delay.toml`) walks the thermometer code of `tiq_encoder` from 0 to 31 and back with 100 ps edges and 10 fF on each output, on its RC extraction at ss, 125 °C. `make encoder-delay` runs it outside the sign-off and writes the delay of every input on both edges to `doc/encoder_delay_sky130.rst` (Encoder delay). The design of the encoder and its recorded attempts are in Thermometer-to-binary encoder (`doc/encoder.rst`), and the step of the extracted block is taken apart in Full-scale step on SKY130 (`doc/settle_sky130.rst`).

`make contact-routes` writes the resistance of every column of the cells in `benches/contact_routes.toml` from `signoff extract`, from Magic's extraction of the cell's own view and from the decks, in Contact resistance by extraction route (`doc/contact_routes_sky130.rst`).

`python3 -m arum.thresholds` compares the seed thresholds with the transitions of the ramp at tt, 27 °C and writes `doc/thresholds_sky130.rst`. `python3 -m arum.plots dc` draws the DNL and INL of every code at the nine points (`doc/dc_sky130.png`). The post scripts exit with 2 on a missing or garbled input and with 1 when a sweep reads but gives no figures.

## Tests

    python3 -m pytest -q

CI (`.ci/run`) calls this command, then installs the package without `-e` into a fresh venv and builds from it, then runs `make all` and `signoff run` on both configurations, and prints `signoff/pending`. Four cases are known misses, marked as expected failures and listed in `signoff/pending`: the RC span of `tests/test_schematic_span.py`; the cell threshold at half supply in `tests/test_scan.py`, which sits up to 3.7 mV below the shorted inverter that pass 0 scans; the stretch without an operating point in `tests/test_scan.py`, which the contact resistors now let ngspice solve; and the seed case of `tests/test_verify.py`, which was placed without the contact resistors.
