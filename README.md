# MAHIX

MAHIX is a second-order incremental sigma-delta ADC for multiplexed biopotential channels,
built from SKY130 1.8 V devices. One switched-capacitor integrator and a 3-bit
charge-redistribution SAR give a second-order noise transfer function, because the SAR runs
one extra cycle that leaves its quantization residue on a residue capacitor, and an adder OTA
returns that residue one modulator cycle later. The input is fed forward onto the SAR DAC
bottom plates. A conversion is 32 or 128 counted cycles after two reset cycles, at 1.04 MHz
from an 8.32 MHz clock, and a cascade-of-integrators decimator turns the 3-bit codes into
one sample. The rated input is ±0.45 V differential against a 0.9 V reference.

## 1 Block diagram

The signal path is shown below. All signals are differential about VCM.

```
 VIN ──┬───────────────────────────────────────────────────┐ bottom plates, ph2
       │  ph1   ┌────────────────┐ Vi ┌───────────────┐ Va ▼──────────────────────┐ CMP ┌───────────┐
       └──────► │ integrator     ├───►│ adder         ├───►│ SAR DAC 4,2,1 Cq     ├────►│ mahix_seq ├─► code, frame
 D[n-1] ──────► │ 7 Cu, CI = 8 Cu│    │ C2 in, Cd fb  │    │ comparator, Cd       │     │ (RTL)     │
                └────────────────┘    └───────▲───────┘    └──────────┬───────────┘     └───────────┘
                                              └──── Cd holds -γe[n-1] ┘
```

The cells are listed below, one hand-written SPICE subcircuit a file in `analog/`.

| Cell | Contents |
|---|---|
| mahix_bias | cascode bias lines from the bench 100 nA |
| mahix_ota_int | NMOS-input folded-cascode OTA with switched-capacitor CMFB, preset in reset |
| mahix_int_dac | 7 units Cu = 200 fF per side with bottom-plate switches |
| mahix_integrator | OTA, DAC, CI = 8 Cu per side, top-plate and reset switches |
| mahix_ota_add | folded-cascode OTA with switched-capacitor CMFB |
| mahix_adder | OTA, C2 = Cq per side, unity-gain reset |
| mahix_quantizer | quantizer core: SAR DAC 4, 2, 1 Cq and Cd = Cq per side, switches, comparator |
| mahix_comparator | double-tail dynamic comparator, two equal inverters and a NAND set-reset output latch |
| mahix_tgate, mahix_drv | transmission gate and its driver, used inside every block |
| mahix_adc | top level |
| mahix_seq | SystemVerilog sequencer, run in ngspice through d_cosim under Icarus |

The quantizer core (`mahix_quantizer` with its comparator, switches and drivers) is drawn
by `layout/mahix_quantizer.py` and simulated extracted in every run of the converter
(section 3). The other blocks are simulated as schematics, with their estimated wire loads.

## 2 Results

The figures below are the worst over the corners and mismatch samples that each row names.
They come from `.ci/run` on a clean clone of commit 82170c6, alone on the 8-core machine
with an empty HOME, which ran `signoff run` on `signoff/mahix.toml` and
`signoff/mahix_quantizer.toml`. Both ended SIGNOFF PASS. The quantizer core is simulated
as extracted from its layout (C only) in every converter row, and the other blocks as
schematics. The model rows come from the behavioural model with the parameters that its
bench measured at the same corner. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C),
ss_hot (1.7 V, 70 C) and ff_cold (1.9 V, 0 C).

| Row | Limit | Figure | At | Source |
|---|---|---|---|---|
| dc_error_typ, DC error, OSR 32, three points | ≤ 0.15 % of span | 0.0379 % | tt, vin_fs 0.8 | extracted core |
| dc_error_corners, DC error, OSR 32, two points | ≤ 0.4 % of span | 0.0595 % | ff_cold, vin_fs -0.9 | extracted core |
| power, analog with reference charge | ≤ 90 uW | 64.3 uW | tt, vin_fs -0.9 | extracted core |
| pm_int_dm, integrator OTA, differential | ≥ 55 deg | 80.6 deg | ss_cold | schematic |
| pm_int_cm, integrator OTA, CMFB | ≥ 55 deg | 78.4 deg | ss_hot | schematic |
| pm_add_dm, adder OTA, differential | ≥ 55 deg | 59.2 deg | ss_cold | extracted core as load |
| pm_add_cm, adder OTA, CMFB | ≥ 55 deg | 84.6 deg | ff_cold | extracted core as load |
| startup, ready after the supply ramp | ≤ 20 us | 4.08 us | ss_cold | extracted core |
| residue_error, 20 mismatch samples a corner | ≤ 6 mV | 3.06 mV | ss_cold, sample 15 | extracted |
| unit_cap_spread, SAR unit capacitors | stretch, no limit | 0.055 % sigma | tt | extracted |
| sndr_osr128, median of 20 draws | ≥ 62 dB | 72.9 dB | ff_cold | model |
| model_agreement, three DC conversions | ≤ 0.1 % of span | 0.054 % | tt, vin_fs -0.9 | model and extracted core |
| sndr_osr128_nominal | stretch, ≥ 68 dB | 77.8 dB | tt | model |
| sndr_osr32, median of 20 draws | stretch, ≥ 58 dB | 64.0 dB | ff_cold | model |
| seq_bench_failures | 0 | 0 | | RTL |
| seq_reset_unknowns | 0 | 0 | | RTL |
| seq_setup_slack, slow and fast, 5 % derate | ≥ 0 ns | 27.97 ns | slow | routed sky130hd |
| seq_hold_slack, slow and fast, 5 % derate | ≥ 0 ns | 0.112 ns | fast | routed sky130hd |
| seq_route_violations | 0 | 0 | | routed sky130hd |
| model_codes_agree, codes of the model's conversion | stretch, no limit | 17 to 21 of 32 | tt | model and extracted core |
| startup_cm_offset, common modes at 30 us | ≤ 20 mV | 8.4 mV | ss_cold | extracted core |
| startup_bias_error, bias currents at 30 us | ≤ 5 % | 1.6 % | ss_cold | extracted core |
| comparator_memory, threshold after highs less after lows | ≤ 0.5 mV | 0.0073 mV | ff_cold | schematic |
| adder_settling, Va at the top-plate opening | ≤ 0.5 % | 0.35 % | ss_hot | extracted core as load |
| residue_return, \|1 - h\| at the top-plate opening | ≤ 0.5 % | 0.38 % | ss_cold | extracted core |
| sndr_osr128_ideal_dac, same draws, ideal DAC | stretch, no limit | 73.0 to 77.7 dB | all corners | model |
| dac_mismatch_share | stretch, no limit | 0.09 to 0.70 dB | all corners | model |
| ota_int_offset, integrator OTA offset | stretch, no limit | 4.76 mV sigma | tt | schematic |
| mahix_quantizer residue_error, nominal devices | ≤ 6 mV | 1.95 mV | ff_cold | extracted |

The rows from model_codes_agree down are the project's own, and so is the last row, which
`signoff/mahix_quantizer.toml` holds on the core alone. The others are the
specification's, and every row is met. The model's SNDR at OSR 128 is 76.9 to 77.1 dB at
tt and the ss corners and 72.9 dB at ff_cold, where the path fit reads a larger input
compression (datasheet, section 11), so the worst corner stands 10.9 dB above its row.
The residue row has 2.9 mV of margin at its worst sample and the adder's differential
margin stands 4.2 deg above 55 deg at ss_cold. The residue-return row measures 0.01 to
0.38 % over the corners, of which the series settling is 0.01 to 0.06 %, and the adder's
A0 is 66.4 to 68.4 dB. The comparator's memory is 0.001 to 0.007 mV.

The same run applies four planted faults, each a patch to a copy of the tree, and catches
all four.

- `tests/faults/quantizer_bit1_unit_on_bit2.patch` wires one P-side bit-1 unit to the
  bit-2 plate in both the netlist and the layout, so LVS still matches. The residue row of
  `signoff/mahix_quantizer.toml`, nominal devices at three corners, read 91.5 to 96.1 mV.
- `tests/faults/layout_bit1_to_bit2.patch` makes the same slip in the layout alone, and
  LVS of `mahix_quantizer` catches it.
- `tests/faults/seq_bit1_kept_on_high.patch` keeps SAR bit 1 on the wrong CMP level.
  `seq_bench` counted 15 365 failures.
- `tests/faults/dac_unit3_wide.patch` draws one feedback-DAC unit 10 % wide. The model's
  SNDR at OSR 128 fell to 53.0 to 53.8 dB at the four corners.

## 3 Quantizer core layout

The quantizer core is drawn by one gdstk script, `layout/mahix_quantizer.py`, which
`make layout` (and so `make build`) runs to write `build/gds/mahix_quantizer.gds`. The
sixteen Cq units (5 × 5 µm cap_mim_m3_1) of both sides form a common-centroid 4 × 4 array,
P and N units on a checkerboard, with each bit and Cd centred on the array and the N side
the mirror image of the P side. A ring of twenty dummy units, both plates on VSSA,
surrounds it. Each bottom plate leaves the array on its own met3 riser, and each plate-B
riser runs between two VCM shields. Every unit has one P top-plate wire along its top edge
and one N wire along its bottom edge, so both sides see the same coupling. The switches,
their drivers and the comparator stand in one mirrored row under a channel of met2 tracks,
with the comparator's tail device on the array's axis. The two NMOS stacks of the output
latch stand in the sections beside the comparator, one on each side, so that the taps stay
mirrored about the axis.

![Quantizer core](doc/mahix_quantizer.png)

The drawn core is summarised below. The figures come from `signoff run
signoff/mahix_quantizer.toml` on commit 8912c4b and from the netlist that it extracted,
C only, and gamma from the runs of the next table.

| Item | Figure |
|---|---|
| DRC, KLayout deck and Magic full rules | no error |
| LVS, Magic and netgen | match, 143 devices and 24 ports |
| Size | 241 × 77 µm, 18 644 µm² |
| Wiring capacitance | 1 591 fF in all |
| Top plates, topp and topn | 77 and 78 fF, 19 fF of it between the two |
| Plate B, cdbp and cdbn | 37 fF each, 14 fF of it to the VCM shields |
| gamma (extracted, schematic) | 0.713 to 0.747, 0.858 to 0.862 |

The top-plate wiring lowers gamma, which raises the loop coefficient c to about 1.1
(`doc/design_review.rst`, D5). The residue error with nominal devices is listed below for
both views, on commit 8912c4b. The extracted figures at tt, ss_cold and ff_cold come from
the run of the table above, and the others from `signoff sim signoff/mahix.toml
quantizer_residue --samples 0`, with `--schematic` for the schematic column.

| Corner | Schematic | Extracted |
|---|---|---|
| tt | 1.18 mV | 1.64 mV |
| ss_cold | 0.97 mV | 1.43 mV |
| ss_hot | 1.15 mV | 1.64 mV |
| ff_cold | 1.54 mV | 1.95 mV |

The input and hold switches of the core are four times the minimum
(`doc/design_failures.rst`, 5.5), which took the worst residue of the 20 mismatch samples
at ss_cold from 6.09 to 3.06 mV. The clean-clone run of section 2 gave the same worst
figures at all four corners: 2.50, 3.06, 2.92 and 2.41 mV at tt, ss_cold, ss_hot and
ff_cold.

## 4 Model and sequencer

The behavioural model (`mahix/model.py`) runs the loop of the plan's relations with one term
for each measured effect: integrator leakage and gain, the compression of the input
sampling (b3 x³ + b5 x⁵), Vi still moving at the top-plate opening, the adder's residue return,
gain and lag of the Vi step (q), the quantizer attenuation gamma, the
feedback-DAC and SAR unit weights of 20 mismatch draws, comparator offsets, and kT/C and OTA
noise. Its command bench `model` (`mahix/model_bench.py`) simulates the blocks at each
corner through the sign-off header and netlist: the integrator alone on 16 DC inputs for
the compression of the input sampling, b3 x³ + b5 x⁵ (`benches/model_sampling.sp`), the
whole converter on a ramp for the other loop terms (`benches/model_path.sp`), one kit MIM
device for each unit capacitor of the netlist
with mismatch on (`benches/model_caps.sp`), 20 comparators with mismatch on
(`benches/model_comparator.sp`) and `.noise` of each OTA in its ph2 network
(`benches/model_noise.sp`). ngspice has no periodic noise analysis, so the OTA noise is an
estimate from `.noise`, and the bench prints that it is. With `vin_fs` set, the bench also
runs its own `adc_dc` conversion beside the path record and compares the model with it.
`doc/datasheet.rst` section 8 lists the terms, and `doc/records.rst` holds the longer
transistor records.

Inside the converter the Vi step is nearly collinear with the held residue, so the path
fit's h trades against q and is not a measure of the return. The residue return is
measured on its own bench, `residue_return` (`benches/residue_return.sp`): the integrator,
the adder and the extracted core under codes chosen so that the held residue and the Vi
step are set apart, with four cycles whose ph2 is stretched to give the static return.
It prints |1 - h| at the top-plate opening, and its static and series-settling parts
apart. The comparator's memory is measured on `comparator_memory`
(`benches/comparator_memory.sp`), which finds the threshold after three high decisions
and after three low ones by successive approximation in one transient, with time points
forced every 0.045 ns through each trial strobe.

The sequencer `rtl/mahix_seq.sv` has a self-checking Icarus testbench, `tb/mahix_seq_tb.sv`
(bench `seq_bench`), which checks every output at every half tick against the timing table,
with CMP from the model's decisions, and counts unknown outputs after a reset with CMP at X.
`flow/seq_flow.sh` (bench `seq_flow`) runs the stock OpenROAD flow for sky130hd through
detailed routing and times the routed block at the slow and fast Liberty corners with a
5 % derate.

## 5 Set-up and use

MAHIX needs `signoff`, the project's sign-off tool, together with ngspice 45 with XSPICE
and d_cosim, Icarus Verilog, GNU make, git, Magic, netgen, KLayout, Python 3.11, the SKY130
kit under `$PDK_ROOT`, and OpenROAD and Yosys with the stock OpenROAD flow under
`$FLOW_HOME` for the sequencer flow. Only a `signoff run` whose last line reads SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything which failed stands in `signoff/pending`.

On a fresh machine two commands do the whole set-up.

```
make sim     # one OSR 32 conversion at typical on transistors: codes, decimated value, error
make test    # builds the gm/ID tables, the sequencer and the core's GDS, then runs the tests
```

`make sim VIN_FS=-0.9` converts another input. `make layout` draws the quantizer core,
`make layout-plot` redraws its picture in `doc/`, and `make crossings` runs the crossings
outside CI (`doc/crossings.rst`). `make records-osr128`, `make records-offset-gain`,
`make records-sine128` and `make records-sine32` run the long transistor records outside
CI (`doc/records.rst`), and
`make datasheet DATASHEET_RUN=<run folder>` draws the datasheet's curves and its
characteristics table from a sign-off run. `make signoff` runs the converter's sign-off, and
`.ci/run` installs what it needs, runs `make test`, runs `signoff run` on every
configuration in `signoff/` (the converter's on every core, the two short ones beside it
on one more) and prints `signoff/pending`. The Python packages are numpy,
scipy, pytest, matplotlib and gdstk (`requirements.txt`). The picture script uses the
klayout module (`pip install klayout`).

## 6 Control and timing

The sequencer takes the 8.32 MHz clock, an active-low reset, the OSR pin (low for 32, high
for 128) and the comparator decision. It drives the control bus of the analog blocks
through their own switch drivers and gives the outputs below.

| Output | Meaning |
|---|---|
| code[2:0] | decision D[n], valid from tick 8.0 of its cycle |
| frame | high with D[1], the first decision of a conversion |
| rstwin | high through the two reset cycles of every conversion and while rst_n is low |

The input channel may change only at the rising edge of `rstwin`. A channel switched on the
frame mark would already have been sampled for cycle 1, which costs 2/(M + 1) of the
channel difference. While rst_n is low both OTAs hold their CMFB capacitors preset, so the
first conversion after power-up starts from the design common mode.

## 7 Run times

The clean-clone `.ci/run` of commit 82170c6 (section 2), alone on the 8-core machine with
an empty HOME, took 45.0 minutes of wall time and 325 CPU minutes (19 357 s user and 137 s
system, from `/usr/bin/time` around `.ci/run`), against the 30 minutes and 207 CPU minutes
of the plan's priced table. The specification rows of `mahix` took 39.1 minutes of wall
time and its two planted faults 5.2, and `signoff/mahix_quantizer.toml` ran beside them on
one more core. Both totals are over, and stand as `cpu_budget` in `signoff/pending`.

The table gives each bench's runs in that run, with the wall time of each run from the
times of its files. Every run is one ngspice thread and about 7.2 of the 8 cores were
busy, so a run's wall time is close to its CPU time on a loaded machine.

| Bench | Runs | Minutes each | Minutes in all | Ceiling each |
|---|---|---|---|---|
| adc_dc | 9 | 14.2 to 17.3 | 144.6 | 6 |
| model, three with vin_fs and four at the corners | 7 | 4.5 to 16.5 | 68.0 | 9 and 4 |
| quantizer_residue | 80 | 0.4 to 0.7 | 39.8 | 0.35 |
| startup | 4 | 5.9 to 6.6 | 25.2 | 4 |
| ota_add_loop | 4 | 1.9 to 2.6 | 8.8 | 1.5 |
| residue_return | 4 | 1.5 to 1.7 | 6.4 | 1.5 |
| seq_flow | 1 | 5.1 | 5.1 | 10 with seq_bench |
| ota_int_loop | 4 | 0.6 to 1.2 | 3.5 | 1.5 |
| comparator_memory | 4 | 0.3 to 0.4 | 1.3 | 1.5 |
| ota_int_offset, seq_bench | 21 | under 0.1 | 0.3 | |

The `adc_dc` runs took twice the 7 to 9 minutes of the earlier CI runs. In the first 17
minutes the three model runs with `vin_fs` each ran two ngspice processes beside eight
`adc_dc` runs, so eleven simulations shared the 8 cores. The runs below were timed with
`/usr/bin/time` around one `signoff sim` of each bench at tt (`-j 1`, extracted core)
while other work kept the machine loaded, with a load average of 7 to 19.

| Run | Before | After |
|---|---|---|
| adc_dc, vin_fs = 0.8, two conversions (66.4 us) | 944 s | unchanged |
| startup | 777 s (61 us) | 413 s (31 us) |
| model, vin_fs = 0.8, path record and own conversion, two processes at once | 1291 s, 18.2 min wall | 1294 s, 17.6 min wall |

A whole-converter run has 2496 circuit equations, because each kit MOS brings its body
resistor and series-resistance nodes. In the first 10 us of `adc_dc`, ngspice's `rusage`
counted 7548 time points, 1404 of them rejected by the truncation-error test, and 26117
Newton iterations; 67 % of the time went to device loads and 18 % to LU factoring. A cycle
takes about 690 time points. A clock edge that changes no bus bit costs about 14 of them,
for its two PULSE corners and the regrowth of the step after them, and an edge of the
control bus 45 to 70, most in the 3 ns after the 1 ns bridge ramps, where the step is held
by the charge tolerance (`chgtol`).

Settings were compared on that 10 us window against a reference at `chgtol=1e-15`. The
table gives the CPU time of each, also on the loaded machine.

| Setting | CPU | Time points | VDDA power against the reference | Codes |
|---|---|---|---|---|
| as it stands (`chgtol=1e-14`) | 121.5 s | 7548 | +0.009 % | equal |
| `chgtol=3e-14` | 96.4 s | 6009 | +0.076 % | equal |
| `chgtol=1e-13` | 73.8 s | 4555 | +0.105 % | equal |
| `bypass=1` | 101.7 s | 7558 | +0.035 %, VCM current -8 % | equal |
| `chgtol=1e-13 bypass=1` | 65.0 s | 4551 | +0.271 % | equal |
| `itl4=30`, `trtol=14`, `trtol=20` | 108 to 118 s | 7548 | no change at all | equal |

The `adc_dc` deck keeps the default, because its power figure moves with every looser
setting. A whole run at `chgtol=3e-14` took 619 s (load average 10.7) with equal codes and
dc_error_pct, and power_uw 62.852 against 62.779. Over a whole run at `chgtol=1e-13`,
inside the model bench, three codes of the second conversion changed (32 of 32 equal
became 29, with the same decimated value). The path record runs at `chgtol=3e-14`, which
leaves its 16 codes equal and every path-fit parameter within a fifth of its standard
error. A larger maximum time step in the path record (20 ns in place of 5 ns) saved 13 %
of the points but raised the quantizer fit's rms from 0.42 to 0.58 mV, and was dropped.
The start-up record at `chgtol=1e-13` took 169 s in place of 413 s with ready_us and
bias_error_pct equal and cm_offset_mv 0.025 mV higher; it stays at the default.

Two path records from the same deck can differ slightly from the operating point on
(1.6 mV on the integrator outputs at t = 0), so the quantizer and adder parameters differ
by up to 3e-4 between runs. Two runs of the `adc_dc` deck (the bench and the model's own
conversion, both at the default) gave equal records.

The sampling deck of the model bench (`benches/model_sampling.sp`, the integrator alone,
19 cycles at `reltol=1e-4`) took 17.4 CPU seconds at tt and 18.3 at ff_cold with the stock
build, including the fit, run one at a time with the header, netlist and start-up file of
a `signoff sim` run of the model bench of commit 9ab5c89 (load average about 3). It runs
in every model run, at the corners and with `vin_fs`.

`signoff run` starts the runs of the rows in the included `*.limits.toml` files first, in
the order of the include list and of the rows in each, then those of the other rows, each
row with its corners in the order of `[[corner]]` and its `at` values as listed. A run
that an earlier row has already asked for is not repeated. `signoff/mahix_long.limits.toml`
holds one project row on the model with `vin_fs` and is included ahead of the
specification's limits, so the rows start their runs in this order: the model with
`vin_fs` (3 runs), `adc_dc` (9), the loop benches, `startup`, the residue samples, the
model at the corners and the sequencer. With `vin_fs` the model bench runs its path record and its
own conversion as two ngspice processes at once. `.ci/run` starts the drawn core's
configuration on one core beside the converter's.
