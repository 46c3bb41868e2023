MAHIX residue return of the adder at the top-plate opening
* ==============================================================================
* residue_return.sp  integrator, adder and core under chosen codes
* ==============================================================================
* The codes, the thermometer code and the input of every cycle come from the
* stimulus file, so that the held residue and the integrator step are set apart.
* Cycles that hold Vi also stretch ph2, which gives the static return.

.include $ROOT/analog/mahix_integrator.sp
.include $ROOT/analog/mahix_adder.sp
.include $ROOT/analog/mahix_adc.sp
.include $ROOT/benches/residue_return_stimulus.sp

.param vcm = 0.9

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
* Input
* ------------------------------------------------------------------------------
BVINP vinp_s 0 V = {vcm} + v(x_s)/2
BVINN vinn_s 0 V = {vcm} - v(x_s)/2
RVINP vinp_s vinp 1k
RVINN vinn_s vinn 1k

* ------------------------------------------------------------------------------
* Converter without its sequencer
* ------------------------------------------------------------------------------
XDUT vinp vinn vrefp vrefn vcm ibias cmp p1 p1e p2 p2e rsti cmrst
+ dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0 dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0
+ c2vi c2vcm arst topen cdvg cdvcm cdrst samp qp2 qp1 qp0 qn2 qn1 qn0 strobe vdda vssa mahix_adc

* sequencer input
XCL   cmp vssa sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* reltol 1e-3 moves h by 0.08 % against 1e-4, more than the 0.05 % that the
* figure must resolve. A charge tolerance of 3e-14 saves about an eighth of the
* run, and with the single reset cycle it moved return_error_pct by at most
* 0.0044 % over the four corners. 1e-13 moved it by 0.039 % at ss_cold.
.option chgtol=3e-14

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
option reltol=2e-4
save v(topen) v(p1) v(xdut.xq.topp) v(xdut.xq.topn) v(xdut.xq.cdbp) v(xdut.xq.cdbn)
+ v(xdut.ioutp) v(xdut.ioutn)
tran 20n $&t_end
wrdata residue_return.dat v(topen) v(p1) v(xdut.xq.topp) v(xdut.xq.topn) v(xdut.xq.cdbp)
+ v(xdut.xq.cdbn) v(xdut.ioutp) v(xdut.ioutn)
rusage time
.endc

.end
