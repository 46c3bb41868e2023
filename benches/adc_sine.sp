MAHIX converter sine record bench
* ==============================================================================
* adc_sine.sp  one conversion of a record of a coherent sine
* ==============================================================================

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
* osr and place come from the record's rows. Every conversion starts from
* reset, so conversion number place of a record of consecutive conversions is
* simulated on its own, with the sine advanced by place conversion periods.
.param tick      = {1 / 8.32e6}
.param vcm       = 0.9
.param t_run     = 0.3u
.param t_cut         = 1
.param osr_level = {osr > 64 ? vdd : 0}

.param record_length = 32
.param record_bin    = 1
.param amplitude     = {0.45 * pwr(10, -1 / 20)}
.param period        = {(osr + 2) * 8 * tick}
.param frequency     = {record_bin / (record_length * period)}
.csparam t_stop      = {t_run + (osr + 2) * 8 * tick + 0.75u}

.include $ROOT/benches/adc_stimulus.sp

* ------------------------------------------------------------------------------
* Input channel
* ------------------------------------------------------------------------------
* xsig is the differential input before the source resistors, which the post
* reads at the sampling instants.
BXSIG xsig   0 V = {amplitude} * sin(2 * pi * {frequency} * (time - {t_run} + {place} * {period}))
BVINP vinp_s 0 V = {vcm} + v(xsig) / 2
BVINN vinn_s 0 V = {vcm} - v(xsig) / 2
RVINP vinp_s vinp 1k
RVINN vinn_s vinn 1k

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdda) v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) v(xsig)
+ i(vdda) i(vrefp) i(vrefn) i(vcm)
tran 20n $&t_stop
wrdata adc_sine.txt v(p1) v(code2) v(code1) v(code0) v(frame) v(rstwin_a) v(xsig)
+ i(vdda) i(vrefp) i(vrefn) i(vcm) v(vdda)
.endc

.end
