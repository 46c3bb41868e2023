* ==============================================================================
* mahix_bias.sp  cascode bias lines from the 100 nA reference
* ==============================================================================
* Every branch mirrors the bench current, so the cell has no zero-current state
* and needs no start-up path. Mirrors use the same unit device on both sides
* (NMOS W = 0.5 L = 8 at 0.1 uA, PMOS W = 0.7 L = 2 at 0.5 uA) with m for the
* ratio, because narrow-width effects in the kit move the current density of a
* PMOS by a factor of three between W = 0.7 and W = 12. Every copy made with m
* carries the same mult, because the kit scales its one mismatch draw by
* 1/sqrt(l*w*mult).

.subckt mahix_bias IBIAS VBN VBNC VBP VBPC VDDA VSSA

* ------------------------------------------------------------------------------
* Reference diode, 100 nA
* ------------------------------------------------------------------------------
* one NMOS unit; ten units of gate, about 0.33 pF, on the node
XMREF  IBIAS IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Mirrors into the PMOS diode (0.5 uA) and the VBPC diode (0.4 uA). VBPC sits
* near 0.3 V at ss, against 0.6 V on the reference diode, so L = 8 keeps that
* drain difference under 2 % of current (9.5 % at L = 2, ss_cold).
XMN1   VBP   IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=5 mult=5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2   VBPC  IBIAS VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=8 nf=1 m=4 mult=4
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* PMOS current-source gate VBP
* ------------------------------------------------------------------------------
* one PMOS unit at 0.5 uA, gm/ID about 9
XMPD   VBP   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* feed the VBN diode and the VBNC diode, 0.5 uA each
XMP1   VBN   VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP2   VBNC  VBP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.7 L=2 nf=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* ------------------------------------------------------------------------------
* NMOS current-source gate VBN
* ------------------------------------------------------------------------------
* five NMOS units at 0.5 uA, the density of the OTA tails and sinks
XMND   VBN   VBN  VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=2 nf=1 m=5 mult=5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------
* Long narrow diodes at a low W/L set the cascode gates so that the OTA sinks
* keep about 0.2 V and the folding sources about 0.27 V of drain-source voltage
* at tt (L = 16 and L = 8 picked from a sweep of both lengths).
XMNC   VBNC  VBNC VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=16 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPC   VBPC  VBPC VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends mahix_bias
