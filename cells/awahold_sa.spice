* ==============================================================================
* awahold_sa.spice : StrongARM sense amplifier with offset trim
* ==============================================================================
* The trim bank is a set of NMOS capacitors with their gates on BANK. Each
* magnitude bit has its own local driver, so a bit set to 1 pulls the channels
* of its capacitor to VSS and turns it on, and the charge returns through that
* driver, not through the TC line. The side bit steers BANK to X (TC6 high,
* which raises the trip point INP - INN) or to Y, and DUMMY, the bank with
* every bit off, to the other node, so code 0 loads X and Y alike. The
* steering switches are transmission gates, so BANK and DUMMY follow X and Y
* over the whole swing and never float.
*
* The latch NMOS conduct the pair's current while the outputs fall, so their
* threshold mismatch is referred to the input by gm(latch) / gm(pair). W
* cancels out of that ratio and L does not: the latch NMOS are long, and the
* pair is wide and carries a large tail current. The latch devices are kept
* short enough that a 0.1 mV input still resolves within 0.85 ns at ss 0 C.

.subckt awahold_sa INP INN SAE OUTP OUTN TC0 TC1 TC2 TC3 TC4 TC5 TC6 VDD VSS

* tail
XNT  S    SAE  VSS  VSS  sg13_lv_nmos w=3.00u l=0.13u ng=2     $ current for gm(pair), 4 mV less offset than 1.5 um

* input pair
XN1  X    INP  S    VSS  sg13_lv_nmos w=48.00u l=0.20u ng=24   $ 9.6 um2 for 1.7 mV, and the gm that refers the latch down
XN2  Y    INN  S    VSS  sg13_lv_nmos w=48.00u l=0.20u ng=24

* cross-coupled latch
XN3  OUTN OUTP X    VSS  sg13_lv_nmos w=6.00u l=0.30u ng=4     $ L sets the referred offset, W only the speed
XN4  OUTP OUTN Y    VSS  sg13_lv_nmos w=6.00u l=0.30u ng=4
XP3  OUTN OUTP VDD  VDD  sg13_lv_pmos w=6.00u l=0.15u ng=4     $ 0.9 mV share, turns on late in the decision
XP4  OUTP OUTN VDD  VDD  sg13_lv_pmos w=6.00u l=0.15u ng=4

* reset
XPR1 OUTN SAE  VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
XPR2 OUTP SAE  VDD  VDD  sg13_lv_pmos w=1.50u l=0.13u
XPR3 X    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2     $ X back to VDD within 1 ns at ss 0 C
XPR4 Y    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2

* bank and dummy reset
* Reset through the steering gates alone, the node holding the extracted bank
* (53 fF of wiring beside its capacitors) was still 115 mV below the other one
* when SAE rose in the 3 ns trim cycle at ss 0 C, so that side fell first and
* the trim moved the trip point the wrong way.
XPRB BANK  SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2     $ as X's reset, for a load of the same order
XPRD DUMMY SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2     $ copies XPRB so X and Y see the same junctions

* side select
XNSI TC6B TC6  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u    $ holds TC6B against steering gate coupling
XPSI TC6B TC6  VDD  VDD  sg13_lv_pmos w=0.45u l=0.13u

* bank and dummy steering, transmission gates
XPXB X    TC6B BANK  VDD sg13_lv_pmos w=4.00u l=0.13u ng=4    $ passes the upper half of the swing
XNXB X    TC6  BANK  VSS sg13_lv_nmos w=2.00u l=0.13u ng=4    $ passes the lower half, sized with the bank so BANK keeps up with X
XPXD X    TC6  DUMMY VDD sg13_lv_pmos w=4.00u l=0.13u ng=4    $ dummy switches copy the bank's, so X and Y see the same gates
XNXD X    TC6B DUMMY VSS sg13_lv_nmos w=2.00u l=0.13u ng=4
XPYB Y    TC6  BANK  VDD sg13_lv_pmos w=4.00u l=0.13u ng=4
XNYB Y    TC6B BANK  VSS sg13_lv_nmos w=2.00u l=0.13u ng=4
XPYD Y    TC6B DUMMY VDD sg13_lv_pmos w=4.00u l=0.13u ng=4
XNYD Y    TC6  DUMMY VSS sg13_lv_nmos w=2.00u l=0.13u ng=4

* bit drivers, binary like the bank
XNC0 C0   TC0  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u         $ return path of an on bit, the same RC for every bit
XPC0 C0   TC0  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u         $ holds an off bit at VDD
XNC1 C1   TC1  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u ng=2
XPC1 C1   TC1  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u
XNC2 C2   TC2  VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u ng=4
XPC2 C2   TC2  VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u ng=2
XNC3 C3   TC3  VSS  VSS  sg13_lv_nmos w=1.20u l=0.13u ng=8
XPC3 C3   TC3  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u ng=4
XNC4 C4   TC4  VSS  VSS  sg13_lv_nmos w=2.40u l=0.13u ng=16
XPC4 C4   TC4  VDD  VDD  sg13_lv_pmos w=1.20u l=0.13u ng=8
XNC5 C5   TC5  VSS  VSS  sg13_lv_nmos w=4.80u l=0.13u ng=32
XPC5 C5   TC5  VDD  VDD  sg13_lv_pmos w=2.40u l=0.13u ng=16

* bank, binary in unit fingers
XCB0 C0   BANK C0   VSS  sg13_lv_nmos w=0.30u l=0.40u         $ LSB, 0.28 to 1.0 mV over the corners against the wide pair
XCB1 C1   BANK C1   VSS  sg13_lv_nmos w=0.60u l=0.40u ng=2
XCB2 C2   BANK C2   VSS  sg13_lv_nmos w=1.20u l=0.40u ng=4
XCB3 C3   BANK C3   VSS  sg13_lv_nmos w=2.40u l=0.40u ng=8
XCB4 C4   BANK C4   VSS  sg13_lv_nmos w=4.80u l=0.40u ng=16
XCB5 C5   BANK C5   VSS  sg13_lv_nmos w=9.60u l=0.40u ng=32

* dummy, the bank with every bit off
XCD0 VDD  DUMMY VDD VSS  sg13_lv_nmos w=0.30u l=0.40u
XCD1 VDD  DUMMY VDD VSS  sg13_lv_nmos w=0.60u l=0.40u ng=2
XCD2 VDD  DUMMY VDD VSS  sg13_lv_nmos w=1.20u l=0.40u ng=4
XCD3 VDD  DUMMY VDD VSS  sg13_lv_nmos w=2.40u l=0.40u ng=8
XCD4 VDD  DUMMY VDD VSS  sg13_lv_nmos w=4.80u l=0.40u ng=16
XCD5 VDD  DUMMY VDD VSS  sg13_lv_nmos w=9.60u l=0.40u ng=32

.ends awahold_sa
