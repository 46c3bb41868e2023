MAHIX integrator input sampling on DC inputs for the model
* ==============================================================================
* model_sampling.sp  integrator alone on a staircase of DC inputs
* ==============================================================================
* The integrator runs without the rest of the converter, on a new DC input in
* every cycle. The model bench writes the input and the feedback code of each
* cycle into model_sampling_stimulus.sp, choosing the codes so that Vi stays
* within one level step, and fits the integrator relation to Vi at the end of
* every cycle. Inputs and edges are those of the converter: the same 1 kOhm
* source resistors, the same tick and the same 1 ns control edges.

.include $ROOT/analog/mahix_integrator.sp

.param tick  = {1 / 8.32e6}
.param cycle = {8 * tick}
.param edge  = 1n
.param vcm   = 0.9

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
VDDA   vdda 0 {vdd}
IBIAS  vdda ibias 100n
XBIAS  ibias vbn vbnc vbp vbpc vdda 0 mahix_bias

VREFP  refp_s 0 1.35
VREFN  refn_s 0 0.45
VCM    vcm_s  0 {vcm}
RREFP  refp_s vrefp 50
RREFN  refn_s vrefn 50
RVCM   vcm_s  vcm   50

* ------------------------------------------------------------------------------
* Input and feedback code of each cycle
* ------------------------------------------------------------------------------
* x changes at tick 1.0, while the units sit on the references, and is
* sampled in the ph1 that follows. The DAC lines of that sample's code pulse
* in the next ph2.
.include model_sampling_stimulus.sp

BVINP  vinp_s 0 V = {vcm} + v(x) / 2
BVINN  vinn_s 0 V = {vcm} - v(x) / 2
RVINP  vinp_s vinp 1k
RVINN  vinn_s vinn 1k

* ------------------------------------------------------------------------------
* Phases, two reset cycles
* ------------------------------------------------------------------------------
VP1    p1    0 PULSE(0 {vdd} {4.5 * tick} {edge} {edge} {3.5 * tick - edge} {cycle})
VP1E   p1e   0 PULSE(0 {vdd} {4.5 * tick} {edge} {edge} {3 * tick - edge} {cycle})
VP2    p2    0 PULSE(0 {vdd} {0.5 * tick} {edge} {edge} {3.5 * tick - edge} {cycle})
VP2E   p2e   0 PULSE(0 {vdd} {0.5 * tick} {edge} {edge} {3 * tick - edge} {cycle})
VRSTI  rsti  0 PWL(0 {vdd} {2 * cycle} {vdd} {2 * cycle + edge} 0)
VCMRST cmrst 0 PWL(0 {vdd} {2 * cycle} {vdd} {2 * cycle + edge} 0)

* ------------------------------------------------------------------------------
* Integrator
* ------------------------------------------------------------------------------
XINT   vinp vinn vrefp vrefn vcm outp outn vbn vbnc vbp vbpc p1 p1e p2 p2e rsti cmrst
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ vdda 0 mahix_integrator

* ------------------------------------------------------------------------------
* Load: the adder's C2 input plates, its summing node taken at VCM
* ------------------------------------------------------------------------------
XDC2V  p2 c2ve c2vb vdda 0 mahix_drv
XDC2C  p1 c2ce c2cb vdda 0 mahix_drv
XS2VP  outp c2p c2ve c2vb vdda 0 mahix_tgate
XS2VN  outn c2n c2ve c2vb vdda 0 mahix_tgate
XS2CP  vcm  c2p c2ce c2cb vdda 0 mahix_tgate
XS2CN  vcm  c2n c2ce c2cb vdda 0 mahix_tgate
XC2P   vcm c2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2N   vcm c2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.option reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(p1) v(vinp) v(vinn) v(outp) v(outn)
tran 5n $&t_stop
wrdata model_sampling.txt v(p1) v(vinp) v(vinn) v(outp) v(outn)
rusage time
.endc

.end
