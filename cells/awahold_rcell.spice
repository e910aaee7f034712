* ==============================================================================
* awahold_rcell.spice : replica bitcell with a tied state
* ==============================================================================
* TIE at VDDA holds Q low, so the cell pulls BL down whenever WL is high.
* TIE at VSS holds Q high, so the cell only loads WL and BL.

.subckt awahold_rcell BL WL TIE VDDA VSSA VSS

* half latch, input tied
XPUL Q   TIE VDDA VDDA sg13_lv_pmos w=0.15u l=0.70u   $ as the bitcell
XPDL Q   TIE VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u   $ as the bitcell, so read current tracks

* access
XPGL BL  WL  Q    VSS  sg13_lv_nmos w=0.20u l=0.13u   $ as the bitcell, so read current tracks

.ends awahold_rcell
