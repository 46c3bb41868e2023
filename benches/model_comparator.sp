MAHIX comparator offset draws for the model
* ==============================================================================
* model_comparator.sp  offsets of 20 comparators by successive approximation
* ==============================================================================
* Run by the model bench after the header turns mismatch on, so each of the 20
* comparators draws its own devices. Eight strobes, one a tick, search each
* offset: every decision is tracked onto a hold node during its window, and
* each kept decision moves that comparator's input by its step, down when the
* output is high. The hold nodes sit at mid-rail until their window opens, and
* the input difference after the last step is the offset, to 0.125 mV.

.param tick = {961.5n/8}

* ------------------------------------------------------------------------------
* Supplies, common mode and strobe
* ------------------------------------------------------------------------------
Vdd   vdda  0 {vdd}
Vss   vssa  0 0
Vcm   vcm_s 0 0.9
Rcm   vcm_s vcm 50
Vstb  strobe 0 PULSE(0 {vdd} {1.25*tick} 1n 1n {0.5*tick-1n} {tick} 8)

* decision windows and their openings
Vw1 w1 0 PWL(0 0 {(1+0.4)*tick} 0 {(1+0.4)*tick+1n} 1 {(1+0.7)*tick} 1 {(1+0.7)*tick+1n} 0)
Vo1 o1 0 PWL(0 0 {(1+0.4)*tick} 0 {(1+0.4)*tick+1n} 1)
Vw2 w2 0 PWL(0 0 {(2+0.4)*tick} 0 {(2+0.4)*tick+1n} 1 {(2+0.7)*tick} 1 {(2+0.7)*tick+1n} 0)
Vo2 o2 0 PWL(0 0 {(2+0.4)*tick} 0 {(2+0.4)*tick+1n} 1)
Vw3 w3 0 PWL(0 0 {(3+0.4)*tick} 0 {(3+0.4)*tick+1n} 1 {(3+0.7)*tick} 1 {(3+0.7)*tick+1n} 0)
Vo3 o3 0 PWL(0 0 {(3+0.4)*tick} 0 {(3+0.4)*tick+1n} 1)
Vw4 w4 0 PWL(0 0 {(4+0.4)*tick} 0 {(4+0.4)*tick+1n} 1 {(4+0.7)*tick} 1 {(4+0.7)*tick+1n} 0)
Vo4 o4 0 PWL(0 0 {(4+0.4)*tick} 0 {(4+0.4)*tick+1n} 1)
Vw5 w5 0 PWL(0 0 {(5+0.4)*tick} 0 {(5+0.4)*tick+1n} 1 {(5+0.7)*tick} 1 {(5+0.7)*tick+1n} 0)
Vo5 o5 0 PWL(0 0 {(5+0.4)*tick} 0 {(5+0.4)*tick+1n} 1)
Vw6 w6 0 PWL(0 0 {(6+0.4)*tick} 0 {(6+0.4)*tick+1n} 1 {(6+0.7)*tick} 1 {(6+0.7)*tick+1n} 0)
Vo6 o6 0 PWL(0 0 {(6+0.4)*tick} 0 {(6+0.4)*tick+1n} 1)
Vw7 w7 0 PWL(0 0 {(7+0.4)*tick} 0 {(7+0.4)*tick+1n} 1 {(7+0.7)*tick} 1 {(7+0.7)*tick+1n} 0)
Vo7 o7 0 PWL(0 0 {(7+0.4)*tick} 0 {(7+0.4)*tick+1n} 1)
Vw8 w8 0 PWL(0 0 {(8+0.4)*tick} 0 {(8+0.4)*tick+1n} 1 {(8+0.7)*tick} 1 {(8+0.7)*tick+1n} 0)
Vo8 o8 0 PWL(0 0 {(8+0.4)*tick} 0 {(8+0.4)*tick+1n} 1)


* ------------------------------------------------------------------------------
* One comparator with its search
* ------------------------------------------------------------------------------
* Inputs through 3 kOhm and 400 fF, about what the top plates present with the
* top switches closed.
.subckt model_comparator strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa
Bh1   0 h1 I = 1m*((1 - v(o1))*(0.9 - v(h1)) + v(w1)*(v(out) - v(h1)))
Bh2   0 h2 I = 1m*((1 - v(o2))*(0.9 - v(h2)) + v(w2)*(v(out) - v(h2)))
Bh3   0 h3 I = 1m*((1 - v(o3))*(0.9 - v(h3)) + v(w3)*(v(out) - v(h3)))
Bh4   0 h4 I = 1m*((1 - v(o4))*(0.9 - v(h4)) + v(w4)*(v(out) - v(h4)))
Bh5   0 h5 I = 1m*((1 - v(o5))*(0.9 - v(h5)) + v(w5)*(v(out) - v(h5)))
Bh6   0 h6 I = 1m*((1 - v(o6))*(0.9 - v(h6)) + v(w6)*(v(out) - v(h6)))
Bh7   0 h7 I = 1m*((1 - v(o7))*(0.9 - v(h7)) + v(w7)*(v(out) - v(h7)))
Bh8   0 h8 I = 1m*((1 - v(o8))*(0.9 - v(h8)) + v(w8)*(v(out) - v(h8)))
Ch1   h1 0 1p
Ch2   h2 0 1p
Ch3   h3 0 1p
Ch4   h4 0 1p
Ch5   h5 0 1p
Ch6   h6 0 1p
Ch7   h7 0 1p
Ch8   h8 0 1p
Btrim trim 0 V = -16m*((v(h1) - 0.9)/0.9 + (v(h2) - 0.9)/1.8 + (v(h3) - 0.9)/3.6
+ + (v(h4) - 0.9)/7.2 + (v(h5) - 0.9)/14.4 + (v(h6) - 0.9)/28.8 + (v(h7) - 0.9)/57.6
+ + (v(h8) - 0.9)/115.2)
Bp    inp_s 0 V = v(vcm) + v(trim)/2
Bn    inn_s 0 V = v(vcm) - v(trim)/2
Rp    inp_s inp 3k
Rn    inn_s inn 3k
XCP   inp vssa sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
XCN   inn vssa sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1
Xcmp  inp inn strobe out vdda vssa mahix_comparator
XCL   out vssa sky130_fd_pr__cap_mim_m3_1 W=1.58 L=1.58 MF=1
.ends model_comparator

* ------------------------------------------------------------------------------
* Twenty comparators
* ------------------------------------------------------------------------------
X1  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X2  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X3  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X4  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X5  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X6  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X7  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X8  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X9  strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X10 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X11 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X12 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X13 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X14 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X15 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X16 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X17 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X18 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X19 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator
X20 strobe w1 w2 w3 w4 w5 w6 w7 w8 o1 o2 o3 o4 o5 o6 o7 o8 vcm vdda vssa model_comparator

.save v(strobe)
+ v(x1.trim) v(x2.trim) v(x3.trim) v(x4.trim) v(x5.trim)
+ v(x6.trim) v(x7.trim) v(x8.trim) v(x9.trim) v(x10.trim)
+ v(x11.trim) v(x12.trim) v(x13.trim) v(x14.trim) v(x15.trim)
+ v(x16.trim) v(x17.trim) v(x18.trim) v(x19.trim) v(x20.trim)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
* steps of 0.25 ns at most, so the latch regeneration is never stepped over
tran 0.25n 1.2019u
wrdata model_comparator.dat v(strobe)
+ v(x1.trim) v(x2.trim) v(x3.trim) v(x4.trim) v(x5.trim)
+ v(x6.trim) v(x7.trim) v(x8.trim) v(x9.trim) v(x10.trim)
+ v(x11.trim) v(x12.trim) v(x13.trim) v(x14.trim) v(x15.trim)
+ v(x16.trim) v(x17.trim) v(x18.trim) v(x19.trim) v(x20.trim)
rusage time
.endc

.end
