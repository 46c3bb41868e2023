MAHIX comparator memory, threshold after high and after low decisions
* ==============================================================================
* comparator_memory.sp  comparator threshold after runs of equal decisions
* ==============================================================================
* Two copies search their threshold by successive approximation over 13
* trials, one trial every fourth strobe. The three strobes ahead of each trial
* see +30 mV in one copy and -30 mV in the other, so every trial follows three
* high or three low decisions. Each trial decision is tracked onto its own
* hold node, and every kept decision moves the next trial level by half the
* step of the one before, from 16 mV down to 3.9 uV.

.param tick  = 120.1875n
.param drive = 30m

* ------------------------------------------------------------------------------
* Supplies, common mode and strobe
* ------------------------------------------------------------------------------
Vdd   vdda   0 {vdd}
Vss   vssa   0 0
Vcm   vcm_s  0 0.9
Rcm   vcm_s  vcm 50
Vstb  strobe 0 PULSE(0 {vdd} {tick-0.5n} 1n 1n {0.5*tick-1n} {tick} 52)

* trial level from the fall of the strobe before each trial to its own fall
Vsel  trial  0 PULSE(0 1 {3.5*tick-0.5n} 1n 1n {tick-1n} {4*tick} 13)

* ------------------------------------------------------------------------------
* One comparator with its search
* ------------------------------------------------------------------------------
* Inputs as the floating top plates present them during a trial: 460 fF each
* (400 fF of DAC and 57 fF of wiring, extracted) and 19 fF between the two.
* 10 kOhm keeps the pins capacitive through a decision (4.6 ns) and settles a
* 30 mV step to well under 1 uV before the next strobe. OUT carries the
* sequencer input (5 fF) and the extracted CMP wiring (35 fF).
.subckt memory_search strobe trial vcm vdda vssa sign=1
Vw1  w1  0 PWL(0 0 {4.2*tick} 0 {4.2*tick+1n} 1 {4.45*tick} 1 {4.45*tick+1n} 0)
Vw2  w2  0 PWL(0 0 {8.2*tick} 0 {8.2*tick+1n} 1 {8.45*tick} 1 {8.45*tick+1n} 0)
Vw3  w3  0 PWL(0 0 {12.2*tick} 0 {12.2*tick+1n} 1 {12.45*tick} 1 {12.45*tick+1n} 0)
Vw4  w4  0 PWL(0 0 {16.2*tick} 0 {16.2*tick+1n} 1 {16.45*tick} 1 {16.45*tick+1n} 0)
Vw5  w5  0 PWL(0 0 {20.2*tick} 0 {20.2*tick+1n} 1 {20.45*tick} 1 {20.45*tick+1n} 0)
Vw6  w6  0 PWL(0 0 {24.2*tick} 0 {24.2*tick+1n} 1 {24.45*tick} 1 {24.45*tick+1n} 0)
Vw7  w7  0 PWL(0 0 {28.2*tick} 0 {28.2*tick+1n} 1 {28.45*tick} 1 {28.45*tick+1n} 0)
Vw8  w8  0 PWL(0 0 {32.2*tick} 0 {32.2*tick+1n} 1 {32.45*tick} 1 {32.45*tick+1n} 0)
Vw9  w9  0 PWL(0 0 {36.2*tick} 0 {36.2*tick+1n} 1 {36.45*tick} 1 {36.45*tick+1n} 0)
Vw10 w10 0 PWL(0 0 {40.2*tick} 0 {40.2*tick+1n} 1 {40.45*tick} 1 {40.45*tick+1n} 0)
Vw11 w11 0 PWL(0 0 {44.2*tick} 0 {44.2*tick+1n} 1 {44.45*tick} 1 {44.45*tick+1n} 0)
Vw12 w12 0 PWL(0 0 {48.2*tick} 0 {48.2*tick+1n} 1 {48.45*tick} 1 {48.45*tick+1n} 0)
Vw13 w13 0 PWL(0 0 {52.2*tick} 0 {52.2*tick+1n} 1 {52.45*tick} 1 {52.45*tick+1n} 0)

Vo1  o1  0 PWL(0 0 {4.2*tick} 0 {4.2*tick+1n} 1)
Vo2  o2  0 PWL(0 0 {8.2*tick} 0 {8.2*tick+1n} 1)
Vo3  o3  0 PWL(0 0 {12.2*tick} 0 {12.2*tick+1n} 1)
Vo4  o4  0 PWL(0 0 {16.2*tick} 0 {16.2*tick+1n} 1)
Vo5  o5  0 PWL(0 0 {20.2*tick} 0 {20.2*tick+1n} 1)
Vo6  o6  0 PWL(0 0 {24.2*tick} 0 {24.2*tick+1n} 1)
Vo7  o7  0 PWL(0 0 {28.2*tick} 0 {28.2*tick+1n} 1)
Vo8  o8  0 PWL(0 0 {32.2*tick} 0 {32.2*tick+1n} 1)
Vo9  o9  0 PWL(0 0 {36.2*tick} 0 {36.2*tick+1n} 1)
Vo10 o10 0 PWL(0 0 {40.2*tick} 0 {40.2*tick+1n} 1)
Vo11 o11 0 PWL(0 0 {44.2*tick} 0 {44.2*tick+1n} 1)
Vo12 o12 0 PWL(0 0 {48.2*tick} 0 {48.2*tick+1n} 1)
Vo13 o13 0 PWL(0 0 {52.2*tick} 0 {52.2*tick+1n} 1)

Bdec  decision 0 V = 0.5*(1 + tanh(50*(v(out) - {vdd/2})))
Bh1  0 h1  I = 1m*((1 - v(o1))*(0.5 - v(h1)) + v(w1)*(v(decision) - v(h1)))
Bh2  0 h2  I = 1m*((1 - v(o2))*(0.5 - v(h2)) + v(w2)*(v(decision) - v(h2)))
Bh3  0 h3  I = 1m*((1 - v(o3))*(0.5 - v(h3)) + v(w3)*(v(decision) - v(h3)))
Bh4  0 h4  I = 1m*((1 - v(o4))*(0.5 - v(h4)) + v(w4)*(v(decision) - v(h4)))
Bh5  0 h5  I = 1m*((1 - v(o5))*(0.5 - v(h5)) + v(w5)*(v(decision) - v(h5)))
Bh6  0 h6  I = 1m*((1 - v(o6))*(0.5 - v(h6)) + v(w6)*(v(decision) - v(h6)))
Bh7  0 h7  I = 1m*((1 - v(o7))*(0.5 - v(h7)) + v(w7)*(v(decision) - v(h7)))
Bh8  0 h8  I = 1m*((1 - v(o8))*(0.5 - v(h8)) + v(w8)*(v(decision) - v(h8)))
Bh9  0 h9  I = 1m*((1 - v(o9))*(0.5 - v(h9)) + v(w9)*(v(decision) - v(h9)))
Bh10 0 h10 I = 1m*((1 - v(o10))*(0.5 - v(h10)) + v(w10)*(v(decision) - v(h10)))
Bh11 0 h11 I = 1m*((1 - v(o11))*(0.5 - v(h11)) + v(w11)*(v(decision) - v(h11)))
Bh12 0 h12 I = 1m*((1 - v(o12))*(0.5 - v(h12)) + v(w12)*(v(decision) - v(h12)))
Bh13 0 h13 I = 1m*((1 - v(o13))*(0.5 - v(h13)) + v(w13)*(v(decision) - v(h13)))
Ch1  h1  0 1p
Ch2  h2  0 1p
Ch3  h3  0 1p
Ch4  h4  0 1p
Ch5  h5  0 1p
Ch6  h6  0 1p
Ch7  h7  0 1p
Ch8  h8  0 1p
Ch9  h9  0 1p
Ch10 h10 0 1p
Ch11 h11 0 1p
Ch12 h12 0 1p
Ch13 h13 0 1p
Blevel level 0 V = -(16m*(2*v(h1) - 1) + 8m*(2*v(h2) - 1) + 4m*(2*v(h3) - 1) + 2m*(2*v(h4) - 1)
+ + 1m*(2*v(h5) - 1) + 0.5m*(2*v(h6) - 1) + 0.25m*(2*v(h7) - 1) + 0.125m*(2*v(h8) - 1)
+ + 0.0625m*(2*v(h9) - 1) + 0.03125m*(2*v(h10) - 1) + 0.015625m*(2*v(h11) - 1)
+ + 0.0078125m*(2*v(h12) - 1) + 0.00390625m*(2*v(h13) - 1))

Bp    inp_s 0 V = v(vcm) + 0.5*({sign*drive}*(1 - v(trial)) + v(level)*v(trial))
Bn    inn_s 0 V = v(vcm) - 0.5*({sign*drive}*(1 - v(trial)) + v(level)*v(trial))
Rp    inp_s inp 10k
Rn    inn_s inn 10k
XCP   inp vssa sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
XCN   inn vssa sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1
XCD   inp inn  sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
Xcmp  inp inn strobe out vdda vssa mahix_comparator
XCL   out vssa sky130_fd_pr__cap_mim_m3_1 W=4.3 L=4.3 MF=1
.ends memory_search

Xhigh strobe trial vcm vdda vssa memory_search sign=1
Xlow  strobe trial vcm vdda vssa memory_search sign=-1

* ------------------------------------------------------------------------------
* Run
* ------------------------------------------------------------------------------
* Time points every 0.045 ns through the first 8.5 ns of each trial strobe,
* where the decision is made. In scratch runs of the former NOR latch at tt,
* steps of 0.25 ns at most gave the nominal comparator an offset of 8.2 mV, and
* steps of 0.5 ns a memory of 4.9 mV, against 0.01 mV with steps of 0.05 or
* 0.025 ns throughout. The nodes load nothing.
Vf1  f1  0 PULSE(0 1m {4*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf2  f2  0 PULSE(0 1m {8*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf3  f3  0 PULSE(0 1m {12*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf4  f4  0 PULSE(0 1m {16*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf5  f5  0 PULSE(0 1m {20*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf6  f6  0 PULSE(0 1m {24*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf7  f7  0 PULSE(0 1m {28*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf8  f8  0 PULSE(0 1m {32*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf9  f9  0 PULSE(0 1m {36*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf10 f10 0 PULSE(0 1m {40*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf11 f11 0 PULSE(0 1m {44*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf12 f12 0 PULSE(0 1m {48*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Vf13 f13 0 PULSE(0 1m {52*tick-0.5n} 0.045n 0.045n 0.01n 0.1n 85)
Rf1  f1  0 1k
Rf2  f2  0 1k
Rf3  f3  0 1k
Rf4  f4  0 1k
Rf5  f5  0 1k
Rf6  f6  0 1k
Rf7  f7  0 1k
Rf8  f8  0 1k
Rf9  f9  0 1k
Rf10 f10 0 1k
Rf11 f11 0 1k
Rf12 f12 0 1k
Rf13 f13 0 1k

.save v(strobe) v(xhigh.inp) v(xhigh.inn) v(xhigh.out) v(xlow.inp) v(xlow.inn) v(xlow.out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 0.5n 6.43u
wrdata comparator_memory.dat v(strobe) v(xhigh.inp) v(xhigh.inn) v(xhigh.out)
+ v(xlow.inp) v(xlow.inn) v(xlow.out)
rusage time
.endc

.end
