* ==============================================================================
* awahold_sa.spice : StrongARM sense amplifier with offset trim
* ==============================================================================
* Each drain node has its own bank of NMOS capacitors with their gates on X or
* Y. The side bit TC7 selects the bank on X (TC7 high, which raises the trip
* point INP - INN) or on Y, and magnitude bit k turns on 2^k unit fingers of
* it: a NAND of the bit and the side pulls the channels of a capacitor to VSS,
* and the charge returns through that gate, not through the TC line. The two
* NANDs of each node share one side device in their pull-down. At code 0 both
* banks are off, so X and Y carry the same load.
*
* A fixed load on each drain node (a capacitor and the node's wiring) makes
* one unit move the trip point less at ff against ss, so 127 units reach 6
* sigma plus the mean at ss while one unit stays under 1 mV at ff.
*
* The input pair carries about 2 um2 of gate a side, so its charge at SAE is a
* fifth of the wide pair's and a quarter of the bitline's own. The latch NMOS
* conduct the pair's current while the outputs fall, so their threshold
* mismatch is referred to the input by gm(latch) / gm(pair). W cancels out of
* that ratio and L does not: the latch NMOS are long and wide, and the tail
* current is set where a 0.1 mV input resolves as fast as with the wide pair
* at ss 85 C.

.subckt awahold_sa INP INN SAE OUTP OUTN TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 VDD VSS

* tail
XNT  S    SAE  VSS  VSS  sg13_lv_nmos w=4.00u l=0.13u ng=2     $ speed; a smaller tail lowers the offset little

* input pair
XN1  X    INP  S    VSS  sg13_lv_nmos w=14.00u l=0.14u ng=4   $ 1.96 um2 for 3.8 mV, W/L for the gm that refers the latch down
XN2  Y    INN  S    VSS  sg13_lv_nmos w=14.00u l=0.14u ng=4

* cross-coupled latch
XN3  OUTN OUTP X    VSS  sg13_lv_nmos w=8.00u l=0.60u ng=4     $ L sets the referred offset, W the speed
XN4  OUTP OUTN Y    VSS  sg13_lv_nmos w=8.00u l=0.60u ng=4
XP3  OUTN OUTP VDD  VDD  sg13_lv_pmos w=4.00u l=0.30u ng=2     $ 1.2 um2, 3.1 mV share at 0.45 um2
XP4  OUTP OUTN VDD  VDD  sg13_lv_pmos w=4.00u l=0.30u ng=2

* reset
XPR1 OUTN SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2     $ at 1 um the extraction carried a decision into the next
XPR2 OUTP SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2
XPR3 X    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2
XPR4 Y    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2

* fixed load
XCDX VSS   X     VSS   VSS  sg13_lv_nmos w=1.20u l=1.00u ng=1     $ 1.2 um2 beside about 44 fF of wiring on X
XCDY VSS   Y     VSS   VSS  sg13_lv_nmos w=1.20u l=1.00u ng=1

* side select
XNSI TC7B  TC7   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XPSI TC7B  TC7   VDD   VDD  sg13_lv_pmos w=0.90u l=0.13u
XNSX PX    TC7   VSS   VSS  sg13_lv_nmos w=19.20u l=0.13u ng=16   $ shared by the X NANDs, wider than their sum
XNSY PY    TC7B  VSS   VSS  sg13_lv_nmos w=19.20u l=0.13u ng=16

* bit drivers of the X bank, binary like the bank
XNX0  CX0   TC0   PX    VSS  sg13_lv_nmos w=0.15u l=0.13u
XPX0A CX0   TC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX0B CX0   TC7   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX1  CX1   TC1   PX    VSS  sg13_lv_nmos w=0.30u l=0.13u
XPX1A CX1   TC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX1B CX1   TC7   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX2  CX2   TC2   PX    VSS  sg13_lv_nmos w=0.60u l=0.13u
XPX2A CX2   TC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX2B CX2   TC7   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX3  CX3   TC3   PX    VSS  sg13_lv_nmos w=1.20u l=0.13u
XPX3A CX3   TC3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX3B CX3   TC7   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX4  CX4   TC4   PX    VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2
XPX4A CX4   TC4   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XPX4B CX4   TC7   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNX5  CX5   TC5   PX    VSS  sg13_lv_nmos w=4.80u l=0.13u ng=4
XPX5A CX5   TC5   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XPX5B CX5   TC7   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XNX6  CX6   TC6   PX    VSS  sg13_lv_nmos w=9.60u l=0.13u ng=8
XPX6A CX6   TC6   VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ng=4
XPX6B CX6   TC7   VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ng=4

* bit drivers of the Y bank, binary like the bank
XNY0  CY0   TC0   PY    VSS  sg13_lv_nmos w=0.15u l=0.13u
XPY0A CY0   TC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY0B CY0   TC7B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY1  CY1   TC1   PY    VSS  sg13_lv_nmos w=0.30u l=0.13u
XPY1A CY1   TC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY1B CY1   TC7B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY2  CY2   TC2   PY    VSS  sg13_lv_nmos w=0.60u l=0.13u
XPY2A CY2   TC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY2B CY2   TC7B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY3  CY3   TC3   PY    VSS  sg13_lv_nmos w=1.20u l=0.13u
XPY3A CY3   TC3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY3B CY3   TC7B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY4  CY4   TC4   PY    VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2
XPY4A CY4   TC4   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XPY4B CY4   TC7B  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNY5  CY5   TC5   PY    VSS  sg13_lv_nmos w=4.80u l=0.13u ng=4
XPY5A CY5   TC5   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XPY5B CY5   TC7B  VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XNY6  CY6   TC6   PY    VSS  sg13_lv_nmos w=9.60u l=0.13u ng=8
XPY6A CY6   TC6   VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ng=4
XPY6B CY6   TC7B  VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ng=4

* X bank, binary in unit fingers
XCX0  CX0   X     CX0   VSS  sg13_lv_nmos w=0.15u l=0.34u ng=1   $ 0.15/0.34 um unit, under 1 mV a step at ff
XCX1  CX1   X     CX1   VSS  sg13_lv_nmos w=0.30u l=0.34u ng=2
XCX2  CX2   X     CX2   VSS  sg13_lv_nmos w=0.60u l=0.34u ng=4
XCX3  CX3   X     CX3   VSS  sg13_lv_nmos w=1.20u l=0.34u ng=8
XCX4  CX4   X     CX4   VSS  sg13_lv_nmos w=2.40u l=0.34u ng=16
XCX5  CX5   X     CX5   VSS  sg13_lv_nmos w=4.80u l=0.34u ng=32
XCX6  CX6   X     CX6   VSS  sg13_lv_nmos w=9.60u l=0.34u ng=64

* Y bank, binary in unit fingers
XCY0  CY0   Y     CY0   VSS  sg13_lv_nmos w=0.15u l=0.34u ng=1
XCY1  CY1   Y     CY1   VSS  sg13_lv_nmos w=0.30u l=0.34u ng=2
XCY2  CY2   Y     CY2   VSS  sg13_lv_nmos w=0.60u l=0.34u ng=4
XCY3  CY3   Y     CY3   VSS  sg13_lv_nmos w=1.20u l=0.34u ng=8
XCY4  CY4   Y     CY4   VSS  sg13_lv_nmos w=2.40u l=0.34u ng=16
XCY5  CY5   Y     CY5   VSS  sg13_lv_nmos w=4.80u l=0.34u ng=32
XCY6  CY6   Y     CY6   VSS  sg13_lv_nmos w=9.60u l=0.34u ng=64

.ends awahold_sa
