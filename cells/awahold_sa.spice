* ==============================================================================
* awahold_sa.spice : StrongARM sense amplifier with offset trim
* ==============================================================================
* The trim bank is a set of NMOS capacitors whose channels sit on the TC lines,
* so a magnitude bit set to 1 turns its capacitor off. With TC6 high the bank
* hangs on Y and a full dummy on X, so the code leaves X heavier than Y and
* raises the trip point INP - INN. With TC6 low the two swap. At magnitude 0
* bank and dummy match, so code 0 adds nothing.

.subckt awahold_sa INP INN SAE OUTP OUTN TC0 TC1 TC2 TC3 TC4 TC5 TC6 VDD VSS

* tail
XNT  S    SAE  VSS  VSS  sg13_lv_nmos w=2.00u l=0.13u

* input pair
XN1  X    INP  S    VSS  sg13_lv_nmos w=4.00u l=0.26u ng=2    $ 1 um2 for 5.5 mV sigma
XN2  Y    INN  S    VSS  sg13_lv_nmos w=4.00u l=0.26u ng=2

* cross-coupled latch
XN3  OUTN OUTP X    VSS  sg13_lv_nmos w=1.00u l=0.13u
XN4  OUTP OUTN Y    VSS  sg13_lv_nmos w=1.00u l=0.13u
XP3  OUTN OUTP VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u
XP4  OUTP OUTN VDD  VDD  sg13_lv_pmos w=1.00u l=0.13u

* reset
XPR1 OUTN SAE  VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u
XPR2 OUTP SAE  VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u
XPR3 X    SAE  VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u
XPR4 Y    SAE  VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u

* side select
XNSI TC6B TC6  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XPSI TC6B TC6  VDD  VDD  sg13_lv_pmos w=0.15u l=0.13u

* bank and dummy steering
XPXB X    TC6  BANK VDD  sg13_lv_pmos w=1.00u l=0.13u    $ bank charge passes in under 0.1 ns
XPXD X    TC6B DUMMY VDD sg13_lv_pmos w=1.00u l=0.13u
XPYB Y    TC6B BANK VDD  sg13_lv_pmos w=1.00u l=0.13u
XPYD Y    TC6  DUMMY VDD sg13_lv_pmos w=1.00u l=0.13u

* bank, binary in unit fingers
XCB0 TC0  BANK TC0  VSS  sg13_lv_nmos w=0.15u l=0.26u         $ LSB, L sets 35 mV range at ss
XCB1 TC1  BANK TC1  VSS  sg13_lv_nmos w=0.30u l=0.26u ng=2
XCB2 TC2  BANK TC2  VSS  sg13_lv_nmos w=0.60u l=0.26u ng=4
XCB3 TC3  BANK TC3  VSS  sg13_lv_nmos w=1.20u l=0.26u ng=8
XCB4 TC4  BANK TC4  VSS  sg13_lv_nmos w=2.40u l=0.26u ng=16
XCB5 TC5  BANK TC5  VSS  sg13_lv_nmos w=4.80u l=0.26u ng=32

* dummy, the bank copied with its channels on VSS
XCD0 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=0.15u l=0.26u
XCD1 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=0.30u l=0.26u ng=2
XCD2 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=0.60u l=0.26u ng=4
XCD3 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=1.20u l=0.26u ng=8
XCD4 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=2.40u l=0.26u ng=16
XCD5 VSS  DUMMY VSS  VSS  sg13_lv_nmos w=4.80u l=0.26u ng=32

.ends awahold_sa
