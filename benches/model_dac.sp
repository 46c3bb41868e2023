MAHIX feedback DAC mismatch draws for the model
* ==============================================================================
* model_dac.sp  unit capacitances of 20 feedback DACs
* ==============================================================================
* Run by the model bench after the header turns mismatch on, so every DAC draws
* its own units. The top plates sit on VCM through ammeters. Unit j of both
* sides moves from its low to its high reference in tick j + 1, and the charge
* that each ammeter passes in that tick is the unit times VREF.

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
Vdd   vdda    0 {vdd}
Vss   vssa    0 0
Vrp   vrefp_s 0 1.35
Vrn   vrefn_s 0 0.45
Vcm   vcm_s   0 0.9
Rrp   vrefp_s vrefp 50
Rrn   vrefn_s vrefn 50
Rcm   vcm_s   vcm   50
Vinp  vinp    0 0.9
Vinn  vinn    0 0.9

.include model_dac_stimulus.sp

* ------------------------------------------------------------------------------
* One DAC, tops held at VCM
* ------------------------------------------------------------------------------
.subckt model_dac vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa
Vtp   topp vcm 0
Vtn   topn vcm 0
Xdac  vinp vinn vrefp vrefn topp topn p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa mahix_int_dac
.ends model_dac

* ------------------------------------------------------------------------------
* Twenty DACs
* ------------------------------------------------------------------------------
X1  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X2  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X3  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X4  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X5  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X6  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X7  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X8  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X9  vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X10 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X11 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X12 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X13 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X14 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X15 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X16 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X17 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X18 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X19 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac
X20 vinp vinn vrefp vrefn vcm p1 dacp6 dacp5 dacp4 dacp3 dacp2 dacp1 dacp0
+ dacn6 dacn5 dacn4 dacn3 dacn2 dacn1 dacn0 vdda vssa model_dac

.save v(vrefp) v(vrefn)
+ i(v.x1.vtp) i(v.x1.vtn) i(v.x2.vtp) i(v.x2.vtn) i(v.x3.vtp) i(v.x3.vtn) i(v.x4.vtp) i(v.x4.vtn)
+ i(v.x5.vtp) i(v.x5.vtn) i(v.x6.vtp) i(v.x6.vtn) i(v.x7.vtp) i(v.x7.vtn) i(v.x8.vtp) i(v.x8.vtn)
+ i(v.x9.vtp) i(v.x9.vtn) i(v.x10.vtp) i(v.x10.vtn) i(v.x11.vtp) i(v.x11.vtn) i(v.x12.vtp) i(v.x12.vtn)
+ i(v.x13.vtp) i(v.x13.vtn) i(v.x14.vtp) i(v.x14.vtn) i(v.x15.vtp) i(v.x15.vtn) i(v.x16.vtp) i(v.x16.vtn)
+ i(v.x17.vtp) i(v.x17.vtn) i(v.x18.vtp) i(v.x18.vtn) i(v.x19.vtp) i(v.x19.vtn) i(v.x20.vtp) i(v.x20.vtn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1n 0.96u
wrdata model_dac.dat v(vrefp) v(vrefn)
+ i(v.x1.vtp) i(v.x1.vtn) i(v.x2.vtp) i(v.x2.vtn) i(v.x3.vtp) i(v.x3.vtn) i(v.x4.vtp) i(v.x4.vtn)
+ i(v.x5.vtp) i(v.x5.vtn) i(v.x6.vtp) i(v.x6.vtn) i(v.x7.vtp) i(v.x7.vtn) i(v.x8.vtp) i(v.x8.vtn)
+ i(v.x9.vtp) i(v.x9.vtn) i(v.x10.vtp) i(v.x10.vtn) i(v.x11.vtp) i(v.x11.vtn) i(v.x12.vtp) i(v.x12.vtn)
+ i(v.x13.vtp) i(v.x13.vtn) i(v.x14.vtp) i(v.x14.vtn) i(v.x15.vtp) i(v.x15.vtn) i(v.x16.vtp) i(v.x16.vtn)
+ i(v.x17.vtp) i(v.x17.vtn) i(v.x18.vtp) i(v.x18.vtn) i(v.x19.vtp) i(v.x19.vtn) i(v.x20.vtp) i(v.x20.vtn)
.endc

.end
