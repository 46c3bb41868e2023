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
the one block, with the same kit models.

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
Fix, not yet made because it changes the drawn core: buffer ``outp`` and ``outn`` with
equal inverters ahead of the SR latch, then run the same ramp again.
Until then the model takes the threshold that the search finds, memory included
(sigma 6.7 mV over 20 draws at tt), and the item stands in ``signoff/pending``.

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
