MAHIX adder OTA loop gain in ph1 and ph2, and settling of Va
* ==============================================================================
* ota_add_loop.sp  adder OTA loops and settling of Va
* ==============================================================================
* The adder runs to steady state on a fixed Vi of 0.2 V, with Cd shorted in every
* ph1 so that each cycle repeats. Each phase is then frozen, the floating nodes
* are held at their clocked values, and Tian probes at the OTA outputs open the
* differential and common-mode loops together. The load is the quantizer core
* itself. Two more runs, each with one ph2 held, give the settling of Va.

.include $ROOT/analog/mahix_adder.sp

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

* input, with a step source that only the settling runs use
Vinp   inp_s 0 0.95
Vkp    inp_k inp_s PWL(0 0 1 0)
Rinp   inp_k vinp 1k
Vinn   inn_s 0 0.85
Vkn    inn_k inn_s PWL(0 0 1 0)
Rinn   inn_k vinn 1k

* integrator output, Vi = 0.2 V
Vvip   vip_s 0 1.0
Rvip   vip_s vip 1k
Vvin   vin_s 0 0.8
Rvin   vin_s vin 1k

* ------------------------------------------------------------------------------
* Control bus, two reset cycles
* ------------------------------------------------------------------------------
Vp1     p1     0 PULSE(0 {vdd} {4.5*tick} {edge} {edge} {3.5*tick-edge} {cycle})
Vp2     p2     0 PULSE(0 {vdd} {0.5*tick} {edge} {edge} {3.5*tick-edge} {cycle})
Vp1e    p1e    0 PULSE(0 {vdd} {4.5*tick} {edge} {edge} {3*tick-edge} {cycle})
Vp2e    p2e    0 PULSE(0 {vdd} {0.5*tick} {edge} {edge} {3*tick-edge} {cycle})
Vcmrst  cmrst  0 PWL(0 {vdd} {2*cycle} {vdd} {2*cycle+edge} 0)

* C2VI, ARST, C2VCM and CDVCM follow P1 and P2; TOPEN and CDVG follow P2E, and
* CDRST follows P1E.

* ------------------------------------------------------------------------------
* mahix_adder with loop probes between the OTA outputs and the network
* ------------------------------------------------------------------------------
Xnet   vip vin outp outn sump sumn vcm p2 p1 p1 vdda 0 mahix_adder_net
Xota   sumn sump otap otan outp outn vcm vbn vbnc vbp vbpc p1 p2 cmrst vdda 0
+ mahix_ota_add
Vprbp  outp otap 0
Vprbn  outn otan 0
Iprbp  0 otap 0
Iprbn  0 otan 0

* ------------------------------------------------------------------------------
* Load: the quantizer core, bottom plates held on VIN, comparator idle
* ------------------------------------------------------------------------------
* The core is the drawn one wherever the configuration gives its layout, so Va
* carries the wiring of the top plates and of plate B.
Xq     vinp vinn vrefp vrefn vcm outp outn sump sumn cmp vdda p2e p2e p1 p1e
+ 0 0 0 0 0 0 0 vdda 0 mahix_quantizer
XCcmp  cmp 0 sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1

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
* With the core as load, every DC point of the hold trims fails Newton from
* the point before and falls back to gmin stepping, so the Newton attempts
* ahead of it are cut short (itl2) or skipped (noopiter). The integrator's
* loop bench converges without them and runs slower with these options.
option itl2=10
option noopiter

set ph2_sources   = ( vp2 vp2e )
set ph1_sources   = ( vp1 vp1e )
set reset_sources = ( vcmrst )
set floating      = ( ph2 )
source $ROOT/benches/ota_loop.ctl

* ------------------------------------------------------------------------------
* Settling of Va, the fifth ph2 held for 1 us
* ------------------------------------------------------------------------------
* The clocks stop after four cycles with P2 and P2E high, so Va at the top-plate
* opening (tick 3.5 of the fifth cycle) and its settled value come from one run.
* In the converter Cd enters ph2 holding the residue. Here a step of the SAR
* inputs at tick 7.75 of the fourth cycle, after Cd has been shorted and while
* plate B is still at VCM, leaves about 0.86 of the step on Cd.
* Every source and hold altered by the loop runs goes back to its value at t = 0,
* which the operating point of a transient takes once a DC value is given.
alter rhsp = 1e12
alter rhsn = 1e12
alter rhcm = 1e12
alter vhsp dc = 0.9
alter vhsn dc = 0.9
alter vhcm dc = 0.6
alter vcmrst dc = $supply
alter vp1 dc = 0
alter vp1e dc = 0
alter vp2 dc = $supply
alter vp2e dc = $supply

* P2 and P2E inverted, so that they stay high after their fourth low pulse
alter @vp1[pulse]  = [ 0 $supply 540.84375n 1n 1n 419.65625n 961.5n 4 ]
alter @vp1e[pulse] = [ 0 $supply 540.84375n 1n 1n 359.5625n 961.5n 4 ]
alter @vp2[pulse]  = [ $supply 0 480.75n 1n 1n 539.84375n 961.5n 4 ]
alter @vp2e[pulse] = [ $supply 0 420.65625n 1n 1n 599.9375n 961.5n 4 ]

* Two cases: Vi of 0.2 V as in the loop runs with the largest residue,
* 0.225 V, which takes Va to about -0.42 V, and Vi of 0.45 V with none.
* Time is counted from the middle of the P2E edge at tick 3.5 of the fifth cycle.
save v(xq.topp) v(xq.topn)
set levels = ( 0.2 0.45 )
set kicks = ( -0.26 0 )
set case = 1
foreach level $levels
  set kick = $kicks[$case]
  let high = 0.9 + $level/2
  let low = 0.9 - $level/2
  alter vvip dc = high
  alter vvin dc = low
  let up = $kick/2
  let down = -$kick/2
  alter @vkp[pwl] = [ 0 0 3815.95n 0 3816.95n $&up 6u $&up ]
  alter @vkn[pwl] = [ 0 0 3815.95n 0 3816.95n $&down 6u $&down ]
  tran 10n 5268n
  let since = time - 4267.15625n
  let va = v(xq.topp) - v(xq.topn)
  wrdata settle_{$level}.dat since va
  let next = $case + 1
  set case = "$&next"
end
rusage time
.endc
.end
