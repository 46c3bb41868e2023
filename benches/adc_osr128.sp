MAHIX converter OSR 128 DC bench
* ==============================================================================
* adc_osr128.sp  one OSR 128 conversion of a DC input
* ==============================================================================

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* The sequencer reads the OSR pin when reset starts, so the pin is high from
* time 0. Both halves of the input channel hold the same input.
.param tick      = {1 / 8.32e6}
.param vcm       = 0.9
.param x_second  = {vin_fs * 0.45}
.param x_first   = {vin_fs * 0.45}
.param t_run     = 0.3u
.param t_cut         = 1
.param osr_level = {vdd}

.include $ROOT/benches/adc_stimulus.sp
.include $ROOT/benches/adc_channel.sp

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* One conversion of 130 cycles after the reset, up to the rise of RSTWIN that
* closes it and a few ticks more.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdda) v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 20n 126.4u
wrdata adc_osr128.txt v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) i(vdda) i(vrefp) i(vrefn) i(vcm) v(vdda)
.endc

.end
