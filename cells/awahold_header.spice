* ==============================================================================
* awahold_header.spice : array rails, active and retention
* ==============================================================================
* RETV high turns every MPV stage, the replica rail and the footer off. RETR
* low turns MPR on. MPV comes on in two stages at wake: MPV1 first, then MPV2
* once RETV's delayed copy has fallen too. Both stages turn off together.

.subckt awahold_header VDD VRET VDDA VSSA RVDD RETV RETR VSS

* ------------------------------------------------------------------------------
* Active header, staged
* ------------------------------------------------------------------------------
* Thick oxide keeps the retention off-current low. Together 94 um for about
* 0.3 kohm at ss 1.08 V 85 C: in a burst of writes the precharge refills a
* full-swing bitline in every column each cycle through these devices, and
* VDDA must start the read that follows near 1.0 V.
XMPV1 VDDA RETV  VDD VDD sg13_hv_pmos w=4u  l=0.45u ng=1    $ small first stage: bounded in-rush
XMPV2 VDDA RETV2 VDD VDD sg13_hv_pmos w=90u l=0.45u ng=20   $ the rest of the on-resistance

* stage delay, RETV through an RC of about 50 kohm and 55 fF
XPSD1 SD1  RETV VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNSD1 SD1  RETV VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XRSD  SD1  SD2  VSS rhigh w=0.5u l=18u
XCSD  SD2  VSS  cap_cmim w=6u l=6u
XPSD2 RETVD SD2 VDD VDD sg13_lv_pmos w=0.4u l=0.13u
XNSD2 RETVD SD2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u

* stage 2 gate, OR of RETV and its delayed copy: off at once, on late
XPOA  OR1   RETV  VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPOB  ORN   RETVD OR1 VDD sg13_lv_pmos w=0.8u l=0.13u
XNOA  ORN   RETV  VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XNOB  ORN   RETVD VSS VSS sg13_lv_nmos w=0.2u l=0.13u
XPOI  RETV2 ORN   VDD VDD sg13_lv_pmos w=2u   l=0.13u       $ 90 um of thick gate off within the sleep gap
XNOI  RETV2 ORN   VSS VSS sg13_lv_nmos w=1u   l=0.13u       $ slow turn-on, a second bound on the in-rush

* ------------------------------------------------------------------------------
* Retention header
* ------------------------------------------------------------------------------
* Thin oxide because the gate sees only 0.5 V of drive with the n-well on VDD.
* L of 0.25u beats minimum length here (halo raises the short-channel Vth)
* and cuts the active-mode leak into VRET. Width for 150 nA within 5 mV at ss 0 C.
XMPR VDDA RETR VRET VDD sg13_lv_pmos w=24u l=0.25u ng=4

* ------------------------------------------------------------------------------
* Replica rail
* ------------------------------------------------------------------------------
* Off in retention with its gate at VDD, 0.8 V above VDDA, so the replica
* column draws only this device's off-current from VDDA.
XMPS RVDD RETV VDDA VDD sg13_lv_pmos w=10u l=0.13u ng=2     $ 30 mV at the replica's read and precharge peak

* ------------------------------------------------------------------------------
* Array ground
* ------------------------------------------------------------------------------
* The footer ties VSSA to VSS while MPV1 is on. In retention the diode clamp
* alone carries the array's current, so VSSA rises until the held cells'
* leakage meets the clamp's and the footer's off-current (about 0.1 V). The
* diode and the cells' off devices are both sg13_lv NMOS in subthreshold, so
* the level tracks process and temperature without any feedback loop.
XPFG FOOT  RETV VDD VDD sg13_lv_pmos w=4u l=0.13u           $ 48 um footer gate
XNFG FOOT  RETV VSS VSS sg13_lv_nmos w=2u l=0.13u
XNFT VSSA  FOOT VSS VSS sg13_lv_nmos w=48u l=0.13u ng=16    $ 21 ohm at ss 85 C: a row's read within 20 mV
XNCL VSSA  VSSA VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4     $ diode: about 0.1 V at 256 held cells, ff 85 C

.ends awahold_header
