MAHIX converter start-up bench
* ==============================================================================
* startup.sp  supply ramp with reset held, then clocked settling
* ==============================================================================

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp

* ------------------------------------------------------------------------------
* Conditions
* ------------------------------------------------------------------------------
.param tick    = {1 / 8.32e6}
.param t_ramp  = 5u
.param t_run   = 5.5u

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
* References, common mode and input come up with VDDA, as they would from a
* system supply, so no pin is driven above an unpowered well.
VDDA  vdda  0 PWL(0 0 {t_ramp} {vdd})
VSSA  vssa  0 0

VREFP refp_s 0 PWL(0 0 {t_ramp} 1.35)
VREFN refn_s 0 PWL(0 0 {t_ramp} 0.45)
VCM   vcm_s  0 PWL(0 0 {t_ramp} 0.9)
RREFP refp_s vrefp 50
RREFN refn_s vrefn 50
RVCM  vcm_s  vcm   50

IBIAS vdda ibias 100n

* ------------------------------------------------------------------------------
* Input at mid-scale
* ------------------------------------------------------------------------------
RVINP vcm_s vinp 1k
RVINN vcm_s vinn 1k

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
+  qp2_d qp1_d qp0_d qn2_d qn1_d qn0_d strobe_d code2_d code1_d code0_d frame_d rstwin_d
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/mahix_seq_cosim.vvp"]

AOUT
+ [p1_d p1e_d p2_d p2e_d rsti_d cmrst_d c2vi_d c2vcm_d arst_d topen_d cdvg_d cdvcm_d cdrst_d samp_d
+  qp2_d qp1_d qp0_d qn2_d qn1_d qn0_d strobe_d
+  dacp6_d dacp5_d dacp4_d dacp3_d dacp2_d dacp1_d dacp0_d dacn6_d dacn5_d dacn4_d dacn3_d dacn2_d dacn1_d dacn0_d]
+ [p1 p1e p2 p2e rsti cmrst c2vi c2vcm arst topen cdvg cdvcm cdrst samp
+  qp2 qp1 qp0 qn2 qn1 qn0 strobe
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
* The charge tolerance is ten times the default. At every corner it moved
* cm_offset_mv by at most 0.29 mV and no other figure by more than 0.001, and
* took a third off the stock build's run time.
.option chgtol=1e-13

* Bias branch currents: VBP, VBPC, VBN and VBNC diodes
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(p1) v(vcm) v(xdut.ioutp) v(xdut.ioutn) v(xdut.aoutp) v(xdut.aoutn)
+ @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
* The state repeats every four cycles from about 12 us at every corner, and the
* post judges the four cycles up to 15 us.
tran 20n 15.1u
wrdata startup.txt v(p1) v(vcm) v(xdut.ioutp) v(xdut.ioutn) v(xdut.aoutp) v(xdut.aoutn)
+ @m.xdut.xbias.xmn1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias.xmn2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8[id]
rusage time
.endc

.end
