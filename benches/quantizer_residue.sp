MAHIX quantizer core residue bench
* ==============================================================================
* quantizer_residue.sp  SAR conversions and held residue across Cd
* ==============================================================================

* ------------------------------------------------------------------------------
* Supplies, references and common mode
* ------------------------------------------------------------------------------
Vdd   vdda    0 {vdd}
Vss   vssa    0 0
Vrp   vrefp_s 0 1.35
Vrn   vrefn_s 0 0.45
Vcm   vcm_s   0 0.9
Rrp   vrefp_s vrefp 50
Rrn   vrefn_s vrefn 50
Rcm   vcm_s   vcm   50

* ------------------------------------------------------------------------------
* Test inputs, one per modulator cycle
* ------------------------------------------------------------------------------
* Cycle 0 calibrates at x = Va = 0. Cycles 1 to 8 sit in the middle of codes
* 0 to 7, so every code is chosen whatever the offset. Code 7 sits at u = 1.0 V,
* which stays inside it for gamma from 0.7 to 0.86. Cycles 9 to 15 lie 2 mV
* above D1, below D2, above D3 and so on. Va = 0.736 (x - u), with gamma of the
* extracted core at tt, and |x|, |Va| <= 0.45 V. Values change at tick 0.5,
* after the residue has been read.
Vinp  vinp_s 0 PWL(
+ 0.00000n 0.90000 1021.09375n 0.90000 1022.09375n 0.70000 1982.59375n 0.70000 1983.59375n 0.75000 2944.09375n 0.75000
+ 2945.09375n 0.95000 3905.59375n 0.95000 3906.59375n 0.90000 4867.09375n 0.90000 4868.09375n 1.07500 5828.59375n 1.07500
+ 5829.59375n 1.00000 6790.09375n 1.00000 6791.09375n 1.12500 7751.59375n 1.12500 7752.59375n 1.12500 8713.09375n 1.12500
+ 8714.09375n 0.67500 9674.59375n 0.67500 9675.59375n 0.70614 10636.09375n 0.70614 10637.09375n 1.00000 11597.59375n 1.00000
+ 11598.59375n 0.96329 12559.09375n 0.96329 12560.09375n 0.95000 13520.59375n 0.95000 13521.59375n 1.12500 14482.09375n 1.12500
+ 14483.09375n 1.10000
+ )
Vinn  vinn_s 0 PWL(
+ 0.00000n 0.90000 1021.09375n 0.90000 1022.09375n 1.10000 1982.59375n 1.10000 1983.59375n 1.05000 2944.09375n 1.05000
+ 2945.09375n 0.85000 3905.59375n 0.85000 3906.59375n 0.90000 4867.09375n 0.90000 4868.09375n 0.72500 5828.59375n 0.72500
+ 5829.59375n 0.80000 6790.09375n 0.80000 6791.09375n 0.67500 7751.59375n 0.67500 7752.59375n 0.67500 8713.09375n 0.67500
+ 8714.09375n 1.12500 9674.59375n 1.12500 9675.59375n 1.09386 10636.09375n 1.09386 10637.09375n 0.80000 11597.59375n 0.80000
+ 11598.59375n 0.83671 12559.09375n 0.83671 12560.09375n 0.85000 13520.59375n 0.85000 13521.59375n 0.67500 14482.09375n 0.67500
+ 14483.09375n 0.70000
+ )
Rinp  vinp_s vinp 1k
Rinn  vinn_s vinn 1k

* adder outputs, through the adder's output resistance
Vap   vap_s 0 PWL(
+ 0.00000n 0.90000 1021.09375n 0.90000 1022.09375n 1.03668 1982.59375n 1.03668 1983.59375n 0.97885 2944.09375n 0.97885
+ 2945.09375n 1.03143 3905.59375n 1.03143 3906.59375n 0.90000 4867.09375n 0.90000 4868.09375n 0.93417 5828.59375n 0.93417
+ 5829.59375n 0.78435 6790.09375n 0.78435 6791.09375n 0.78172 7751.59375n 0.78172 7752.59375n 0.69750 8713.09375n 0.69750
+ 8714.09375n 0.97024 9674.59375n 0.97024 9675.59375n 0.90000 10636.09375n 0.90000 10637.09375n 1.02018 11597.59375n 1.02018
+ 11598.59375n 0.90000 12559.09375n 0.90000 12560.09375n 0.79412 13520.59375n 0.79412 13521.59375n 0.82976 14482.09375n 0.82976
+ 14483.09375n 0.71526
+ )
Van   van_s 0 PWL(
+ 0.00000n 0.90000 1021.09375n 0.90000 1022.09375n 0.76332 1982.59375n 0.76332 1983.59375n 0.82115 2944.09375n 0.82115
+ 2945.09375n 0.76857 3905.59375n 0.76857 3906.59375n 0.90000 4867.09375n 0.90000 4868.09375n 0.86583 5828.59375n 0.86583
+ 5829.59375n 1.01565 6790.09375n 1.01565 6791.09375n 1.01828 7751.59375n 1.01828 7752.59375n 1.10250 8713.09375n 1.10250
+ 8714.09375n 0.82976 9674.59375n 0.82976 9675.59375n 0.90000 10636.09375n 0.90000 10637.09375n 0.77982 11597.59375n 0.77982
+ 11598.59375n 0.90000 12559.09375n 0.90000 12560.09375n 1.00588 13520.59375n 1.00588 13521.59375n 0.97024 14482.09375n 0.97024
+ 14483.09375n 1.08474
+ )
Rap   vap_s aoutp 3k
Ran   van_s aoutn 3k

* adder summing nodes: C2, the OTA input and the loop that holds them at VCM
Rsp   sump vcm 10k
Rsn   sumn vcm 10k
XC2P  sump vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2N  sumn vcm  sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCSP  sump vssa sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1
XCSN  sumn vssa sky130_fd_pr__cap_mim_m3_1 W=3.16 L=3.16 MF=1

* ------------------------------------------------------------------------------
* Phases, 8 ticks a cycle, edges centred on the ticks
* ------------------------------------------------------------------------------
.param tick = {961.5n/8}
.param cyc  = 961.5n
.param hi   = {vdd}

Vsamp  samp   0 PULSE(0 {hi} {0.5*tick-0.5n} 1n 1n {3.5*tick-1n} {cyc})
Vtopen topen  0 PULSE(0 {hi} {0.5*tick-0.5n} 1n 1n {3*tick-1n}   {cyc})
Vcdvg  cdvg   0 PULSE(0 {hi} {0.5*tick-0.5n} 1n 1n {3*tick-1n}   {cyc})
Vcdvcm cdvcm  0 PULSE(0 {hi} {4.5*tick-0.5n} 1n 1n {3.5*tick-1n} {cyc})
* Cd shorted until 0.25 tick of cycle 0
Vcdrst cdrst  0 PWL(0 {hi} {0.25*tick-0.5n} {hi} {0.25*tick+0.5n} 0)

* strobes at 5.0, 6.0 and 7.0, from cycle 1 on; cycle 0 calibrates
Vst5   st5    0   PULSE(0 {hi} {cyc+5*tick-0.5n} 1n 1n {0.5*tick-1n} {cyc})
Vst6   st6    st5 PULSE(0 {hi} {cyc+6*tick-0.5n} 1n 1n {0.5*tick-1n} {cyc})
Vst7   strobe st6 PULSE(0 {hi} {cyc+7*tick-0.5n} 1n 1n {0.5*tick-1n} {cyc})

* ------------------------------------------------------------------------------
* SAR register
* ------------------------------------------------------------------------------
* Behavioural register, in place of XSPICE gates, whose every event forces an
* analog time point and doubled the run time. Each decision is CMP, tracked
* onto a hold node while its strobe is high. Unit windows with 1 ns edges on the ticks then switch
* each bit from its preset level to its trial level and to its decision, so
* the code edges share the time points of the phase edges. Bits stay applied
* until SAMP rises at 0.5 of the next cycle, which keeps the bottom plates
* driven through the hold.
Vwt2  wt2 0 PULSE(0 1 {4.5*tick-0.5n} 1n 1n {tick-1n}   {cyc})
Vwb2  wb2 0 PULSE(0 1 {5.5*tick-0.5n} 1n 1n {3*tick-1n} {cyc})
Vwp1  wp1 0 PULSE(0 1 {4.5*tick-0.5n} 1n 1n {tick-1n}   {cyc})
Vwt1  wt1 0 PULSE(0 1 {5.5*tick-0.5n} 1n 1n {tick-1n}   {cyc})
Vwb1  wb1 0 PULSE(0 1 {6.5*tick-0.5n} 1n 1n {2*tick-1n} {cyc})
Vwp0  wp0 0 PULSE(0 1 {4.5*tick-0.5n} 1n 1n {2*tick-1n} {cyc})
Vwt0  wt0 0 PULSE(0 1 {6.5*tick-0.5n} 1n 1n {tick-1n}   {cyc})
Vwb0  wb0 0 PULSE(0 1 {7.5*tick-0.5n} 1n 1n {tick-1n}   {cyc})

* decisions, 1 = CMP high = clear the bit
Bh2   0 h2 I = 1m*(v(st5)*(v(cmp)-v(h2)))
Bh1   0 h1 I = 1m*((v(st6)-v(st5))*(v(cmp)-v(h1)))
Bh0   0 h0 I = 1m*((v(strobe)-v(st6))*(v(cmp)-v(h0)) + v(ch0)*({hi}-v(h0)))
Ch2   h2 0 1p
Ch1   h1 0 1p
Ch0   h0 0 1p
Rh2   h2 0 1G
Rh1   h1 0 1G
Rh0   h0 0 1G

* calibration cycle: no strobe, trial 000, then decisions 1, 1 and 0, so the
* code steps through 000, 110, 111 and 110
Vct2  ct2 0 PWL(0 0 {4.5*tick-0.5n} 0 {4.5*tick+0.5n} 1 {5.5*tick-0.5n} 1 {5.5*tick+0.5n} 0)
Vch0  ch0 0 PWL(0 0 {7*tick-0.5n} 0 {7*tick+0.5n} {hi} {7.5*tick-0.5n} {hi} {7.5*tick+0.5n} 0)

Bqp2  qp2 0 V = {hi}*(v(wt2)*(1-v(ct2)) + v(wb2)*(1-v(h2)/{hi}))
Bqn2  qn2 0 V = {hi}*(v(wt2)*v(ct2)     + v(wb2)*v(h2)/{hi})
Bqp1  qp1 0 V = {hi}*(v(wt1) + v(wb1)*(1-v(h1)/{hi}))
Bqn1  qn1 0 V = {hi}*(v(wp1) + v(wb1)*v(h1)/{hi})
Bqp0  qp0 0 V = {hi}*(v(wt0) + v(wb0)*(1-v(h0)/{hi}))
Bqn0  qn0 0 V = {hi}*(v(wp0) + v(wb0)*v(h0)/{hi})

* Time points every 0.25 ns through the first 3 ns of each strobe, so the
* latch regeneration is never stepped over (0.5 ns misses it at ff_cold).
* The node loads nothing.
Vfine fine 0 PWL(0 0
+ 600.43750n 0 600.68750n 0.001 600.93750n 0 601.18750n 0.001 601.43750n 0 601.68750n 0.001
+ 601.93750n 0 602.18750n 0.001 602.43750n 0 602.68750n 0.001 602.93750n 0 603.18750n 0.001
+ 603.43750n 0 720.62500n 0 720.87500n 0.001 721.12500n 0 721.37500n 0.001 721.62500n 0
+ 721.87500n 0.001 722.12500n 0 722.37500n 0.001 722.62500n 0 722.87500n 0.001 723.12500n 0
+ 723.37500n 0.001 723.62500n 0 840.81250n 0 841.06250n 0.001 841.31250n 0 841.56250n 0.001
+ 841.81250n 0 842.06250n 0.001 842.31250n 0 842.56250n 0.001 842.81250n 0 843.06250n 0.001
+ 843.31250n 0 843.56250n 0.001 843.81250n 0 961.50000n 0
+ r=0)
Rfine fine 0 1k

* ------------------------------------------------------------------------------
* Quantizer core
* ------------------------------------------------------------------------------
Xq vinp vinn vrefp vrefn vcm aoutp aoutn sump sumn cmp samp topen cdvg cdvcm cdrst
+ qp2 qp1 qp0 qn2 qn1 qn0 strobe vdda vssa mahix_quantizer

* sequencer input
XCL   cmp vssa sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
.save v(xq.topp) v(xq.topn) v(xq.cdbp) v(xq.cdbn) v(vinp_s) v(vinn_s) v(vap_s) v(van_s)
+ v(vrefp_s) v(vrefn_s) v(qp2) v(qp1) v(qp0) v(qn2) v(qn1) v(qn0) v(strobe) v(cdvcm)

* device bypass saves about a fifth of the run time and moves no residue by
* more than 0.07 mV
.option bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* 16 cycles, and 0.3 tick more to read the last residue
tran 10n 15.4201u
wrdata residue.dat v(xq.topp) v(xq.topn) v(xq.cdbp) v(xq.cdbn) v(vinp_s) v(vinn_s)
+ v(vap_s) v(van_s) v(vrefp_s) v(vrefn_s) v(qp2) v(qp1) v(qp0) v(qn2) v(qn1) v(qn0)
+ v(strobe) v(cdvcm)
rusage time
.endc

.end
