MAHIX signal path for the model: integrator, adder and quantizer in their phases
* ==============================================================================
* model_path.sp  one short conversion of a ramp, every stage recorded
* ==============================================================================
* The whole converter runs with its sequencer on a slow ramp, so the codes move
* through most levels and Vi swings both ways. The model bench reads Vi, Va on
* the top plates and the residue on Cd at the read points of every cycle.

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp

.param tick  = {1 / 8.32e6}
.param vcm   = 0.9
.param t_run = 0.3u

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
* Input: -0.4 V to +0.4 V over the 16 counted cycles
* ------------------------------------------------------------------------------
VX    x_s 0 PWL(0 -0.4 {t_run + 3 * 8 * tick} -0.4 {t_run + 19 * 8 * tick} 0.4)
BVINP vinp_s 0 V = {vcm} + v(x_s)/2
BVINN vinn_s 0 V = {vcm} - v(x_s)/2
RVINP vinp_s vinp 1k
RVINN vinn_s vinn 1k

* ------------------------------------------------------------------------------
* Sequencer
* ------------------------------------------------------------------------------
VCLK clk  0 PULSE(0 {vdd} {tick / 2} 1n 1n {tick / 2 - 1n} {tick})
VRST rstn 0 PWL(0 0 {t_run} 0 {t_run + 1n} {vdd})
VOSR osr  0 0

AIN [clk rstn osr cmp] [clk_d rstn_d osr_d cmp_d] in_bridge
.model in_bridge adc_bridge(in_low={vdd / 2} in_high={vdd / 2})

ASEQ [clk_d rstn_d osr_d cmp_d]
+ [p1_d p1e_d p2_d p2e_d rsti_d cmrst_d c2vi_d c2vcm_d arst_d topen_d cdvg_d cdvcm_d cdrst_d samp_d
+  qp2_d qp1_d qp0_d qn2_d qn1_d qn0_d strobe_d code2_d code1_d code0_d frame_d rstwin
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mahix_seq_cosim.vvp"]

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
* Converter
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn vcm ibias cmp p1 p1e p2 p2e rsti cmrst
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c2vi c2vcm arst topen cdvg cdvcm cdrst samp qp2 qp1 qp0 qn2 qn1 qn0 strobe vdda vssa mahix_adc

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Reset, the first counted cycle and 16 more, and a tick to read the last residue.
* A charge tolerance of 3e-14 C saves a sixth of the time points and leaves every
* path-fit parameter within a fifth of its standard error.
.option chgtol=3e-14
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(vdda) v(p1) v(p1e) v(p2e) v(samp) v(code2) v(code1) v(code0) v(frame) v(rstwin_a)
+ v(vinp) v(vinn) v(vrefp) v(vrefn) v(xdut.ioutp) v(xdut.ioutn)
+ v(xdut.xq.topp) v(xdut.xq.topn) v(xdut.xq.cdbp) v(xdut.xq.cdbn)
tran 5n 18.5u
wrdata model_path.txt v(p1) v(p1e) v(p2e) v(samp) v(code2) v(code1) v(code0) v(frame) v(rstwin_a)
+ v(vinp) v(vinn) v(vrefp) v(vrefn) v(xdut.ioutp) v(xdut.ioutn)
+ v(xdut.xq.topp) v(xdut.xq.topn) v(xdut.xq.cdbp) v(xdut.xq.cdbn) v(vdda)
rusage time
.endc

.end
