* ==============================================================================
* awahold_cell.spice : 6T retentive bitcell
* ==============================================================================
* Q follows BL: a stored 1 keeps BL high on a read. NMOS sources sit on the
* array ground VSSA and their bodies on VSS, so the lift of VSSA in retention
* gives every off device a negative VGS and a reverse body bias.
* NMOS off-current at ff and 85 C is lowest near W 0.2u at minimum L, because
* the kit's NMOS leaks more at longer L and at the narrowest W.

.subckt awahold_cell BL BLB WL VDDA VSSA VSS

* latch
XPUL Q   QB VDDA VDDA sg13_lv_pmos w=0.15u l=0.70u   $ weak and long: write at sf, hold leakage
XPDL Q   QB VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u   $ 1.5x access: read stability at fs
XPUR QB  Q  VDDA VDDA sg13_lv_pmos w=0.15u l=0.70u   $ weak and long: write at sf, hold leakage
XPDR QB  Q  VSSA VSS  sg13_lv_nmos w=0.30u l=0.13u   $ 1.5x access: read stability at fs

* access
XPGL BL  WL Q    VSS  sg13_lv_nmos w=0.20u l=0.13u   $ least off-current of the NMOS widths
XPGR BLB WL QB   VSS  sg13_lv_nmos w=0.20u l=0.13u   $ least off-current of the NMOS widths

.ends awahold_cell
