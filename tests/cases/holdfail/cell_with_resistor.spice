* ==============================================================================
* cell_with_resistor.spice : bitcell with an element the reader rejects
* ==============================================================================

.subckt awahold_cell BL BLB WL VDDA VSSA VSS
XPUL Q   QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XPDL Q   QB VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u
XPUR QB  Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XPDR QB  Q  VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u
XPGL BL  WL Q    VSS  sg13_lv_nmos w=0.20u l=0.13u
XPGR BLB WL QB   VSS  sg13_lv_nmos w=0.20u l=0.13u
R1 Q VSS 1meg
.ends awahold_cell
