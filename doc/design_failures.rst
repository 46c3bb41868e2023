=======================
MAHIX design failures
=======================

1 Notes
=======

Each failure met while designing MAHIX is kept below with its cause and fix. The figures
of sections 2 to 4 come from the schematic, and those of section 5 from the extracted
quantizer core. Section 6 holds the model bench's own faults: its figures come from
scratch decks of that bench at tt (the comparator ones from its schematic), and none
comes from the model's equations. Where a note names a bench, the figure is from a
``signoff sim`` run of it. The others (2.1, 2.4, 2.6 and 3.6) come from scratch decks of
the one block, with the same kit models. Sections 7 to 10 hold the faults met after the
specification was met, each with the source of its figures at its head.

2 Bias and OTAs
===============

2.1 PMOS mirror error
---------------------
The folding sources gave a third of their design current, and the folding node fell to
0.04 V. The kit's narrow-width effect changes the current density of a PMOS by a factor
of three between W = 0.7 um and W = 12 um, so mirrors scaled by width do not mirror. Each
mirror is now built from one unit device (NMOS W = 0.5 L = 2, PMOS W = 0.7 L = 2), with
``m`` for the ratio and ``mult`` equal to ``m`` (2.7).

2.2 Gmin against the operating-point holds
------------------------------------------
In the loop benches the default gmin of 1e-12 S on the switch junctions outweighed the
1e12 Ohm holds, and the frozen CMFB control node landed at 0.88 V instead of 0.60 V. The
holds drop to 1e8 Ohm after the transient, and ``op_diff_mv`` judges the actual control
node.

2.3 Common-mode gain in the frozen circuit
------------------------------------------
The open CMFB loop has about 80 dB of common-mode gain, so microvolt errors in the
transient became millivolts of frozen output common mode. The CMFB hold, and the summing
node on which it floats, are trimmed by DC sweeps before the AC runs.

2.4 Mid-rail switches at ss_cold
--------------------------------
The default transmission gate measures 11.6 kOhm at tt and 114 kOhm at ss_cold at 0.9 V,
because both devices sit near threshold there. The integrator's ph2 loop showed a gain
shelf. The integrator's top switches were widened to wn = 12 (5 kOhm at ss_cold), its
input and reset switches to wn = 4, and the CMFB preset switches to wn = 6.

2.5 Adder loop shape at low frequency
-------------------------------------
The holds on the adder's small summing node form a 10 kHz high-pass, so its ph2 loop gain
falls below 1 at 10 Hz. ``mahix/loopgain.py`` searches for the crossover above the peak
of the loop gain.

2.6 Bias mirror at low drain voltage
------------------------------------
The ``startup`` bench failed at ss_hot because the VBPC branch settled at 374 nA
against its design 400 nA. The PMOS cascode diode holds the mirror's drain near 0.3 V
at ss, against 0.6 V on the reference diode, and an L = 2 um mirror loses 6 to 10 % of
current to that difference. The reference diode and its two mirrors are now L = 8 um,
which keeps every branch within 2 % at tt, ss_cold, ss_hot and ff_cold in an
operating-point check of the cell alone.

2.7 Mismatch of copies made with m
---------------------------------
A device copied with ``m`` alone kept ``mult`` at 1, and the kit divides its one mismatch
draw by sqrt(l w mult), so the draw had a single unit's sigma. For the 76-unit integrator
tail that is 8.7 times too large. Every such device now carries ``mult`` equal to ``m``.
In ``ota_int_offset`` (20 samples at tt, schematic) the integrator OTA's input-referred
offset fell from 12.5 mV to 4.8 mV sigma, and its worst from 25.7 mV to 8.0 mV. The
combined kit model of the MIM capacitor takes ``mult`` and ignores ``MF``, so a composite
MIM must also be written ``m=N mult=N``. None is used in the IP.

2.8 Adder settling
------------------
In ``adc_dc`` Va was still moving at tick 3.5, with a time constant near 60 ns, about
1 % short on Va of 100 to 300 mV. ``ota_add_loop`` now holds one ph2 for 1 us and prints
``settle_error_pct``, the unsettled fraction of Va on the top plates at the opening, with
the quantizer core itself as the load (extracted, since the core is drawn). With a
schematic model of the core as load, the first-cut adder read 0.51 % at ss_hot. The
drawn core's top-plate wiring slowed it further. An adder with currents and widths 1.25
times the first cut read 0.32 % at tt and 0.60 % at ss_cold on the drawn core. At 1.5
times (2.6 uA in each input device, 11 uA static) it reads 0.12 % at tt, 0.29 % at
ss_cold, 0.32 % at ss_hot and 0.05 % at ff_cold, and the ss_cold differential margin is
59.8 deg. Inside ``adc_dc`` on the extracted core, Va still moves at the opening with a
56 ns tail, which extrapolates to a median of 0.57 % of Va at tt and 1.07 % at ss_cold. The
cause of that gap is not found, and it stands open in ``signoff/pending``.

3 Quantizer core
================

The figures of 3.1 to 3.5 and 3.7 come from ``quantizer_residue`` runs.

3.1 Bottom plates floating at the hold
--------------------------------------
With the SAR codes released at tick 8.0, together with the hold, the floating top plates
and plate B moved by tens of millivolts, and the voltage on Cd by up to 5 mV depending on
the code. The sequencer now keeps the final code on the bottom plates until sampling
starts at tick 0.5.

3.2 Hold switch size
--------------------
At minimum size, plate B had not returned to VCM 60 ns after the last SAR step at
ss_cold, an error of 3.5 mV. At four times minimum, switch mismatch moved the residue by
about 1 mV a sample. The hold switch was made twice the minimum, and is four times the
minimum again in the drawn core (5.5).

3.3 Top-plate switch size
-------------------------
At twice the minimum, the top plates did not settle at ss_cold with Va = 0, an error of
2.2 mV. At four times the minimum, its charge injection grew to a 0.55 % gain error on
Va. The switch is three times the minimum.

3.4 Latch decision stepped over
-------------------------------
With coarse time steps the simulator stepped over the comparator's regeneration, and
decisions came out wrong for inputs of about 100 mV. The residue bench forces time points
every 0.25 ns for 3 ns after each strobe. The comparator was made slower (2 ns decision
time), and the post fails any decision against the sign of a top-plate difference larger
than 40 mV.

3.5 Newton stall with KLU
-------------------------
After a comparator resize, KLU with device bypass needed 34 iterations a point, and one
residue run took 119 s. KLU was dropped. Bypass was kept.

3.6 Comparator offset
---------------------
With 2 um input devices and short latch pull-downs, the offset was 7.6 mV rms. Inputs of
4 um and latch pull-downs of L = 0.3 um bring it to 4.9 mV rms over 16 mismatch draws at
tt.

3.7 Floating comparator tail
----------------------------
A floating tail between strobes left history-dependent charge on the top plates. The tail
is precharged to VDDA between strobes, which took 0.2 mV off the residue error at
ss_cold.

3.8 Driver inputs tied to their outputs
---------------------------------------
The core's inner enable nets carried the names of its ports in lower case (``SAMP`` and
``samp``, ``STROBE`` and ``strobe``, and so on). SPICE names ignore case, so each of the
twelve drivers had its input tied to its own output, and every switch gate and the
comparator clock were driven straight from the bench. LVS of the drawn core found it, with
12 nets fewer in the schematic than in the layout. The inner nets are now named with an
``e`` suffix (``sampe``, ``strobee``), as in the other blocks. The residue error at tt with
nominal devices went from 1.79 mV to 1.40 mV on the schematic (``quantizer_residue``).

4 Sequencer and top level
=========================

4.1 Event timing tolerance
--------------------------
With ``set xtrtol=7``, which restores the SPICE default trtol that ngspice lowers to 1
when XSPICE devices are present, ``adc_dc`` ran 1.6 times faster, but D[1] came out
as code 0 instead of 1, an error of more than 190 mV on u. The benches keep ngspice's
default, so every event edge is resolved.

4.2 Cosimulation port width
---------------------------
A single 40-bit output vector cannot pass through the Icarus shim of d_cosim, which hands
over each port as one word of at most 32 bits. The wrapper ``tb/mahix_seq_cosim.sv``
splits the outputs into a 26-bit control vector and a 14-bit DAC vector.

4.3 Whole-converter run time
----------------------------
One ``adc_dc`` run takes 7 to 11 CPU minutes against the plan's 5. The time step is set
by the switching events, about 520 points a cycle, and each point costs 9 to 15 ms for
about 450 BSIM4 devices. KLU, Gear integration, a digital clock oscillator and device
bypass gave no useful gain, and relaxed event tolerances gave wrong decisions (4.1).
The plan's budget is now 12 CPU minutes, which a run with the extracted quantizer core
meets (9.3 CPU minutes at tt, ``README.md`` section 6).

5 Quantizer core layout
=======================

The figures below come from ``quantizer_residue`` runs on the core extracted from
``layout/mahix_quantizer.py`` (C only), at tt with nominal devices unless a note says
otherwise.

5.1 Long switch driver lines
----------------------------
With every driver at the ends of the device row, the ``topen`` enable lines carried 85 fF.
The top-plate switch edges slowed, and the Va gain error of the residue rose to 4.4 mV.
The drivers of ``topen``, ``cdvg`` and ``cdvcm`` were moved beside the comparator, which
brought the code- and Va-dependent part of the error from 3.4 mV to 1.6 mV.

5.2 Unequal comparator loads
----------------------------
The comparator's inner nodes were first routed on adjacent long tracks, so ``dip`` and
``din``, and ``outp`` and ``outn``, carried unequal loads. In a 20-sample mismatch run one
sample made a wrong decision with 52.8 mV on the top plates, and two others gave 7.47 and
7.18 mV. The comparator is now placed mirrored about the array axis, with static tracks
between its nodes. The same run then gave 1.8 to 6.4 mV.

5.3 One-sided couplings to plate B
----------------------------------
Driver input drops crossed the top-plate and plate-B tracks of one side only, and some
control lines crossed only the P-side plate-B drops. One plate B was kicked at the
release, an offset of -2.4 mV in the residue. The input tracks now run lowest, and those
control tracks extend equally both ways. The offset fell to -0.09 mV, and the 20-sample
run at tt gave 1.99 to 4.68 mV.

5.4 Plate B beside the other side's bottom plates
-------------------------------------------------
In the first drawn core, the plate-B riser of each side ran between two bottom-plate
risers of the other side (``cdbp`` beside ``bn0`` and ``bn1``, 5.7 fF, and the mirror).
Plate B floats from the hold at tick 8.0 until it joins the summing node, and at tick 0.5
those bottom plates step from their code to VIN, so each conversion returned a residue
off by a charge that follows x and the code. ``adc_dc`` on the extracted core gave a DC
error of 0.58 % at tt and 0.8 of full scale, 0.44 % at -0.9 and 0.42 % at ff_cold,
against 0.016 % on the schematic. The same run with only those six coupling capacitors
removed from the extracted netlist gave 0.016 % again. Each plate-B riser now runs
between two VCM shields, which take its coupling to VCM (13.9 fF) and leave none to a
bottom plate above 0.1 fF. ``adc_dc`` then gave 0.038 % at tt and 0.8 of full scale and
0.060 % at ff_cold and -0.9. The residue bench does not see this error, because it reads
Cd before the bottom plates return to VIN.

5.5 Mid-rail switch mismatch
----------------------------
With the inverter and NAND latch, mismatch sample 15 at ss_cold gave a residue error of
6.09 mV, against 3.43 mV for the next sample. Its run was repeated with the Vth or
capacitance draws of one group of devices set to zero and every other draw kept. The
top-plate switches moved the two code-3 cycles, which have Va = 0, by 1.7 and 2.3 mV. The
bottom-plate switches moved the cycle with VIN at 0.96 and 0.84 V by 2.5 mV, and the hold
switches moved every cycle by 1.3 to 1.6 mV. No other group (comparator, drivers, reset
and plate-B switches, MIM units) moved a cycle by more than 1 mV. Time points forced every
0.05 ns through each strobe changed no cycle by more than 0.22 mV, so the time step of the
bench was not the cause.

Each of these switches passes a node near 0.9 V, where at ss_cold both of its devices sit
near threshold and its on-resistance follows its Vth draws. The input switches and the
hold switch were widened to four times the minimum (1.68 / 3.36). With the widths scaled
in the extracted netlist, that took the sample to 3.19 mV. The top-plate switch stays at
three times the minimum, because at four times the same netlist raised sample 6 at tt,
the worst there, from 2.60 to 3.17 mV. No track moved in the redrawn core, and the adder
outputs keep 0.40 and 0.51 fF to the summing nodes. With the redrawn core, the
worst of 20 samples is 2.50, 3.06, 2.92 and 2.41 mV at tt, ss_cold, ss_hot and ff_cold,
against 3.56, 6.09, 3.26 and 3.22 mV before.

6 Model bench
=============

6.1 Twenty extracted cores in one deck
--------------------------------------
The first deck for the quantizer's mismatch draws held 20 copies of the extracted core.
ngspice spent 200 s reading it and 24 s simulating it, and the reading time grew with the
square of the copies (17 s for 5, 49 s for 10), with or without the extracted wiring
capacitors. The DAC deck with 20 copies of ``mahix_int_dac`` took 5.5 minutes the same
way. The unit capacitors now come from one kit MIM device for each unit that the netlist
gives, 600 in all (0.6 s), and the offsets from 20 copies of the comparator alone (53 s).

6.2 Comparator decision memory
------------------------------
With nominal devices, every copy of the offset search ended at +8.6 mV, and a slow ramp
from -20 to +20 mV flipped the decision three times (at -7.3, +1.7 and +9.7 mV, and the
mirror on the way down). In the strobes printed around those flips, the first stage splits
the right way every time, and the latch resolves against it. The likely cause, not yet
confirmed by a run, is that ``outp`` and ``outn`` each drive one half of the output SR
latch, whose gate-drain capacitances follow its stored state, so the previous decision
loads one side more. The SAR loop tolerates this, since the residue is the charge actually
left on the top plates whatever the decisions, but the comparator should not keep it.
The latch was later put behind equal inverters, and the memory itself turned out to be
an artefact of the simulator's time points through the decision (note 8.1). With points
every 0.045 ns the former latch shows no memory above 0.02 mV.

6.3 Read time of a moving input
-------------------------------
The path fit first read the input 0.1 tick before the sampling edges, averaged over a
window. The ramp moves 6 mV a tick, so the fit took the difference as an integrator
offset of 0.5 mV a cycle. The inputs are now read at the edges themselves, and the offset
fell to 0.01 mV.

6.4 Bench files included under $ROOT
------------------------------------
signoff writes a deck's included files in place and gives the sequencer image a local
path, but ngspice fills in no ``$ROOT`` of its own. The model bench's own copy of the
``adc_dc`` deck therefore ran without its sequencer: RSTWIN never rose and no conversion
completed. The bench now writes the included bench files in place, with ``$ROOT`` filled
in, as signoff does.

6.5 Path fit with ideal DAC levels
----------------------------------
The path fit first took the ideal feedback levels. In the clean-clone CI run of commit
e83efad the planted fault that draws one DAC unit 10 % wide made the fit read an
integrator leakage of 1.007 to 1.020, and at three corners the bench stopped on its range
check, so signoff did not count the fault as caught. The fit now takes the levels that the
drawn unit sizes give. Refitted from the same records, the leakage is 0.9992 to 1.0001,
and a ``signoff sim`` of the model bench at ss_hot on a patched copy gave 52.6 dB.

6.6 Time-outs on a shared machine
---------------------------------
A first clean-clone CI run shared the machine with the two long records, up to 12
simulations on 8 cores, and all eight ``adc_dc`` runs of its first batch reached signoff's
default limit of 30 minutes. ``adc_dc`` and ``startup`` now have 60 minutes and ``model``
90. Alone on the machine, the run of e83efad took about 14 minutes for each ``adc_dc`` run.

7 Residue return
================

The figures of this section come from ``signoff sim`` runs of ``residue_return`` on the
extracted quantizer core, with the integrator and adder as schematics and nominal devices.

7.1 First residue-return bench
------------------------------
The first bench took 4 CPU minutes and fitted Va to only 3 to 4 mV. It ran 25 us at a 5 ns
step and changed the input at tick 0.25, while plate B was floating, and the drawn core
couples VIN into plate B by 0.70 fF, which moved E by 2 mV after it had been read. The
inputs now change only at ticks 4.25 and 7.75, the step is 20 ns, and the record holds 13
counted cycles, four of them with ph2 stretched by 0.6 us.

7.2 Bottom plates of the other side
-----------------------------------
With codes chosen freely, the static return still did not fit one line (errors of up to
7 mV). The bottom plates of bits 0 and 1 couple about 0.25 fF each into the other side's
plate B, and their move from the code levels to VIN at tick 0.5 adds a charge that depends
on the code and on x. The bench now holds code 4 and one bottom-plate input in every
counted cycle, so E is set by the integrator steps alone. The same term is present inside
the converter and is likely most of the path fit's remaining adder residual of 2.3 mV.

7.3 Simulator tolerance
-----------------------
At reltol 1e-3, h moved by 0.08 % against a run at 1e-4, more than the 0.05 % that the
figure must resolve. The bench runs at reltol 2e-4, at about twice the CPU time.

7.4 Output coupling in the drawn core
-------------------------------------
Before any change the bench read |1 - h| = 1.05 % at tt, of which the series settling
was 0.013 % and the adder's own 1/(A0 beta) about 0.13 %. The rest came from the drawn
core, which couples each adder output into its own summing node and plate B by 0.47 fF
(P side) and 0.58 fF (N side), about 1 % of Cd. The output is near VCM before ph2 and at
Va after it, so that charge returns E short. The smallest kit VPP capacitor (0.78 fF) now
runs from each adder output to the other side's summing node, which adds no current and
brings |1 - h| to 0.08 to 0.44 % over the four corners, with h just above 1. The trim
depends on the coupling of the drawn core, so it must be measured again whenever the core
is redrawn.

8 Comparator latch
==================

The figures of this section come from ``signoff sim`` runs of ``comparator_memory`` on the
schematic comparator with nominal devices, and from scratch decks of that bench at tt and
ff_cold.

8.1 Decisions taken between time points
---------------------------------------
The decision of the comparator depended on the simulator's time step. With points every
0.25 ns through the strobe, the nominal NOR-latch comparator showed an offset of 8.2 mV at
tt, and with 0.5 ns a memory of 4.9 mV. A ramp from -20 to +20 mV flipped the decision five
times at 0.25 ns, and once, at +0.18 mV, with points every 0.045 ns through each
decision, and runs at 0.05 and 0.025 ns agree with the latter. The regeneration takes
about 0.5 ns, so a coarse step lands the latch on whichever side the step error favours.
The memory bench now forces points every 0.045 ns through the first 8.5 ns of each trial
strobe, and the NOR latch read 0.007 to 0.016 mV over the four corners. Failure note 6.2
rests on this artefact. The model's comparator deck still takes 0.25 ns points, and there
the offset sigma of the new latch is 5.15 mV against 5.19 mV at 0.05 ns.

8.2 Pulse without width
-----------------------
The source meant to force those time points first had a pulse width of zero. It added no
points, and the run matched the coarse one exactly. It now has a width of 0.01 ns.

8.3 Stack order of the NAND latch
---------------------------------
In the first NAND latch the feedback input sat at the foot of each stack. The stack nodes
then held the decision in the wiring beside the top plates, and the residue moved by
0.28 mV with the last decision (2.10 mV against 1.77 mV at tt, nominal, extracted core).
The inverter inputs now sit at the foot, so both stack nodes are at VSSA in every reset,
and the residue is 1.86 mV.

8.4 Fault patches on an uncommitted tree
----------------------------------------
Regenerating the fault patches with ``git apply`` and ``git checkout`` on a tree with
uncommitted layout edits wiped those edits. The layout is now committed before the
patches are written.

9 Run time
==========

The figures of this section come from scratch copies of the ``adc_dc``, ``startup`` and
path decks at tt on a machine shared with other simulations. Those of notes 9.5 to 9.9
come from the decks of commit 71f9d81 and of the ``adc_dc`` change that followed it, with
the default ngspice build, and from model bench runs at the corners that they name.
Notes 9.11 to 9.13 come from the residue, residue-return and loop benches of commit
71f9d81 with the default build, at the corners that they name.

9.1 Clock from XSPICE gates
---------------------------
A ring of XSPICE NOR gates was tried in place of the PULSE clock, to remove its corner
breakpoints. It first oscillated during the operating point, because its enable bridge
sees 0 V in the first DC iterations, and with the enable inverted the Icarus side then
reported a time reversal, because digital events not tied to analog breakpoints are
processed ahead of analog steps that are later rejected. The analog clock was kept.

9.2 Settings that do not move the step
--------------------------------------
``trtol`` of 14 and 20, set as an option or in ``.control``, changed no time point and no
iteration, because the step near each control edge is held by the charge tolerance. A
``chgtol`` of 3e-14 meets the run-time ceiling of ``adc_dc`` but moves ``power_uw`` by
0.12 %, and ``bypass`` biases the static currents (VCM current 8 % low), so neither was
used in the converter runs then. Judged against a tenth of each row's margin, a power move
of that size is far inside the 2.7 uW allowed, and ``adc_dc`` now runs at 1e-13 (note
9.8). A ``chgtol`` of 1e-13 changed three codes of a whole
conversion where a 10 us window had shown equal codes, so code equality is checked over
whole runs only.

9.3 Path record with a longer step
----------------------------------
A maximum step of 20 ns in place of 5 ns took 13 % of the points off the path record, but
the quantizer fit's residual rose from 0.42 to 0.58 mV and e0 from 0.46 to 0.62 mV. The
path record keeps 5 ns, and runs at a charge tolerance of 3e-14, which moves every
path-fit parameter by less than a fifth of its standard error.

9.4 Path record not repeatable
------------------------------
Two identical path decks gave operating points 1.6 mV apart on the integrator outputs at
time 0, so k and gamma differ by up to 3e-4 from run to run. Two ``adc_dc`` runs of one
deck gave equal records. The cause has not been found. At commit 71f9d81 the model bench
gave equal path parameters in two runs at each corner and in six runs with ``vin_fs``.

9.5 Options changed between stop and resume
--------------------------------------------
A looser tolerance was meant for the conversion that only presets the ``adc_dc`` bench,
set by ``option`` in ``.control`` after a ``stop`` and before ``resume``. In a scratch
deck (an RC stage and a MOS on a 100 ns pulse, 10 us) the run took 11 710 time points at
the default ``chgtol`` and 11 208 with ``chgtol=1e-11`` from the start. Stopped at 5 us and
resumed after ``option chgtol=1e-11``, it took 11 714 points, exactly as many as a resume
without the change, and the reverse change (loose before the stop, default after) ran
loose to the end. ngspice 45 keeps the options with which the transient began, so the
bench runs one setting throughout.

9.6 Longer maximum step in the DC bench
---------------------------------------
With a maximum step of 60 ns in place of 20 ns, the ``adc_dc`` run at tt and 0.8 of full
scale (first conversion cut after four decisions, ``chgtol=1e-13`` and bypass) took 16 864
time points against 16 963, with equal codes. The step between edges is already held by
the truncation error, so the setting was dropped.

9.7 Device bypass not repeatable
--------------------------------
With ``bypass=1`` (and ``chgtol=1e-13``) two runs of one ``adc_dc`` deck at tt and 0.8 of
full scale, first conversion cut after two decisions, differed from the operating point
on: the VDDA current at time 0 was -58.2853268 uA in one and -58.2853267 uA in the other,
and power_uw read 63.406 and 63.364. Without bypass, runs of one deck give equal records.
Bypass is not used, although it takes about a tenth off the time of each point.

9.8 Looser tolerances that moved a DC value
-------------------------------------------
A charge tolerance of 2e-13 in the ``adc_dc`` deck, and 1e-13 with ``reltol=2e-3`` and
bypass, ran the conversion at tt and -0.9 of full scale in 14 425 and 14 390 time points
against 16 117 at 1e-13 alone. Both moved its decimated value from -404.9513 to
-404.4643 mV (dc_error_pct 0.00541 to 0.05952), the second in three runs alike. The deck
keeps 1e-13, at which the nine runs of the rows keep every decimated value.

9.9 Path record at a looser charge tolerance
--------------------------------------------
At ``chgtol=1e-13`` the path record of the model bench took 18 % fewer time points, but the
fitted input compression b3 went from -0.88e-3 to +0.09e-3 at tt and from -4.24e-3 to
-3.25e-3 at ff_cold, and the model's median SNDR at OSR 128 and ff_cold from 72.90 to
74.30 dB, more than a tenth of its margin of 10.9 dB. At 5e-14 the record took 8 % fewer
points and moved that SNDR by 0.29 dB. A maximum step of 10 ns in place of 5 ns took 12 %
of the points off, but at ss_cold the fitted h went from 0.990 to 0.969 and g from 0.956
to 0.964. The record stays at 3e-14 and 5 ns.

9.10 Clock from a digital source
--------------------------------
The idle clock edges of a cycle (ticks 1.0 to 3.5, where no control line moves) cost about
13 time points each for the corners of the PULSE clock, 16 % of the points of an
``adc_dc`` run. With the clock given to the sequencer by an XSPICE ``d_source`` at the same
instants as the bridged PULSE (1.5 ns after each PULSE corner), the run at tt and 0.8 of
full scale took 11 839 points against 16 137 and kept its decimated value. But d_cosim
reported three to five times a run that XSPICE time was behind the co-simulator's, that
is, Icarus had taken a clock edge at a time that the analog solver then stepped back
from, and power_uw moved from 63.425 to 63.840. Events that no analog breakpoint holds in
place are the hazard of note 9.1, so the PULSE clock stays.

9.11 Simulator settings in the residue bench
--------------------------------------------
Scratch copies of the quantizer_residue deck of commit 71f9d81, with all 16 cycles, were
run for the worst mismatch draw of each corner with the fast build. A charge tolerance of 1e-13 saved about
a tenth of the run, but moved unit_cap_dev_pct of single draws by up to 0.19 % (0.114 to
0.277 % at tt, draw 6, where the row's sigma over 20 draws is 0.055 %) and
residue_error_mv by up to 0.16 mV. A ``trtol`` of 14 saved 8 % and moved
residue_error_mv by up to 0.19 mV (2.92 to 3.11 mV at ss_hot). Gear integration took
20 % longer. A maximum step of 20 ns in place of 10 ns saved nothing, because the time
points sit in the strobes, about 70 after each one, where the latch regenerates. None of
them is used. Dropping the seven cycles that lie 2 mV from a threshold halved the run and
left every figure of the 80 draws equal, but those cycles hold the largest residues and
choose codes that the planted bit-1 fault otherwise leaves unchosen, so all 16 cycles stay.

9.12 Charge tolerance and bypass in the residue-return bench
------------------------------------------------------------
A charge tolerance of 1e-13 took 30 % off the residue_return bench of commit 71f9d81
(fast build, four corners), but moved return_error_pct at ss_cold from 0.3835 to
0.4224 %, three times a tenth of that corner's margin (0.012 %). ``bypass=1`` moved it to 0.3695 % and saved nothing. On top of
the settings now used, a maximum step of 40 ns and a reltol of 3e-4 each saved nothing
and moved return_error_pct by up to 0.012 % against the first run, and without reset
cycles the bench read 0.19 % at ss_cold and could not be read at tt and ff_cold. The
bench runs at a charge tolerance of 3e-14 with one reset cycle, which moved
return_error_pct by at most 0.0044 %.

9.13 Hold trims by bisection
----------------------------
In ota_add_loop every point of the DC sweeps that trim the frozen holds falls back to gmin
stepping, and those sweeps took 8 of the 13 s of the run at ss_cold (commit 71f9d81, fast
build). A bisection with single operating points, five halvings a trim, took 4.7 s for
the trims, no less than sweeps of 11 points, because each new hold value costs as much as
a sweep point, and op_diff_mv rose from 0.14 to 0.78 mV against the post's limit of 1 mV.
Two sweeps a trim in place of three raised op_diff_mv to 0.63 mV at ss_hot. The trims now
use three sweeps of 11 points, each spanning the step of the sweep before, and the adder
bench cuts short the Newton attempts ahead of gmin stepping (``itl2=10``, ``noopiter``).
In ota_int_loop, whose DC points converge, the same options took the run from 3.6 to 6.9 s
at ss_cold, so it runs without them.

9.14 Analysis time is elapsed time
----------------------------------
Every deck prints ngspice's "Total analysis time" through ``rusage time``, and the first
table of README section 7 gave those counts as CPU minutes. Two runs of one small deck on
one core printed 4.5 s each against 1.7 s of user time from ``/usr/bin/time``, so the
count is the elapsed time of the analysis. In the clean-clone run of 0cc7db1 the counts
added up to 72.3 minutes against 70.9 CPU minutes for the whole of CI. The README now
gives them as elapsed times, an upper bound on each run's CPU time, and takes CPU minutes
only from ``/usr/bin/time`` around ``.ci/run`` and from a control group's count.

10 Sine record
==============

10.1 Third harmonic of the input sampling
-----------------------------------------
The transistor sine record of the review (finding E6) showed a third harmonic of
-80.3 dBc at OSR 128 that the model, then at -100.2 dBc, did not carry. Scratch records of
the whole converter at tt on a sine of 0.4 V and 16.2 kHz over 128 counted cycles (path
deck, extracted core, nominal devices) were fitted with the integrator relation and one
extra term at a time. Only a term in x^3 was significant: b3 = -1.23e-3 V^-2 a cycle
(standard error 0.07e-3) at reltol 1e-3 and -1.51e-3 at reltol 1e-4, which took the
residual from 53 to 30 uV rms. Terms in Vi^2, Vi^3, the step x - D, the time since reset
and x^2 dx/dt were not significant, so the compression lies in the sampling of the input
and not in the OTA. It reaches the output as (b3/b) x^3, about -84 dBc for a -1 dBFS sine,
and the OSR 128 DC record's residuals of up to 40 uV about its line have the same shape.
A quarter-size top-plate switch and a four-times-wider input switch each moved the fitted
b3, which points at the charge that the top-plate switch leaves through the input
switch's signal-dependent resistance, but that mechanism has not been confirmed. The
circuit is unchanged. The path fit then carried b3 from the model bench's own path record
(-1.0e-3 at tt, from 16 cycles). The model now takes b3 and b5 from the integrator alone
(notes 10.2 to 10.4).

The notes below come from scratch copies of ``benches/model_sampling.sp`` run through
the model bench's own functions with the header, netlist and start-up file of a
``signoff sim`` run of the model bench, from the path records of such runs, all with
nominal devices and the fast ngspice build, and from the OSR 128 sine records of
``doc/records.rst``, section 4.

10.2 Input read behind the source resistors
-------------------------------------------
The first fit of the sampling bench took the input as read across VINP and VINN at the
sampling instant, as the path fit does. After each switching kick these nodes ring from one
time point to the next (a trapezoidal-rule artefact), and the reading at tick 7.5 was up to
0.25 mV away from the source, which the sampled charge does not follow. At tt and the
default tolerance the fit gave b3 = +0.02e-3 with a residual of 117 uV rms, against
-1.27e-3 and 13 uV with the value of the source. The bench now fits against the source,
which is also what the model converts. The path fit still reads the nodes, and its tt
record gave -0.88e-3 read and -1.18e-3 against the ramp's source value.

10.3 Feedback levels held at their drawn values
-----------------------------------------------
With the feedback DAC held at its drawn levels, as in the path fit, the sampling bench
read b3 = -2.6e-3 to -3.5e-3 at ff_cold with a residual of 30 to 36 uV, and the path fit
read -4.2e-3 there, which set the model's ff_cold SNDR. The residuals followed the code:
at ff_cold the feedback levels are about 4.7e-4 larger than the input gain makes them,
about 120 uV for each level step, and a single gain for both reads that difference as
compression. With a level fitted for each code, the same record gives b3 = -0.16e-3 and
1.6 uV. The ff_cold sine record shows a third harmonic of -91.7 dBc, which b3 = -4.2e-3
puts at -74.2 dBc in the model. A feedback gain apart from the input gain only moves the
converter's gain, so the model does not carry it, and the bench prints it.

10.4 Compression as a cube alone
--------------------------------
With a level for each code and b3 alone, the sampling bench left 7.8 uV rms at tt, and b3
depended on the inputs: -1.05e-3 on 16 inputs alternately from either end of the range,
-1.59e-3 on 8 inputs held for six cycles each under the codes of the second-order loop.
With b3 = -1.05e-3 the model gave -86.2 dBc at tt against -80.3 dBc on transistors. A
term in x^5 took the residual to 2.9 and 2.5 uV on the two input sets, where each of the
terms in Vi^2, Vi^3, x^2, x Vi, (x - D)^2, (x - D)^3, (x - D)|x - D| and x (x - D), tried
in its place, left 7.1 uV or more. The model now carries b5 x^5 beside b3 x^3. The third
harmonic that the two terms give a -1 dBFS sine, (b3 A^3/4 + 5 b5 A^5/16) / (b A), is
listed below against the deck's relative tolerance, with the residual of the fit.

.. list-table::
   :header-rows: 1

   * - reltol
     - tt (dBc)
     - tt residual (uV)
     - ff_cold (dBc)
     - ff_cold residual (uV)
   * - 1e-3
     - -80.5
     - 4.3
     - -92.6
     - 4.3
   * - 1e-4
     - -80.2
     - 2.9
     - -114.7
     - 1.4
   * - 1e-5
     - -80.0
     - 3.0
     - -117.4
     - 0.4

The deck runs at 1e-4, because the default leaves an ff_cold harmonic near the record's own
that comes from the tolerance. A swing of +-0.6 V was not kept: with drawn levels and b3
alone, b3 fell from -1.38e-3 at +-0.45 V to -1.02e-3 and the residual rose from 10 to
21 uV, so the wider swing fits a shape that the converter never meets.

10.5 Feedback gain in the path fit
----------------------------------
The path fit holds the sampling bench's b3 and b5 but keeps the feedback DAC at its drawn
levels. Scaled instead by the feedback gain that the sampling bench prints (-2.0e-4 at tt,
+4.7e-4 at ff_cold), with the model's DAC scaled alike, the integrator residual of the path
fit fell from 61 to 30 uV at tt and from 97 to 12 uV at ff_cold, and a at ff_cold fell from
1.00026 to 0.99984. The model's third harmonic on the records moved from -79.8 to -80.7
dBc at tt and from -91.1 to -105.0 dBc at ff_cold, against -80.3 and -91.7 dBc on
transistors, and the amplitude at ff_cold came to 0.1 mV from the transistors' in place
of 0.3 mV. The model stays with the drawn levels, which meets the records at both corners,
but its ff_cold harmonic is within the resolution of the record only (``doc/records.rst``,
section 4.3), and a at ff_cold above 1 shows that the path fit takes up the feedback gain
in a and b. The runs of commit 9ab5c89 at tt and ff_cold gave these figures, refitted from
their own records.

10.6 Record stamps and the GDS header time
------------------------------------------
``make records-sine128`` stamps the files that its runs read and checks the stamp before
it writes a table. Every records target rebuilds the quantizer core, and gdstk wrote the
time of writing into the GDS header, so the stamp of the tt record no longer matched
after a rebuild although the layout was the same. The tables of both corners were written
with ``--source`` after the header times were shown to be the only difference.
``layout/mahix_quantizer.py`` now writes a fixed header time, and two builds give equal
files.
