* ==============================================================================
* awahold_cell.spice : 6T retentive bitcell
* ==============================================================================
* Q follows BL: a stored 1 keeps BL high on a read.

.subckt awahold_cell BL BLB WL VDDA VSS

* latch
XPUL Q   QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XPDL Q   QB VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u
XPUR QB  Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u
XPDR QB  Q  VSS  VSS  sg13_lv_nmos w=0.40u l=0.13u

* access
XPGL BL  WL Q    VSS  sg13_lv_nmos w=0.28u l=0.13u
XPGR BLB WL QB   VSS  sg13_lv_nmos w=0.28u l=0.13u

.ends awahold_cell
