* ==============================================================================
* awahold_sa.spice : StrongARM sense amplifier with offset trim
* ==============================================================================
* One bank of NMOS capacitors serves both drain nodes. Its gates sit on BANK,
* and a matching load of the same fingers, channels on VDD, sits on DUMMY. The
* side bit TC7 connects BANK to X and DUMMY to Y (TC7 high, which raises the
* trip point INP - INN) or the reverse, so both nodes always carry 127 fingers
* and codes 0 and 128 load them alike. Magnitude bit k turns on 2^k unit
* fingers: its inverter pulls their channels to VSS, and the charge returns
* through that inverter, not through the TC line.
*
* BANK and DUMMY have reset devices of their own. Recharged through the side
* switches alone, BANK held X 40 mV below Y at the next decision at ss, and
* the trip point moved back as units were added.
*
* The side switches' channels and junctions load X and Y in place of fixed
* capacitors. The unit is sized so that 127 units reach 6 sigma plus the
* mean at ss while one unit stays under 1 mV at ff.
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
XPRB BANK  SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2    $ as X; the side switch is weak near mid-rail at ss
XPRD DUMMY SAE  VDD  VDD  sg13_lv_pmos w=2.00u l=0.13u ng=2

* side select
XNSI TC7B  TC7   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XPSI TC7B  TC7   VDD   VDD  sg13_lv_pmos w=0.90u l=0.13u
XSXB X     TC7B  BANK  VDD  sg13_lv_pmos w=24.00u l=0.13u ng=12  $ wider adds more junction than it saves in lag at ss
XSYB Y     TC7   BANK  VDD  sg13_lv_pmos w=24.00u l=0.13u ng=12
XSXD X     TC7   DUMMY VDD  sg13_lv_pmos w=24.00u l=0.13u ng=12
XSYD Y     TC7B  DUMMY VDD  sg13_lv_pmos w=24.00u l=0.13u ng=12

* bit inverters, binary like the bank
XNB0 C0    TC0   VSS   VSS  sg13_lv_nmos w=0.15u l=0.13u
XPB0 C0    TC0   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNB1 C1    TC1   VSS   VSS  sg13_lv_nmos w=0.30u l=0.13u
XPB1 C1    TC1   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNB2 C2    TC2   VSS   VSS  sg13_lv_nmos w=0.60u l=0.13u
XPB2 C2    TC2   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNB3 C3    TC3   VSS   VSS  sg13_lv_nmos w=1.20u l=0.13u
XPB3 C3    TC3   VDD   VDD  sg13_lv_pmos w=0.30u l=0.13u
XNB4 C4    TC4   VSS   VSS  sg13_lv_nmos w=2.40u l=0.13u ng=2
XPB4 C4    TC4   VDD   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNB5 C5    TC5   VSS   VSS  sg13_lv_nmos w=4.80u l=0.13u ng=4
XPB5 C5    TC5   VDD   VDD  sg13_lv_pmos w=1.20u l=0.13u ng=2
XNB6 C6    TC6   VSS   VSS  sg13_lv_nmos w=9.60u l=0.13u ng=8
XPB6 C6    TC6   VDD   VDD  sg13_lv_pmos w=2.40u l=0.13u ng=4

* bank, binary in unit fingers
XCB0 C0    BANK  C0    VSS  sg13_lv_nmos w=0.15u l=0.58u ng=1    $ 0.15/0.58 um unit, under 1 mV a step at ff
XCB1 C1    BANK  C1    VSS  sg13_lv_nmos w=0.30u l=0.58u ng=2
XCB2 C2    BANK  C2    VSS  sg13_lv_nmos w=0.60u l=0.58u ng=4
XCB3 C3    BANK  C3    VSS  sg13_lv_nmos w=1.20u l=0.58u ng=8
XCB4 C4    BANK  C4    VSS  sg13_lv_nmos w=2.40u l=0.58u ng=16
XCB5 C5    BANK  C5    VSS  sg13_lv_nmos w=4.80u l=0.58u ng=32
XCB6 C6    BANK  C6    VSS  sg13_lv_nmos w=9.60u l=0.58u ng=64

* matching load, every finger off
XCBD VDD   DUMMY VDD   VSS  sg13_lv_nmos w=19.05u l=0.58u ng=127 $ the bank at code 0, for either side

.ends awahold_sa
