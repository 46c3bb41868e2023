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
* The first conversion takes the opposite full scale, so the second one starts
* from the worst leftover state.
.param tick      = {1 / 8.32e6}
.param vcm       = 0.9
.param x_second  = {vin_fs * 0.45}
.param x_first   = {-sgn(vin_fs) * 0.45}
.param t_run     = 0.3u
.param osr_level = 0

.include $ROOT/benches/adc_stimulus.sp
.include $ROOT/benches/adc_channel.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Two OSR 32 conversions of 34 cycles after the reset, and three ticks more so
* that the last decision is sampled.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdda) v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 20n 66.4u
wrdata adc_dc.txt v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm) v(vdda)
.endc

.end
