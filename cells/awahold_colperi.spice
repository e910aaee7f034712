* ==============================================================================
* awahold_colperi.spice : column precharge, equaliser and write driver
* ==============================================================================

.subckt awahold_colperi BL BLB PREB WDRV D RET VDDA VDD VSS

* precharge and equalise from VDDA
XPPL BL   PREB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u    $ 25 fF full swing in 0.3 ns at ss
XPPR BLB  PREB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u    $ same as BL side
XPEQ BL   PREB BLB  VDDA sg13_lv_pmos w=0.30u l=0.13u    $ settles the last few mV only

* data inverter
XNDI DB   D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u    $ drives one gate
XPDI DB   D    VDD  VDD  sg13_lv_pmos w=0.25u l=0.13u

* data gates, both low in retention
* DT = NOR(DB, RET) and DC = NOR(D, RET), so neither data device of the write
* paths conducts while the bitlines hold VDDA.
XPTA TM   DB   VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u    $ two in series
XPTB DT   RET  TM   VDD  sg13_lv_pmos w=0.50u l=0.13u
XNTA DT   DB   VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XNTB DT   RET  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XPCA CM   D    VDD  VDD  sg13_lv_pmos w=0.50u l=0.13u    $ two in series
XPCB DC   RET  CM   VDD  sg13_lv_pmos w=0.50u l=0.13u
XNCA DC   D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u
XNCB DC   RET  VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u

* write driver, enable next to the bitline
XNWL BL   WDRV WML  VSS  sg13_lv_nmos w=0.60u l=0.13u    $ beats a 0.15u cell pull-up tenfold
XNDL WML  DC   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XNWR BLB  WDRV WMR  VSS  sg13_lv_nmos w=0.60u l=0.13u
XNDR WMR  DT   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u

.ends awahold_colperi
