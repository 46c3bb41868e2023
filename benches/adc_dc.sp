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
.param first_decisions = 2
.param t_cut           = {(first_decisions + 1.5) * 8 * tick + t_run + 2 * tick}
.param t_stop          = {(first_decisions + 36) * 8 * tick + t_run + 5 * tick}

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VDDA  vdda  0 {vdd}
VSSA  vssa  0 0

VREFP refp_s 0 1.35
VREFN refn_s 0 0.45
VCM   vcm_s  0 {vcm}
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50

IBIAS vdda ibias 100n

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
* The bench wrapper ends the first conversion at the counted cycle in which
* CUT rises. It leaves the judged conversion to the sequencer alone.
VCLK clk  0 PULSE(0 {vdd} {tick / 2} 1n 1n {tick / 2 - 1n} {tick})
VRST rstn 0 PWL(0 0 {t_run} 0 {t_run + 1n} {vdd})
VOSR osr  0 0
VCUT cut  0 PWL(0 0 {t_cut} 0 {t_cut + 1n} {vdd})

AIN [clk rstn osr cmp cut] [clk_d rstn_d osr_d cmp_d cut_d] in_bridge
.model in_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2})

ASEQ [clk_d rstn_d osr_d cmp_d cut_d]
+ [p1_d p1e_d p2_d p2e_d rsti_d cmrst_d c2vi_d c2vcm_d arst_d topen_d cdvg_d cdvcm_d cdrst_d samp_d
+  qp2_d qp1_d qp0_d qn2_d qn1_d qn0_d strobe_d code2_d code1_d code0_d frame_d rstwin
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mahix_seq_cut_cosim.vvp"]

AOUT
+ [p1_d p1e_d p2_d p2e_d rsti_d cmrst_d c2vi_d c2vcm_d arst_d topen_d cdvg_d cdvcm_d cdrst_d samp_d
+  qp2_d qp1_d qp0_d qn2_d qn1_d qn0_d strobe_d code2_d code1_d code0_d frame_d rstwin
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ [p1 p1e p2 p2e rsti cmrst c2vi c2vcm arst topen cdvg cdvcm cdrst samp
+  qp2 qp1 qp0 qn2 qn1 qn0 strobe code2 code1 code0 frame rstwin_a
+  dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0]
+ out_bridge
.model out_bridge dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* ------------------------------------------------------------------------------
* Converter and input
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn vcm ibias cmp p1 p1e p2 p2e rsti cmrst
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c2vi c2vcm arst topen cdvg cdvcm cdrst samp qp2 qp1 qp0 qn2 qn1 qn0 strobe vdda vssa mahix_adc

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
