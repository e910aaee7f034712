* ==============================================================================
* awahold_colperi.spice : column precharge, equaliser and write driver
* ==============================================================================

.subckt awahold_colperi BL BLB PREB WDRV D VDDA VDD VSS

* precharge and equalise from VDDA
XPPL BL   PREB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u    $ 25 fF full swing in 0.3 ns at ss
XPPR BLB  PREB VDDA VDDA sg13_lv_pmos w=0.40u l=0.13u    $ same as BL side
XPEQ BL   PREB BLB  VDDA sg13_lv_pmos w=0.30u l=0.13u    $ settles the last few mV only

* data inverter
XNDI DB   D    VSS  VSS  sg13_lv_nmos w=0.15u l=0.13u    $ drives two gates
XPDI DB   D    VDD  VDD  sg13_lv_pmos w=0.25u l=0.13u

* write driver, enable next to the bitline
XNWL BL   WDRV WML  VSS  sg13_lv_nmos w=0.60u l=0.13u    $ beats a 0.15u cell pull-up tenfold
XNDL WML  DB   VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u
XNWR BLB  WDRV WMR  VSS  sg13_lv_nmos w=0.60u l=0.13u
XNDR WMR  D    VSS  VSS  sg13_lv_nmos w=0.60u l=0.13u

.ends awahold_colperi
