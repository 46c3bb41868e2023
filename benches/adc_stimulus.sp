* ==============================================================================
* adc_stimulus.sp  sources, sequencer and converter of the conversion benches
* ==============================================================================
* Expects tick, vcm, t_run, osr_level and t_cut from the deck, and the input channel
* (vinp_s, vinn_s) from adc_channel.sp or the deck's own sources.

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
VCLK clk  0 PULSE(0 {vdd} {tick / 2} 1n 1n {tick / 2 - 1n} {tick})
VRST rstn 0 PWL(0 0 {t_run} 0 {t_run + 1n} {vdd})
VOSR osr  0 {osr_level}
VCUT cut  0 PWL(0 0 {t_cut} 0 {t_cut + 1n} {vdd})

* The bench wrapper ends a conversion at the counted cycle in which cut rises,
* through the sequencer's own reset. A t_cut past the run never cuts.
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
* Converter
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn vcm ibias cmp p1 p1e p2 p2e rsti cmrst
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c2vi c2vcm arst topen cdvg cdvcm cdrst samp qp2 qp1 qp0 qn2 qn1 qn0 strobe vdda vssa mahix_adc
