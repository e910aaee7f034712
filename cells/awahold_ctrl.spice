* ==============================================================================
* awahold_ctrl.spice : input registers, access timing, retention sequence
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt awahold_ctrl_inv Y A VDD VSS wp=0.4u wn=0.2u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w={wp} l={l}
XN Y A VSS VSS sg13_lv_nmos w={wn} l={l}
.ends awahold_ctrl_inv

.subckt awahold_ctrl_nand2 Y A B VDD VSS wp=0.4u wn=0.4u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A M   VSS sg13_lv_nmos w={wn} l=0.13u
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends awahold_ctrl_nand2

.subckt awahold_ctrl_nand3 Y A B C VDD VSS wp=0.4u wn=0.6u
XPA Y  A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y  B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPC Y  C VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y  A M1  VSS sg13_lv_nmos w={wn} l=0.13u
XNB M1 B M2  VSS sg13_lv_nmos w={wn} l=0.13u
XNC M2 C VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends awahold_ctrl_nand3

* input A on the PMOS next to the output
.subckt awahold_ctrl_nor2 Y A B VDD VSS wp=0.8u wn=0.2u
XPA Y A M   VDD sg13_lv_pmos w={wp} l=0.13u
XPB M B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends awahold_ctrl_nor2

* ------------------------------------------------------------------------------
* Register
* ------------------------------------------------------------------------------
* Static master-slave flip-flop on a shared two-phase clock, 16 devices.
* Master transparent while CK is low, slave while CK is high.

.subckt awahold_ctrl_flop D Q CK CKB VDD VSS

* master
XNM1 D   CKB M1  VSS sg13_lv_nmos w=0.30u l=0.13u
XPM1 D   CK  M1  VDD sg13_lv_pmos w=0.30u l=0.13u
XPM2 M2  M1  VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNM2 M2  M1  VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XPM3 M3  M2  VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ keeper, minimum
XNM3 M3  M2  VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNM4 M3  CK  M1  VSS sg13_lv_nmos w=0.15u l=0.13u
XPM4 M3  CKB M1  VDD sg13_lv_pmos w=0.15u l=0.13u

* slave
XNS1 M2  CK  S1  VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 M2  CKB S1  VDD sg13_lv_pmos w=0.30u l=0.13u
XPS2 Q   S1  VDD VDD sg13_lv_pmos w=1.20u l=0.13u    $ 10 fF of gates and 30 um of wire
XNS2 Q   S1  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XPS3 S3  Q   VDD VDD sg13_lv_pmos w=0.15u l=0.13u    $ keeper, minimum
XNS3 S3  Q   VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XNS4 S3  CKB S1  VSS sg13_lv_nmos w=0.15u l=0.13u
XPS4 S3  CK  S1  VDD sg13_lv_pmos w=0.15u l=0.13u

.ends awahold_ctrl_flop

* Dummy register: the slave path of awahold_ctrl_flop passing a 1 on every
* rising edge, so Q falls with a register's clock-to-Q. S1 is pulled back
* down while CK is low, so Q rises again after each falling edge.
.subckt awahold_ctrl_dummy Q CK CKB VDD VSS

XPM2 M2  VSS VDD VDD sg13_lv_pmos w=0.40u l=0.13u
XNM2 M2  VSS VSS VSS sg13_lv_nmos w=0.20u l=0.13u
XNS1 M2  CK  S1  VSS sg13_lv_nmos w=0.30u l=0.13u
XPS1 M2  CKB S1  VDD sg13_lv_pmos w=0.30u l=0.13u
XPS2 Q   S1  VDD VDD sg13_lv_pmos w=1.20u l=0.13u
XNS2 Q   S1  VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XNRS S1  CKB VSS VSS sg13_lv_nmos w=0.30u l=0.13u    $ release, off while CK is high

.ends awahold_ctrl_dummy

* ------------------------------------------------------------------------------
* Delay for the header break-before-make
* ------------------------------------------------------------------------------
* RC of about 50 kohm and 50 fF, for at least 1 ns of gap at ff.

.subckt awahold_ctrl_delay Y A VDD VSS
XI1 N1 A  VDD VSS awahold_ctrl_inv
XRD N1 N2 VSS rhigh w=0.5u l=18u
XCD N2 VSS cap_cmim w=5.8u l=5.8u
XI2 Y  N2 VDD VSS awahold_ctrl_inv
.ends awahold_ctrl_delay

* ------------------------------------------------------------------------------
* Control
* ------------------------------------------------------------------------------

.subckt awahold_ctrl CLK CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ RET TRIM_EN RBL AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ WLEN PREB WDRV SAE ISO RETV RETR VDD VSS

* clock phases, 23 registers and the trim gate
XICKB CKB CLK VDD VSS awahold_ctrl_inv wp=4u wn=2u
XICK  CK  CKB VDD VSS awahold_ctrl_inv wp=4u wn=2u
XCWCK  CK  VSS cparasitic c=8f
XCWCKB CKB VSS cparasitic c=8f

* input registers
XFCE CE  CEQ CK CKB VDD VSS awahold_ctrl_flop
XFWE WE  WEQ CK CKB VDD VSS awahold_ctrl_flop
XFA0 A0  AQ0 CK CKB VDD VSS awahold_ctrl_flop
XFA1 A1  AQ1 CK CKB VDD VSS awahold_ctrl_flop
XFA2 A2  AQ2 CK CKB VDD VSS awahold_ctrl_flop
XFA3 A3  AQ3 CK CKB VDD VSS awahold_ctrl_flop
XFD0  D0  DQ0  CK CKB VDD VSS awahold_ctrl_flop
XFD1  D1  DQ1  CK CKB VDD VSS awahold_ctrl_flop
XFD2  D2  DQ2  CK CKB VDD VSS awahold_ctrl_flop
XFD3  D3  DQ3  CK CKB VDD VSS awahold_ctrl_flop
XFD4  D4  DQ4  CK CKB VDD VSS awahold_ctrl_flop
XFD5  D5  DQ5  CK CKB VDD VSS awahold_ctrl_flop
XFD6  D6  DQ6  CK CKB VDD VSS awahold_ctrl_flop
XFD7  D7  DQ7  CK CKB VDD VSS awahold_ctrl_flop
XFD8  D8  DQ8  CK CKB VDD VSS awahold_ctrl_flop
XFD9  D9  DQ9  CK CKB VDD VSS awahold_ctrl_flop
XFD10 D10 DQ10 CK CKB VDD VSS awahold_ctrl_flop
XFD11 D11 DQ11 CK CKB VDD VSS awahold_ctrl_flop
XFD12 D12 DQ12 CK CKB VDD VSS awahold_ctrl_flop
XFD13 D13 DQ13 CK CKB VDD VSS awahold_ctrl_flop
XFD14 D14 DQ14 CK CKB VDD VSS awahold_ctrl_flop
XFD15 D15 DQ15 CK CKB VDD VSS awahold_ctrl_flop

* dummy register, loaded as an address register
XFDUM DUMQ CK CKB VDD VSS awahold_ctrl_dummy
XCWDUM DUMQ VSS cparasitic c=6f
XLDP1 VDD DUMQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ two predecoder NAND inputs
XLDN1 VSS DUMQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XLDP2 VDD DUMQ VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLDN2 VSS DUMQ VSS VSS sg13_lv_nmos w=0.6u l=0.13u

* dummy predecoder, a copy of the slowest rowdec address path
XDIA DUMB  DUMQ VDD VSS awahold_ctrl_inv wp=0.6u wn=0.3u
XLDP3 VDD DUMB VDD VDD sg13_lv_pmos w=0.6u l=0.13u   $ second NAND input
XLDN3 VSS DUMB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XDNA DUML DUMB VDD VDD VSS awahold_ctrl_nand2 wp=0.6u wn=0.6u
XDIL START DUML VDD VSS awahold_ctrl_inv wp=1.6u wn=0.8u
* line load: with the two gates it drives, five row gates and 30 um of wire
XCWST START VSS cparasitic c=6f
XLRP0 VDD START VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLRN0 VSS START VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XLRP1 VDD START VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLRN1 VSS START VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XLRP2 VDD START VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLRN2 VSS START VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* mode
XIRET RETB  RET     VDD VSS awahold_ctrl_inv
XITRM TRIMB TRIM_EN VDD VSS awahold_ctrl_inv
XNOK  IDLE  CEQ RETB TRIMB VDD VSS awahold_ctrl_nand3
XIOK  OK    IDLE VDD VSS awahold_ctrl_inv
XIWE  WEQB  WEQ  VDD VSS awahold_ctrl_inv

* access window, from the settled address to after CLK falls
XNACT ACTB START OK VDD VSS awahold_ctrl_nand2 wp=3.2u wn=3.2u      $ drives the wordline enable's NOR too

* wordline enable, ended by the replica detector in a read, one gate after
* DET, so that the split at SAE of the light bitline stays in its band
XNWL  WLEN  ACTB DET VDD VSS awahold_ctrl_nor2 wp=10u wn=5u    $ 16 row gates and the replica wordline
XCWWL WLEN VSS cparasitic c=6f

* precharge off for the access, held until the wordline has fallen
XDA1 ACTD1 ACTB  VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.26u
XDA2 ACTD2 ACTD1 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.26u
XDA3 ACTD3 ACTD2 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.26u
XDA4 ACTDB ACTD3 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.26u
XNPI  PIL  SAE  TRIMB VDD VSS awahold_ctrl_nand2                     $ low only for a read's SAE
XNPR  PREB ACTB ACTDB PIL VDD VSS awahold_ctrl_nand3 wp=4u wn=1u     $ never while a read's SAE is high; slow fall spreads the refill

* write drive
XNWD  WDRV ACTB WEQB VDD VSS awahold_ctrl_nor2 wp=4u wn=1u

* replica detector, off unless a read is armed. Strong PMOS against weak
* NMOS puts the trip near VDD less one PMOS threshold.
XNDS  DIS  OK WEQB VDD VSS awahold_ctrl_nand2 wp=0.8u wn=0.8u
XPDD  DETM DIS VDD  VDD sg13_lv_pmos w=8.0u l=0.13u    $ the wordline's end waits on DET
XPDR  DET  RBL DETM VDD sg13_lv_pmos w=8.0u l=0.13u
XNDR  DET  RBL VSS  VSS sg13_lv_nmos w=0.3u l=0.13u    $ 8 to 0.3 keeps the trip
XNDD  DET  DIS VSS  VSS sg13_lv_nmos w=0.6u l=0.13u

* sense enable, from the detector or from CLK in trim
XNTC  TRIMCK TRIMB CKB VDD VSS awahold_ctrl_nor2
XNSA  SAEB DET TRIMCK VDD VSS awahold_ctrl_nor2 wp=3u wn=2u
XIRQ  REQ  SAEB VDD VSS awahold_ctrl_inv wp=1u wn=0.5u

* input isolation, set once both the detector and the wordline enable have
* switched, so the pass devices turn off a gate after the wordline has fallen,
* and cleared when the detector resets after the replica bitline is
* precharged. A bitline cut off from its amplifier carries 12 of its 42 fF and
* falls three times as fast, so ISO must not lead the wordline's end. In trim
* WLEN stays low and ISO follows the clock.
XNIS  ISOA SAEB WLEN VDD VSS awahold_ctrl_nor2
XII1  ISON ISOA VDD VSS awahold_ctrl_inv wp=0.8u wn=0.4u
XII2  ISO  ISON VDD VSS awahold_ctrl_inv wp=2u wn=0.15u       $ 32 pass gates and 40 um of wire; slow fall, so the gate nodes refill over about 1 ns

* SAE as a pulse as long as seven slow stages, started by ISO so the pass
* devices are off before the tails turn on. The output latch keeps the
* decision, and ISO stays high until the amplifier has reset. In trim the
* bitlines are precharged and equal, and SAE follows ISO and so the clock.
XDS1  RD1  ISO VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u    $ L sets the pulse: the drawn amplifier needs 0.7 um at ss 85 C
XDS2  RD2  RD1 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u
XDS3  RD3  RD2 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u
XDS4  RD4  RD3 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u
XDS5  RD5  RD4 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u
XDS6  RD6  RD5 VDD VSS awahold_ctrl_inv wp=0.3u wn=0.15u l=0.7u
XNDT  REQDB RD6 TRIMB VDD VSS awahold_ctrl_nand2 wp=0.4u wn=0.4u
XNSP  SAEN REQ ISO REQDB VDD VSS awahold_ctrl_nand3 wp=3u wn=4.5u
XISA  SAE  SAEN VDD VSS awahold_ctrl_inv wp=10u wn=4u

* header drivers, break before make
XNVO  VON  RET  RONDEL VDD VSS awahold_ctrl_nor2
XNRO  RON  RETB VONDEL VDD VSS awahold_ctrl_nor2
XDVO  VONDEL VON VDD VSS awahold_ctrl_delay
XDRO  RONDEL RON VDD VSS awahold_ctrl_delay
XIRV  RETV VON VDD VSS awahold_ctrl_inv wp=2u wn=1u
XIRR  RETR RON VDD VSS awahold_ctrl_inv wp=2u wn=1u

.ends awahold_ctrl
