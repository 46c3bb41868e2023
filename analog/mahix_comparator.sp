* ==============================================================================
* mahix_comparator.sp  double-tail dynamic comparator with output latch
* ==============================================================================
* CLK high evaluates and CLK low resets both stages, so the core draws no
* static current. A NAND latch behind two equal inverters keeps the decision
* while the core is in reset.

.subckt mahix_comparator INP INN CLK OUT VDDA VSSA

* ------------------------------------------------------------------------------
* Clock inverter
* ------------------------------------------------------------------------------
XMCP clkb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN clkb CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* ------------------------------------------------------------------------------
* First stage, integrating preamplifier
* ------------------------------------------------------------------------------
* input pair: 3.36 mV.um Vth mismatch over W.L = 2 um^2 gives 3.4 mV sigma;
* with the latch it comes to 5.2 mV sigma over 20 draws at tt, 3 sigma 16 mV
* (model_comparator deck, schematic, steps of 0.05 ns at most).
* L = 0.5 keeps the gate overlap, and the kickback it carries, near 1 fF
XM1 dip INP tail VSSA sky130_fd_pr__nfet_01v8 W=4.0 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 din INN tail VSSA sky130_fd_pr__nfet_01v8 W=4.0 L=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* Tail, long and narrow: the first stage integrates for about 1 ns, which
* gives the gain that holds the latch offset down, and a 0.5 mV input is still
* decided in 2.4 ns at ss_cold (30 ns allowed; schematic, strobe to OUT, loads
* of the comparator_memory bench). About 0.1 pC a strobe, 0.5 uW at three
* strobes a cycle
XM3 tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Tail precharge to VDDA while CLK is low. It turns the input pair fully off
* between strobes, so the gate charge on the top plates no longer depends on
* how far the floating tail has crept up since the last strobe. This takes
* 0.2 mV off the residue error at ss_cold.
XM25 tail CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* precharge to VDDA while CLK is low, 60 ns available
XM4 dip CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM5 din CLK VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ------------------------------------------------------------------------------
* Second stage, regenerative latch
* ------------------------------------------------------------------------------
* tail switch, on while CLK is high; weak, so regeneration takes about
* 0.5 ns and its charge stays small
XM6 mid clkb VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* cross-coupled pair, minimum length for regeneration speed; the NMOS pair at
* L = 0.3 for matching
XM7 outp outn mid VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 outn outp mid VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 outp outn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 outn outp VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold both outputs low while dip and din are high; the side whose first-stage
* node falls first is released first. L = 0.3 halves their share of the offset
XM11 outp dip VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 outn din VSSA VSSA sky130_fd_pr__nfet_01v8 W=1.0 L=0.3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Latch drivers, one equal inverter on each regeneration node
* ------------------------------------------------------------------------------
* Each node sees one inverter input whatever the latch holds. Driven straight
* into the latch, the gate load of outp and outn followed the held decision.
* Sized as the NOR inputs they replace, so regeneration is no slower.
XM21 setb outp VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 setb outp VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM23 resetb outn VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 resetb outn VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Output latch, NAND set-reset
* ------------------------------------------------------------------------------
* OUT = nand(setb, qb), qb = nand(resetb, OUT). Both inverters are high in
* reset, which holds the state, and outp rising sets OUT high. OUT drives the
* sequencer bridge directly. Stacked NMOS at twice the width pull down as one
* 0.42 device.
* The inverter inputs sit at the foot of each stack, so o1 and qb1 are at VSSA
* in every reset whatever the latch holds. With the feedback input at the foot,
* those nodes held the decision through the wiring next to the top plates and
* moved the residue by 0.3 mV with the last decision (extracted core, tt).
XM13 OUT setb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 OUT qb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 OUT qb o1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM16 o1 setb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XM17 qb resetb VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM18 qb OUT VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XM19 qb OUT qb1 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM20 qb1 resetb VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends mahix_comparator
