MAHIX OTA noise in the integrating phase for the model
* ==============================================================================
* model_noise.sp  output noise of both OTAs in their ph2 feedback networks
* ==============================================================================
* Each OTA sits in its ph2 network of kit capacitors: the integrator with 7 Cu
* in and CI = 8 Cu in feedback, loaded by C2, and the adder with C2 in and Cd in
* feedback, loaded by the SAR top plates. The switches are left out, so only
* the OTA and its bias make noise, and their thermal noise is counted apart as
* kT/C. A source in series with one input of each OTA refers the output noise
* to it. The CMFB control nodes follow the settled CMFB relation, and 100 MOhm
* noiseless resistors give the summing nodes their DC level.

* ------------------------------------------------------------------------------
* Supplies and bias
* ------------------------------------------------------------------------------
Vdd    vdda  0 {vdd}
Iref   vdda  ibias 100n
Xbias  ibias vbn vbnc vbp vbpc vdda 0 mahix_bias
Vcm    vcm   0 0.9
Vp1    p1    0 {vdd}
Vp2    p2    0 0
Vcmrst cmrst 0 0

* ------------------------------------------------------------------------------
* Integrator OTA, ph2 network
* ------------------------------------------------------------------------------
XCSP   isp vcm  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=7
XCSN   isn vcm  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=7
XCIP   isp iop  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8
XCIN   isn ion  sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=8
XC2P   iop vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2N   ion vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
RDIP   isp iop  100Meg noisy=0
RDIN   isn ion  100Meg noisy=0
Vti    isp_o isp DC 0 AC 1
XOI    isn isp_o iop ion iop ion vcm vbn vbnc vbp vbpc p1 p2 cmrst vdda 0 mahix_ota_int
BCI    xoi.cmc 0 V = v(vbn) + (v(iop) + v(ion))/2 - v(vcm)

* ------------------------------------------------------------------------------
* Adder OTA, ph2 network
* ------------------------------------------------------------------------------
* The top-plate load is the seven SAR units and Cd of each side.
XC2AP  asp vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2AN  asn vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCDP   asp aop  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCDN   asn aon  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCTP   aop vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7
XCTN   aon vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=7
RDAP   asp aop  100Meg noisy=0
RDAN   asn aon  100Meg noisy=0
Vta    asp_o asp DC 0 AC 1
XOA    asn asp_o aop aon aop aon vcm vbn vbnc vbp vbpc p1 p2 cmrst vdda 0 mahix_ota_add
BCA    xoa.cmc 0 V = v(vbn) + (v(aop) + v(aon))/2 - v(vcm)

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Noise is integrated from 1 kHz, the order of the output rate, to 1 GHz. The
* gain from each series source to its output at 100 kHz (point 40) is 1/beta.
.control
set num_threads=1
op
noise v(iop,ion) vti dec 20 1k 1G
setplot noise1
let int_gain = onoise_spectrum[40] / inoise_spectrum[40]
setplot noise2
let int_noise = onoise_total
noise v(aop,aon) vta dec 20 1k 1G
setplot noise3
let add_gain = onoise_spectrum[40] / inoise_spectrum[40]
setplot noise4
let add_noise = onoise_total
echo "int_noise_v = $&noise2.int_noise"
echo "int_gain = $&noise1.int_gain"
echo "add_noise_v = $&noise4.add_noise"
echo "add_gain = $&noise3.add_gain"
rusage time
.endc

.end
