* ==============================================================================
* awahold_col.spice : one column of periphery, sense and output
* ==============================================================================

.subckt awahold_col BL BLB PREB WDRV D RET SAE ISO TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 Q
+ VDDA VDD VSS

* precharge, equalise, write
XPERI BL BLB PREB WDRV D RET VDDA VDD VSS awahold_colperi

* input isolation
XISO BL BLB ISO SAE INP INN VDD VSS awahold_saiso

* sense amplifier and trim bank
XSA INP INN SAE OUTP OUTN TC0 TC1 TC2 TC3 TC4 TC5 TC6 TC7 VDD VSS awahold_sa

* output latch
XOL OUTP OUTN Q VDD VSS awahold_outlatch

* sense output wire, 5 um each
XCWOUTP OUTP VSS cparasitic c=1f
XCWOUTN OUTN VSS cparasitic c=1f

.ends awahold_col
