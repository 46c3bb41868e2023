MAHIX integrator OTA loop gain in ph1 and ph2
* ==============================================================================
* ota_int_loop.sp  integrator OTA loops at the clocked operating point
* ==============================================================================
* The integrator runs to steady state with the input on level D4, so x - D = 0
* and every cycle repeats. Each phase is then frozen, the floating nodes are held
* at their clocked values, and Tian probes at the OTA outputs open the
* differential and common-mode loops together.

.include $ROOT/analog/mahix_integrator.sp

.param tick  = 120.1875n
.param cycle = {8*tick}
.param edge  = 1n

* ------------------------------------------------------------------------------
* Supplies, bias and references
* ------------------------------------------------------------------------------
Vdd    vdda 0 {vdd}
Iref   vdda ibias 100n
Xbias  ibias vbn vbnc vbp vbpc vdda 0 mahix_bias

Vrefp  refp_s 0 1.35
Rrefp  refp_s vrefp 50
Vrefn  refn_s 0 0.45
Rrefn  refn_s vrefn 50
Vcm    vcm_s 0 0.9
Rcm    vcm_s vcm 50

* x = D4 = 0.9/7 V
Vinp   inp_s 0 {0.9 + 0.45/7}
Rinp   inp_s vinp 1k
Vinn   inn_s 0 {0.9 - 0.45/7}
Rinn   inn_s vinn 1k

* ------------------------------------------------------------------------------
* Control bus, two reset cycles then code 4 in every cycle
* ------------------------------------------------------------------------------
Vp1     p1     0 PULSE(0 {vdd} {4.5*tick} {edge} {edge} {3.5*tick-edge} {cycle})
Vp1e    p1e    0 PULSE(0 {vdd} {4.5*tick} {edge} {edge} {3*tick-edge} {cycle})
Vp2     p2     0 PULSE(0 {vdd} {0.5*tick} {edge} {edge} {3.5*tick-edge} {cycle})
Vp2e    p2e    0 PULSE(0 {vdd} {0.5*tick} {edge} {edge} {3*tick-edge} {cycle})
Vdac    dac    0 PULSE(0 {vdd} {0.5*tick} {edge} {edge} {3.5*tick-edge} {cycle})
Vrsti   rsti   0 PWL(0 {vdd} {2*cycle} {vdd} {2*cycle+edge} 0)
Vcmrst  cmrst  0 PWL(0 {vdd} {2*cycle} {vdd} {2*cycle+edge} 0)
Vlow   low    0 0

* ------------------------------------------------------------------------------
* mahix_integrator with loop probes between the OTA outputs and the network
* ------------------------------------------------------------------------------
Xnet   vinp vinn vrefp vrefn vcm outp outn sump sumn p1 p1e p2e rsti
+ low low low dac dac dac dac dac dac dac low low low low vdda 0 mahix_integrator_net
Xota   sumn sump otap otan outp outn vcm vbn vbnc vbp vbpc p1 p2 cmrst vdda 0
+ mahix_ota_int
Vprbp  outp otap 0
Vprbn  outn otan 0
Iprbp  0 otap 0
Iprbn  0 otan 0

* ------------------------------------------------------------------------------
* Load: the adder's C2 input plates, its summing node taken at VCM
* ------------------------------------------------------------------------------
Xdc2v  p2 c2ve c2vb vdda 0 mahix_drv
Xdc2c  p1 c2ce c2cb vdda 0 mahix_drv
Xs2vp  outp c2p c2ve c2vb vdda 0 mahix_tgate
Xs2vn  outn c2n c2ve c2vb vdda 0 mahix_tgate
Xs2cp  vcm  c2p c2ce c2cb vdda 0 mahix_tgate
Xs2cn  vcm  c2n c2ce c2cb vdda 0 mahix_tgate
Xc2p   vcm c2p sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
Xc2n   vcm c2n sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* ------------------------------------------------------------------------------
* Holds for the floating nodes
* ------------------------------------------------------------------------------
* 1e12 Ohm does nothing in the transient. For the frozen analyses the holds drop
* to 1e8 Ohm, because gmin (1e-12 S on every switch junction) would otherwise
* outweigh them and pull the held nodes towards the rails. 1e8 Ohm still leaves
* the loops untouched above 10 kHz.
Rhsp   sump hsp 1e12
Vhsp   hsp 0 0.9
Rhsn   sumn hsn 1e12
Vhsn   hsn 0 0.9
Rhcm   xota.cmc hcm 1e12
Vhcm   hcm 0 0.6

.control
set num_threads=1
option reltol=1e-4

set ph2_sources   = ( vp2 vp2e vdac )
set ph1_sources   = ( vp1 vp1e )
set reset_sources = ( vrsti vcmrst )
set floating      = ( ph2 ph1 )
source $ROOT/benches/ota_loop.ctl
rusage time
.endc
.end
