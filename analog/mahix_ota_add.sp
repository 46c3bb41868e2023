* ==============================================================================
* mahix_ota_add.sp  adder OTA, folded cascode with SC CMFB
* ==============================================================================
* The CMFB senses SENP and SENN, which the parent ties to OUTP and OUTN. Keeping
* them as separate pins lets the loop testbenches open the differential and
* common-mode loops together at the output.

.subckt mahix_ota_add INP INN OUTP OUTN SENP SENN VCM VBN VBNC VBP VBPC P1 P2 CMRST
+ VDDA VSSA

* ------------------------------------------------------------------------------
* Input pair and tail
* ------------------------------------------------------------------------------
* lvt, gm/ID about 19 at 2.6 uA each: gm near 50 uS. Va on the drawn core's top
* plates must settle within 0.5 % in three ticks, and 2.2 uA each left 0.60 %
* at ss_cold. The ss_cold differential margin falls as gm rises (59.8 deg
* here), so the pair is no wider.
XM1    FOLDN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=4.5 L=1 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58
XM2    FOLDP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt W=4.5 L=1 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58

* 5.2 uA, 52 NMOS bias units
XMTAIL TAIL  VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 m=52 mult=52
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Folding sources and PMOS cascodes
* ------------------------------------------------------------------------------
* 5.5 uA each (11 PMOS bias units), 2.6 uA to the input and 2.9 uA to the output
* branch, so a fully steered pair still leaves the folding node its current.
* These two sources are the whole static draw of the cell, 11 uA.
XMP1   FOLDN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1 m=11 mult=11
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP2   FOLDP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1 m=11 mult=11
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* gm/ID about 14 at 2.9 uA; L = 0.5 keeps the folding pole far above the loop
XMPC1  OUTN  VBPC FOLDN VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC2  OUTP  VBPC FOLDP VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* NMOS cascodes and CMFB-controlled sinks
* ------------------------------------------------------------------------------
* gm/ID about 15 at 2.9 uA
XMNC1  OUTN  VBNC SRCN VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC2  OUTP  VBNC SRCP VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* 2.9 uA each (29 units) when CMC equals VBN, the whole sink under CMFB control
XMN1   SRCN  CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 m=29 mult=29
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2   SRCP  CMC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 m=29 mult=29
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* sense capacitors, 50 fF
XCSP   CMC SENP sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCSN   CMC SENN sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* Set A refreshes in P1 and joins the sense capacitors in P2, set B the other
* way round, so both phases see the same CMFB network.
XCAP   CAPT CAPB sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCAN   CANT CANB sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCBP   CBPT CBPB sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
XCBN   CBNT CBNB sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1

* refresh and transfer switches, minimum size for 50 fF
XSA1   CAPT VBN  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA2   CAPB VCM  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA3   CANT VBN  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA4   CANB VCM  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA5   CAPT CMC  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA6   CAPB SENP P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA7   CANT CMC  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSA8   CANB SENN P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB1   CBPT VBN  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB2   CBPB VCM  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB3   CBNT VBN  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB4   CBNB VCM  P2E P2B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB5   CBPT CMC  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB6   CBPB SENP P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB7   CBNT CMC  P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42
XSB8   CBNB SENN P1E P1B VDDA VSSA mahix_tgate wn=0.42 wp=0.42

* Preset: the outputs go to VCM and CMC to VBN, so every CMFB capacitor holds
* its design charge when reset ends. With CMC held, the output switches carry
* the OTA's current mismatch (up to about 1 uA at ss_cold) at mid-rail, so they
* are wide: about 14 kOhm at ss_cold.
XSR1   SENP VCM  RSE RSB VDDA VSSA mahix_tgate wn=6 wp=12
XSR2   SENN VCM  RSE RSB VDDA VSSA mahix_tgate wn=6 wp=12
XSR3   CMC  VBN  RSE RSB VDDA VSSA mahix_tgate wn=0.42 wp=0.42

* switch drivers
XDP1   P1    P1E P1B VDDA VSSA mahix_drv
XDP2   P2    P2E P2B VDDA VSSA mahix_drv
XDRS   CMRST RSE RSB VDDA VSSA mahix_drv

.ends mahix_ota_add
