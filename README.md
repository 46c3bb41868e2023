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
They come from `.ci/run` on a clean clone of commit 0cc7db1 with the stock ngspice build
(`FARM_NGSPICE=0`), alone on the 8-core machine with an empty HOME, which ran `signoff run`
on `signoff/mahix.toml` and `signoff/mahix_quantizer.toml`. Both ended SIGNOFF PASS, and
a second clean-clone run of the same commit gave the same table. The quantizer core is simulated
as extracted from its layout (C only) in every converter row, and the other blocks as
schematics. The model rows come from the behavioural model with the parameters that its
bench measured at the same corner. The corners are tt (1.8 V, 27 C), ss_cold (1.7 V, 0 C),
ss_hot (1.7 V, 70 C) and ff_cold (1.9 V, 0 C).

| Row | Limit | Figure | At | Source |
|---|---|---|---|---|
| dc_error_typ, DC error, OSR 32, three points | ≤ 0.15 % of span | 0.0379 % | tt, vin_fs 0.8 | extracted core |
| dc_error_corners, DC error, OSR 32, two points | ≤ 0.4 % of span | 0.0595 % | ff_cold, vin_fs -0.9 | extracted core |
| power, analog with reference charge | ≤ 90 uW | 64.4 uW | tt, vin_fs -0.9 | extracted core |
| pm_int_dm, integrator OTA, differential | ≥ 55 deg | 80.6 deg | ss_cold | schematic |
| pm_int_cm, integrator OTA, CMFB | ≥ 55 deg | 78.4 deg | ss_hot | schematic |
| pm_add_dm, adder OTA, differential | ≥ 55 deg | 59.2 deg | ss_cold | extracted core as load |
| pm_add_cm, adder OTA, CMFB | ≥ 55 deg | 84.6 deg | ff_cold | extracted core as load |
| startup, ready after the supply ramp | ≤ 20 us | 4.08 us | ss_cold | extracted core |
| residue_error, 20 mismatch samples a corner | ≤ 6 mV | 3.06 mV | ss_cold, sample 15 | extracted |
| unit_cap_spread, SAR unit capacitors | stretch, no limit | 0.055 % sigma | tt | extracted |
| sndr_osr128, median of 20 draws | ≥ 62 dB | 75.6 dB | tt | model |
| model_agreement, three DC conversions | ≤ 0.1 % of span | 0.054 % | tt, vin_fs -0.9 | model and extracted core |
| sndr_osr128_nominal | stretch, ≥ 68 dB | 76.3 dB | tt | model |
| sndr_osr32, median of 20 draws | stretch, ≥ 58 dB | 64.4 dB | ff_cold | model |
| seq_bench_failures | 0 | 0 | | RTL |
| seq_reset_unknowns | 0 | 0 | | RTL |
| seq_setup_slack, slow and fast, 5 % derate | ≥ 0 ns | 27.97 ns | slow | routed sky130hd |
| seq_hold_slack, slow and fast, 5 % derate | ≥ 0 ns | 0.112 ns | fast | routed sky130hd |
| seq_route_violations | 0 | 0 | | routed sky130hd |
| model_codes_agree, codes of the model's conversion | stretch, no limit | 14 to 20 of 32 | tt | model and extracted core |
| startup_cm_offset, common modes, worst of the four cycles to 15 us | ≤ 20 mV | 8.5 mV | ss_cold | extracted core |
| startup_bias_error, bias currents, worst of the four cycles to 15 us | ≤ 5 % | 1.6 % | ss_cold | extracted core |
| comparator_memory, threshold after highs less after lows | ≤ 0.5 mV | 0.0073 mV | ff_cold | schematic |
| adder_settling, Va at the top-plate opening | ≤ 0.5 % | 0.35 % | ss_hot | extracted core as load |
| residue_return, \|1 - h\| at the top-plate opening | ≤ 0.5 % | 0.39 % | ss_cold | extracted core |
| sndr_osr128_ideal_dac, same draws, ideal DAC | stretch, no limit | 76.1 to 78.6 dB | all corners | model |
| dac_mismatch_share | stretch, no limit | 0.56 to 0.80 dB | all corners | model |
| ota_int_offset, integrator OTA offset | stretch, no limit | 4.76 mV sigma | tt | schematic |
| mahix_quantizer residue_error, nominal devices | ≤ 6 mV | 1.95 mV | ff_cold | extracted |

The rows from model_codes_agree down are the project's own, and so is the last row, which
`signoff/mahix_quantizer.toml` holds on the core alone. The others are the
specification's, and every row is met. The model's SNDR at OSR 128 is 75.6 dB at tt and
77.4 to 77.8 dB at the other corners. The input compression that sets the third harmonic,
b3 x³ + b5 x⁵, is now fitted from the integrator alone on DC inputs, and it is largest at
tt, so the worst corner stands 13.6 dB above its row. The OSR 128 sine records on
transistors at tt and ff_cold give the model's third harmonic within 0.7 dB
(`doc/records.rst`, section 4).
The residue row has 2.9 mV of margin at its worst sample and the adder's differential
margin stands 4.2 deg above 55 deg at ss_cold. The residue-return row measures 0.005 to
0.39 % over the corners, of which the series settling is 0.01 to 0.05 %, and the adder's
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
  SNDR at OSR 128 fell to 52.9 to 53.4 dB at the four corners.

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
configuration in `signoff/` (the converter's on every core, the drawn core's beside it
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

CI runs the stock ngspice build. Two clean-clone `.ci/run`s of commit 0cc7db1 (section 2)
with `FARM_NGSPICE=0`, each alone on the 8-core machine with an empty HOME, took 11.0 and
12.0 minutes of wall time and 70.9 and 77.5 CPU minutes (user plus system, from
`/usr/bin/time` around `.ci/run`), against the 160 CPU minutes that plan section 8.6
allows before the feedback DAC and DWA (200 after every step of that section). The second
run also ran in a control group of its own, whose CPU count, 77.5 minutes, agrees with
`/usr/bin/time`. A third run, of commit 2ef756c, whose changes after 0cc7db1 are documents
only, took 11.6 minutes and 74.6 CPU minutes with the same table. On the two cores that
the machine kind specifies, that CPU time alone sets about 39 minutes, against the 120
minutes within which CI must land. No run on a 2-core machine was made.

The table gives each run's minutes in the two CI runs, with the ceiling of plan section
8.6. Every deck ends with `rusage time`, so each run's log holds ngspice's "Total analysis
time". That is the elapsed time of the analysis, and a run is one thread, so it bounds the
run's CPU time from above. With about 6.4 of the 8 cores busy the two stay close: the
counts of the first run add up to 72.3 minutes, against 70.9 CPU minutes for the whole of
CI. The last rows have no such deck and give wall times, from the durations that signoff
printed and the times of the run folder's files.

| Run | Count | Minutes each | Minutes in all, first and second run | Ceiling each |
|---|---|---|---|---|
| adc_dc | 9 | 1.47 to 3.05 | 19.5, 21.7 | 5 |
| model with vin_fs (sampling, path record and own conversion) | 3 | 4.70 to 5.60 | 14.5, 16.7 | 6 |
| model at a corner | 4 | 1.70 to 2.40 | 7.1, 8.4 | 3 |
| quantizer_residue, 20 samples at 4 corners | 80 | 0.18 to 0.25 | 15.5, 16.4 | 0.3 |
| startup | 4 | 0.43 to 0.51 | 1.8, 2.0 | 2 |
| residue_return | 4 | 0.42 to 0.50 | 1.8, 1.9 | 1 |
| ota_add_loop | 4 | 0.35 to 0.43 | 1.5, 1.6 | 1 |
| ota_int_loop | 4 | 0.12 to 0.24 | 0.8, 0.8 | 1 |
| comparator_memory | 4 | 0.17 to 0.19 | 0.7, 0.7 | 1 |
| ota_int_offset | 20 | under 0.01 | 0.01, 0.01 | |
| planted faults of `signoff/mahix.toml`, model at 4 corners | 4 | 1.78 to 2.19 | 7.5, 7.8 | 14 in all |
| `signoff/mahix_quantizer.toml`, whole, on one core | 1 | 2.6 to 3.0 of wall time | | 8 |
| seq_flow, two threads, and seq_bench | 2 | 2.35 to 2.44 of wall time | | 10 |

Every change of run settings was taken only where it moved no figure by more than a tenth
of its margin to its limit and no DC conversion's decimated value. The figures were
compared at every corner, before (`signoff sim` runs of commit 71f9d81) and after, with
the fast build, and every figure of the after column below is also the one that the CI
runs of 0cc7db1 gave. The transistor benches ran with the extracted core and the other
blocks as schematics, and the model rows are the model's. Its
codes and decimated values are those of the stock build, and its currents differ from the
stock build's in the ninth digit (power_uw by up to 0.008 uW). The changes are the
following.

- `adc_dc`: the conversion at the opposite full scale ends after two decisions. The bench
  wrapper `tb/mahix_seq_cut_cosim.sv` loads the sequencer's cycle counter with its last
  count, so the product RTL ends that frame and runs its own two reset cycles. Those reset
  the integrator, the adder, Cd, the SAR register and both CMFBs, and what crosses them (the
  last code, the comparator's last decision, references and bias) is left by the last
  cycles at the opposite full scale. With the cut alone the judged codes of all nine runs
  were equal, although five first frames ended on another code than D[32]. The deck runs
  at `chgtol=1e-13`.
- `startup`: recorded to 15.1 us at `chgtol=1e-13`. The common modes and bias currents are
  judged as the worst of the four cycles to 15 us against the same design values, which is
  at least the value at any later time because they repeat every four cycles from about
  12 us, and the post fails a record still moving by more than a tenth of its band.
- `ota_int_loop` and `ota_add_loop`: hold trims in three sweeps of 11 points and 10 ns
  transient steps. `ota_add_loop` cuts short the Newton attempts before gmin stepping.
- `residue_return`: one reset cycle and `chgtol=3e-14`.
- The model bench gained the sampling deck (`benches/model_sampling.sp`, about 0.3 minutes)
  for its input compression (section 2), which may move the model's SNDR rows.

The figures that moved are listed below, worst over the runs named, before and after.

| Bench | Figure | Corner | Before | After | Tenth of the margin |
|---|---|---|---|---|---|
| adc_dc, 9 runs | decimated value and dc_error_pct | all | | equal in all 9 runs | none may move |
| adc_dc, 9 runs | power_uw | tt, vin_fs 0.8 | 63.358 | 63.425 | 2.7 |
| startup | cm_offset_mv | ss_cold | 8.377 | 8.478 | 1.16 |
| startup | bias_error_pct | ss_cold | 1.572 | 1.576 | 0.34 |
| ota_add_loop | pm_dm_deg | ss_hot (ss_cold equal at 59.15) | 81.35 | 81.28 | 2.6 |
| ota_add_loop | settle_error_pct | ss_hot | 0.3547 | 0.3512 | 0.0145 |
| ota_int_loop | pm_dm_deg | ss_cold | 80.58 | 80.59 | 2.6 |
| residue_return | return_error_pct | ss_cold | 0.3835 | 0.3873 | 0.0117 |
| residue_return | return_error_pct | ss_hot | 0.3782 | 0.3826 | 0.0122 |
| model | sndr_osr128_db | tt | 77.02 | 75.57 | compression mended |
| model | sndr_osr128_db | ff_cold | 72.90 | 77.38 | compression mended |
| model | sndr_osr128_nominal_db | tt | 77.84 | 76.33 | compression mended |
| model | dc_agreement_pct | tt | 0.054 | 0.054 | 0.0046 |

The quantizer_residue, comparator_memory and ota_int_offset figures are equal in every
sample. The settings that were tried and dropped, with the figures that they moved, are in
`doc/design_failures.rst`, notes 9.5 to 9.14.

The same decks were timed alone or lightly loaded with the stock build on this machine,
before and after, in stock CPU seconds (user plus system from `/usr/bin/time` around
`signoff sim` at tt, `adc_dc` also at ff_cold, on the decks of 71f9d81 and of each
change). This machine ran the 71f9d81 `adc_dc` deck in
264 to 281 s, where plan section 8.6 gives about 11.5 minutes for the earlier runs, so the
ratios are the measure that carries over to another machine.

| Run | Before | After | Ratio |
|---|---|---|---|
| adc_dc, tt and ff_cold | 253 to 281 | 87 to 98 | 0.33 to 0.35 |
| model with vin_fs, before the sampling deck | 306 to 342 | 161 to 165 | 0.47 to 0.54 |
| model at a corner, before the sampling deck | 99 | 92 | 0.93 |
| startup | 118 to 123 | 33 | 0.27 to 0.28 |
| ota_add_loop | 57 to 59 | 25 to 27 | 0.44 to 0.45 |
| ota_int_loop | 23 | 14 | 0.63 |
| residue_return | 32 to 34 | 28 to 29 | 0.81 to 0.92 |
| comparator_memory | 12.6 | 11.7 | unchanged deck |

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
