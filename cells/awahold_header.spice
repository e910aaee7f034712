* ==============================================================================
* awahold_header.spice : array rail header, active and retention
* ==============================================================================

.subckt awahold_header VDD VRET VDDA RETV RETR

* active header
* Thick oxide keeps the retention off-current low. Width for 1 kohm at ss
* 1.08 V 85 C with margin (about 0.7 kohm).
XMPV VDDA RETV VDD  VDD sg13_hv_pmos w=40u l=0.45u ng=8

* retention header
* Thin oxide because the gate sees only 0.5 V of drive with the n-well on VDD.
* L of 0.25u beats minimum length here (halo raises the short-channel Vth)
* and cuts the active-mode leak into VRET. Width for 150 nA within 5 mV at ss 0 C.
XMPR VDDA RETR VRET VDD sg13_lv_pmos w=24u l=0.25u ng=4

.ends awahold_header
