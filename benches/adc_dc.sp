MAHIX converter DC bench
* ==============================================================================
* adc_dc.sp  DC error and power of one OSR 32 conversion
* ==============================================================================

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* A conversion of the opposite full scale comes first, so the judged one starts
* from the state that such a conversion leaves. The two reset cycles clear the
* integrator, the adder, Cd and the SAR register and preset both CMFBs. What
* crosses them is the last code, held through the first counted cycle, the
* comparator's last decision and the bias, which settles within a few cycles.
* The first conversion therefore ends after first_decisions counted cycles,
* through the sequencer's own reset (32 runs it whole).
.param tick            = {1 / 8.32e6}
.param vcm             = 0.9
.param x_second        = {vin_fs * 0.45}
.param x_first         = {-sgn(vin_fs) * 0.45}
.param t_run           = 0.3u
.param osr_level       = 0
.param first_decisions = 2
.param t_cut           = {(first_decisions + 1.5) * 8 * tick + t_run + 2 * tick}
.param t_stop          = {(first_decisions + 36) * 8 * tick + t_run + 5 * tick}

.include $ROOT/benches/adc_stimulus.sp
.include $ROOT/benches/adc_channel.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Both conversions, each of two reset cycles and its counted cycles, and three
* ticks more so that the last decision is sampled. A charge tolerance of
* 1e-13 C takes 37 % of the time points off the default and keeps every
* decimated value of the rows' nine runs. The whole run takes one setting,
* because ngspice does not apply an option changed at a stop when the run
* resumes, and device bypass is left off, because it makes two runs of one
* deck differ.
.option chgtol=1e-13
.tran 20n {t_stop}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdda) v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm)
run
wrdata adc_dc.txt v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm) v(vdda)
rusage time
.endc

.end
