* ==============================================================================
* mahix_quantizer.sp  3-bit SAR quantizer core with residue capacitor
* ==============================================================================
* Every MIM unit is its own instance (Cq = 50 fF, 5 x 5 um), so each unit draws
* its own mismatch. Top plates (c0) face the comparator, so the parasitic of
* the lower plate sits on driven nodes.

.subckt mahix_quantizer VINP VINN VREFP VREFN VCM AOUTP AOUTN SUMP SUMN CMP
+ SAMP TOPEN CDVG CDVCM CDRST QP2 QP1 QP0 QN2 QN1 QN0 STROBE VDDA VSSA

* ------------------------------------------------------------------------------
* Switch drivers
* ------------------------------------------------------------------------------
XDSAMP  SAMP   sampe   sampb   VDDA VSSA mahix_drv
XDTOP   TOPEN  topene  topenb  VDDA VSSA mahix_drv
XDVG    CDVG   cdvge   cdvgb   VDDA VSSA mahix_drv
XDVCM   CDVCM  cdvcme  cdvcmb  VDDA VSSA mahix_drv
XDRST   CDRST  cdrste  cdrstb  VDDA VSSA mahix_drv
XDQP2   QP2    qp2e    qp2b    VDDA VSSA mahix_drv
XDQP1   QP1    qp1e    qp1b    VDDA VSSA mahix_drv
XDQP0   QP0    qp0e    qp0b    VDDA VSSA mahix_drv
XDQN2   QN2    qn2e    qn2b    VDDA VSSA mahix_drv
XDQN1   QN1    qn1e    qn1b    VDDA VSSA mahix_drv
XDQN0   QN0    qn0e    qn0b    VDDA VSSA mahix_drv
XDSTB   STROBE strobee strobeb VDDA VSSA mahix_drv

* ------------------------------------------------------------------------------
* SAR DAC and residue capacitor, P side
* ------------------------------------------------------------------------------
XCP2A topp bp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP2B topp bp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP2C topp bp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP2D topp bp2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP1A topp bp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP1B topp bp1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCP0  topp bp0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCDP  topp cdbp sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* ------------------------------------------------------------------------------
* SAR DAC and residue capacitor, N side
* ------------------------------------------------------------------------------
XCN2A topn bn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN2B topn bn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN2C topn bn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN2D topn bn2 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN1A topn bn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN1B topn bn1 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCN0  topn bn0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCDN  topn cdbn sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* ------------------------------------------------------------------------------
* Bottom-plate switches
* ------------------------------------------------------------------------------
* Reference gates at the default 0.84 / 1.68, input gates at twice that. Their
* charge lands on driven or floating bottom plates and never moves top-plate
* charge.
* The input gates run near mid-rail, where at ss_cold both halves sit close to
* threshold, and the bottom plates must reach VIN by the top-plate release at
* 3.5. At the default width the Vth draws of these gates alone moved the
* residue by up to 2.5 mV at VIN near 0.9 V (mismatch sample 15 at ss_cold,
* extracted core, rerun with these gates at nominal Vth).
XSP2I bp2 VINP  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSP2P bp2 VREFP qp2e  qp2b  VDDA VSSA mahix_tgate
XSP2N bp2 VREFN qn2e  qn2b  VDDA VSSA mahix_tgate
XSP1I bp1 VINP  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSP1P bp1 VREFP qp1e  qp1b  VDDA VSSA mahix_tgate
XSP1N bp1 VREFN qn1e  qn1b  VDDA VSSA mahix_tgate
XSP0I bp0 VINP  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSP0P bp0 VREFP qp0e  qp0b  VDDA VSSA mahix_tgate
XSP0N bp0 VREFN qn0e  qn0b  VDDA VSSA mahix_tgate

XSN2I bn2 VINN  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSN2P bn2 VREFN qp2e  qp2b  VDDA VSSA mahix_tgate
XSN2N bn2 VREFP qn2e  qn2b  VDDA VSSA mahix_tgate
XSN1I bn1 VINN  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSN1P bn1 VREFN qp1e  qp1b  VDDA VSSA mahix_tgate
XSN1N bn1 VREFP qn1e  qn1b  VDDA VSSA mahix_tgate
XSN0I bn0 VINN  sampe sampb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSN0P bn0 VREFN qp0e  qp0b  VDDA VSSA mahix_tgate
XSN0N bn0 VREFP qn0e  qn0b  VDDA VSSA mahix_tgate

* ------------------------------------------------------------------------------
* Top-plate and residue switches
* ------------------------------------------------------------------------------
* Top plates to the adder outputs. The 400 fF top must settle to 0.1 mV in
* 3 ticks at ss_cold, where a minimum gate is 240 kOhm at mid-rail (Va = 0 is
* the worst case), so 3x minimum: 11 time constants. Its channel charge at
* 3.5 follows Va and shows as a Va gain error of about 0.4 %, the largest
* residue term at tt, so it is no wider. Beside the wider input gates, 4x
* minimum here took 0.3 mV off the worst draw at ss_cold and added 0.6 mV to
* the worst at tt (samples 15 and 6, extracted core with the widths scaled).
XSTP topp AOUTP topene topenb VDDA VSSA mahix_tgate wn=1.26 wp=2.52
XSTN topn AOUTN topene topenb VDDA VSSA mahix_tgate wn=1.26 wp=2.52

* Plate B to the adder summing nodes. It sits inside the adder's ph2 loop in
* series with Cd, so 4x minimum (60 kOhm at mid-rail, ss_cold) keeps its pole
* with Cd above 50 MHz. Its charge at 3.5 is cleared when plate B goes to VCM.
XSGP cdbp SUMP cdvge cdvgb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSGN cdbn SUMN cdvge cdvgb VDDA VSSA mahix_tgate wn=1.68 wp=3.36

* Hold switch. The last SAR step kicks plate B by about 0.1 V through Cd, and
* it must be back at VCM 60 ns later, at ss_cold and mid-rail. At 2x minimum
* the Vth draws of the pair moved the residue by up to 1.6 mV in every cycle
* (mismatch sample 15 at ss_cold, extracted core), and 4x minimum takes up to
* 0.6 mV off that. Its charge at the hold is common to both sides.
XSCP cdbp VCM cdvcme cdvcmb VDDA VSSA mahix_tgate wn=1.68 wp=3.36
XSCN cdbn VCM cdvcme cdvcmb VDDA VSSA mahix_tgate wn=1.68 wp=3.36

* residue reset, used in reset cycles only
XSRP topp cdbp cdrste cdrstb VDDA VSSA mahix_tgate wn=0.42 wp=0.84
XSRN topn cdbn cdrste cdrstb VDDA VSSA mahix_tgate wn=0.42 wp=0.84

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
XCMP topp topn strobee CMP VDDA VSSA mahix_comparator

.ends mahix_quantizer
