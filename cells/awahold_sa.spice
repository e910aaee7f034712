* ==============================================================================
* awahold_sa.spice : StrongARM sense amplifier with offset trim
* ==============================================================================
* Each drain node has its own trim bank, NMOS capacitors with their gates on X
* or Y. The side bit enables the bank on X (TC6 high, which raises the trip
* point INP - INN) or on Y, and the magnitude bits turn on its binary-weighted
* capacitors: a NAND of the bit and the side pulls the channels of a
* capacitor to VSS, and the charge returns through that gate, not through the
* TC line. At code 0 both banks are off, so X and Y carry the same load.
*
* The input pair carries about 2 um2 of gate a side, so its charge at SAE is a
* fifth of the wide pair's and a quarter of the bitline's own. The latch NMOS
* conduct the pair's current while the outputs fall, so their threshold
* mismatch is referred to the input by gm(latch) / gm(pair). W cancels out of
* that ratio and L does not: the latch NMOS are long and wide, and the tail
* current is set where a 0.1 mV input resolves as fast as with the wide pair
* at ss 85 C.

.subckt awahold_sa INP INN SAE OUTP OUTN TC0 TC1 TC2 TC3 TC4 TC5 TC6 VDD VSS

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
XPR3 X    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2     $ X and its bank at code 63 back to VDD in the 1.3 ns low phase
XPR4 Y    SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2

* side select
XNSI TC6B  TC6   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XPSI TC6B  TC6   VDD   VDD  sg13_lv_pmos w=0.45u l=0.13u

* bit drivers of the X bank, binary like the bank
XNX0A CX0   TC0   MX0   VSS  sg13_lv_nmos w=0.15u l=0.13u
XNX0B MX0   TC6   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XPX0A CX0   TC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX0B CX0   TC6   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX1A CX1   TC1   MX1   VSS  sg13_lv_nmos w=0.15u l=0.13u
XNX1B MX1   TC6   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XPX1A CX1   TC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX1B CX1   TC6   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX2A CX2   TC2   MX2   VSS  sg13_lv_nmos w=0.30u l=0.13u
XNX2B MX2   TC6   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XPX2A CX2   TC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX2B CX2   TC6   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX3A CX3   TC3   MX3   VSS  sg13_lv_nmos w=0.60u l=0.13u
XNX3B MX3   TC6   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XPX3A CX3   TC3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPX3B CX3   TC6   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNX4A CX4   TC4   MX4   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=2
XNX4B MX4   TC6   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=2
XPX4A CX4   TC4   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XPX4B CX4   TC6   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNX5A CX5   TC5   MX5   VSS  sg13_lv_nmos w=2.40u l=0.13u ng=4
XNX5B MX5   TC6   VSS   VSS  sg13_lv_nmos w=2.40u l=0.13u ng=4
XPX5A CX5   TC5   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XPX5B CX5   TC6   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2

* bit drivers of the Y bank, binary like the bank
XNY0A CY0   TC0   MY0   VSS  sg13_lv_nmos w=0.15u l=0.13u
XNY0B MY0   TC6B  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XPY0A CY0   TC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY0B CY0   TC6B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY1A CY1   TC1   MY1   VSS  sg13_lv_nmos w=0.15u l=0.13u
XNY1B MY1   TC6B  VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XPY1A CY1   TC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY1B CY1   TC6B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY2A CY2   TC2   MY2   VSS  sg13_lv_nmos w=0.30u l=0.13u
XNY2B MY2   TC6B  VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XPY2A CY2   TC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY2B CY2   TC6B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY3A CY3   TC3   MY3   VSS  sg13_lv_nmos w=0.60u l=0.13u
XNY3B MY3   TC6B  VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XPY3A CY3   TC3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XPY3B CY3   TC6B  VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNY4A CY4   TC4   MY4   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=2
XNY4B MY4   TC6B  VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u ng=2
XPY4A CY4   TC4   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XPY4B CY4   TC6B  VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNY5A CY5   TC5   MY5   VSS  sg13_lv_nmos w=2.40u l=0.13u ng=4
XNY5B MY5   TC6B  VSS   VSS  sg13_lv_nmos w=2.40u l=0.13u ng=4
XPY5A CY5   TC5   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XPY5B CY5   TC6B  VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2

* X bank, binary in unit fingers
XCX0 CX0   X     CX0   VSS  sg13_lv_nmos w=0.15u l=0.22u
XCX1 CX1   X     CX1   VSS  sg13_lv_nmos w=0.30u l=0.24u ng=2
XCX2 CX2   X     CX2   VSS  sg13_lv_nmos w=0.60u l=0.24u ng=4
XCX3 CX3   X     CX3   VSS  sg13_lv_nmos w=1.20u l=0.24u ng=8
XCX4 CX4   X     CX4   VSS  sg13_lv_nmos w=2.40u l=0.24u ng=16
XCX5 CX5   X     CX5   VSS  sg13_lv_nmos w=4.80u l=0.24u ng=32

* Y bank, binary in unit fingers
XCY0 CY0   Y     CY0   VSS  sg13_lv_nmos w=0.15u l=0.22u
XCY1 CY1   Y     CY1   VSS  sg13_lv_nmos w=0.30u l=0.24u ng=2
XCY2 CY2   Y     CY2   VSS  sg13_lv_nmos w=0.60u l=0.24u ng=4
XCY3 CY3   Y     CY3   VSS  sg13_lv_nmos w=1.20u l=0.24u ng=8
XCY4 CY4   Y     CY4   VSS  sg13_lv_nmos w=2.40u l=0.24u ng=16
XCY5 CY5   Y     CY5   VSS  sg13_lv_nmos w=4.80u l=0.24u ng=32

.ends awahold_sa
