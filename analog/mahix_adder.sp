* ==============================================================================
* mahix_adder.sp  residue adder with its OTA
* ==============================================================================
* The cell is split in two: mahix_adder_net holds everything but the OTA. The
* loop testbenches place the same two parts with a loop probe between the OTA
* outputs and the network, so what they measure is this cell.

.subckt mahix_adder VIP VIN OUTP OUTN SUMP SUMN VCM VBN VBNC VBP VBPC P1 P2 C2VI C2VCM
+ ARST CMRST VDDA VSSA

XNET   VIP VIN OUTP OUTN SUMP SUMN VCM C2VI C2VCM ARST VDDA VSSA mahix_adder_net
XOTA   SUMN SUMP OUTP OUTN OUTP OUTN VCM VBN VBNC VBP VBPC P1 P2 CMRST VDDA VSSA
+ mahix_ota_add

.ends mahix_adder

.subckt mahix_adder_net VIP VIN OUTP OUTN SUMP SUMN VCM C2VI C2VCM ARST VDDA VSSA

* ------------------------------------------------------------------------------
* Input capacitors, C2 = Cq
* ------------------------------------------------------------------------------
* top plate on the summing node, input plate switched
XC2P   SUMP C2BP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XC2N   SUMN C2BN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* 50 fF needs no more than the default gate
XSIP   C2BP VIP C2VIE  C2VIB  VDDA VSSA mahix_tgate
XSIN   C2BN VIN C2VIE  C2VIB  VDDA VSSA mahix_tgate
XSCP   C2BP VCM C2VCME C2VCMB VDDA VSSA mahix_tgate
XSCN   C2BN VCM C2VCME C2VCMB VDDA VSSA mahix_tgate

* ------------------------------------------------------------------------------
* Output coupling trim
* ------------------------------------------------------------------------------
* The drawn core couples each adder output into its own summing node and plate
* B (0.47 fF P side, 0.58 fF N side, extracted). The output sits near VCM before
* ph2 and at Va after, so that charge returns E about 1 % short. The smallest
* kit VPP (0.78 fF) from each output to the other side's summing node turns
* the net coupling to -0.26 fF, which cancels most of the OTA's own 1/(A0 beta).
XCXP   OUTN SUMP VSSA sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield
XCXN   OUTP SUMN VSSA sky130_fd_pr__cap_vpp_01p8x01p8_m1m2_noshield

* ------------------------------------------------------------------------------
* Unity-gain reset
* ------------------------------------------------------------------------------
XSAP   OUTP SUMP ARE ARB VDDA VSSA mahix_tgate
XSAN   OUTN SUMN ARE ARB VDDA VSSA mahix_tgate

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
XDCI   C2VI  C2VIE  C2VIB  VDDA VSSA mahix_drv
XDCV   C2VCM C2VCME C2VCMB VDDA VSSA mahix_drv
XDAR   ARST  ARE    ARB    VDDA VSSA mahix_drv

* ------------------------------------------------------------------------------
* estimated wire loads
* ------------------------------------------------------------------------------
CWSP   SUMP VSSA 20f
CWSN   SUMN VSSA 20f
CWBP   C2BP VSSA 10f
CWBN   C2BN VSSA 10f
CWOP   OUTP VSSA 20f
CWON   OUTN VSSA 20f

.ends mahix_adder_net
