* ==============================================================================
* awahold_outlatch.spice : sense output SR latch and Q driver
* ==============================================================================
* OUTN low sets Q, OUTP low clears it, both high hold. Each amplifier output
* drives one inverter only, so its load is the same whatever Q holds. Loaded
* directly by a NAND latch, the held state shifted the trip point by over 1 mV.
* The inverters trip low, near 0.35 V, below the level where both amplifier
* outputs hover while a small input resolves.

.subckt awahold_outlatch OUTP OUTN Q VDD VSS

* input inverters
XNIS SET  OUTN VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XPIS SET  OUTN VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u    $ weak, for the low trip
XNIR RST  OUTP VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XPIR RST  OUTP VDD  VDD  sg13_lv_pmos w=0.30u l=0.13u

* NOR latch, QT high holds a 1
XNT1 QT   RST  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XNT2 QT   QC   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XPT1 PT   RST  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XPT2 QT   QC   PT   VDD  sg13_lv_pmos w=0.60u l=0.13u
XNC1 QC   SET  VSS  VSS  sg13_lv_nmos w=0.30u l=0.13u
XNC2 QC   QT   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XPC1 PC   SET  VDD  VDD  sg13_lv_pmos w=0.60u l=0.13u
XPC2 QC   QT   PC   VDD  sg13_lv_pmos w=0.60u l=0.13u

* Q driver
XNQ  Q    QC   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u    $ flip-flop D and 10 fF in 60 ps
XPQ  Q    QC   VDD  VDD  sg13_lv_pmos w=0.90u l=0.13u

.ends awahold_outlatch
