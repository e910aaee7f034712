* ==============================================================================
* awahold_rowdec.spice : 4-to-16 row decoder with wordline drivers
* ==============================================================================

* ------------------------------------------------------------------------------
* Gates
* ------------------------------------------------------------------------------

.subckt awahold_rowdec_inv Y A VDD VSS wp=0.6u wn=0.3u
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends awahold_rowdec_inv

.subckt awahold_rowdec_nand2 Y A B VDD VSS wp=0.6u wn=0.6u
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
XNA Y A M   VSS sg13_lv_nmos w={wn} l=0.13u
XNB M B VSS VSS sg13_lv_nmos w={wn} l=0.13u
.ends awahold_rowdec_nand2

* Row gate and wordline driver. EN arrives last, so it takes the NMOS next
* to the output.
.subckt awahold_rowdec_row WL P0 P1 EN VDD VSS
XPA  S  P0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPB  S  P1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPC  S  EN VDD VDD sg13_lv_pmos w=1.2u l=0.13u    $ ends the wordline
XNC  S  EN M1  VSS sg13_lv_nmos w=1.2u l=0.13u
XNB  M1 P1 M2  VSS sg13_lv_nmos w=1.2u l=0.13u
XNA  M2 P0 VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* driver for 32 access gates and 30 um of wire
XPD  WL S  VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=2
XND  WL S  VSS VSS sg13_lv_nmos w=3u   l=0.13u    $ fall sets the end of the read
.ends awahold_rowdec_row

* ------------------------------------------------------------------------------
* Decoder
* ------------------------------------------------------------------------------

.subckt awahold_rowdec A0 A1 A2 A3 WLEN RET
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15
+ RWL VDD VSS

* address complements
XIA0 A0B A0 VDD VSS awahold_rowdec_inv
XIA1 A1B A1 VDD VSS awahold_rowdec_inv
XIA2 A2B A2 VDD VSS awahold_rowdec_inv
XIA3 A3B A3 VDD VSS awahold_rowdec_inv

* predecoder A1 A0
XNL0 L0B A1B A0B VDD VSS awahold_rowdec_nand2
XNL1 L1B A1B A0  VDD VSS awahold_rowdec_nand2
XNL2 L2B A1  A0B VDD VSS awahold_rowdec_nand2
XNL3 L3B A1  A0  VDD VSS awahold_rowdec_nand2
* each line drives four row gates and 30 um of wire
XIL0 L0 L0B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIL1 L1 L1B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIL2 L2 L2B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIL3 L3 L3B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XCWL0 L0 VSS cparasitic c=6f
XCWL1 L1 VSS cparasitic c=6f
XCWL2 L2 VSS cparasitic c=6f
XCWL3 L3 VSS cparasitic c=6f

* predecoder A3 A2
XNH0 H0B A3B A2B VDD VSS awahold_rowdec_nand2
XNH1 H1B A3B A2  VDD VSS awahold_rowdec_nand2
XNH2 H2B A3  A2B VDD VSS awahold_rowdec_nand2
XNH3 H3B A3  A2  VDD VSS awahold_rowdec_nand2
XIH0 H0 H0B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIH1 H1 H1B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIH2 H2 H2B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XIH3 H3 H3B VDD VSS awahold_rowdec_inv wp=1.6u wn=0.8u
XCWH0 H0 VSS cparasitic c=6f
XCWH1 H1 VSS cparasitic c=6f
XCWH2 H2 VSS cparasitic c=6f
XCWH3 H3 VSS cparasitic c=6f

* enable
* WLEN reaches the row gates directly, without a gate of its own here. The
* control holds it low in retention and in trim, so RET is not needed to keep
* the rows off.
XCWEN WLEN VSS cparasitic c=6f

* rows
XR0  WL0  L0 H0 WLEN VDD VSS awahold_rowdec_row
XR1  WL1  L1 H0 WLEN VDD VSS awahold_rowdec_row
XR2  WL2  L2 H0 WLEN VDD VSS awahold_rowdec_row
XR3  WL3  L3 H0 WLEN VDD VSS awahold_rowdec_row
XR4  WL4  L0 H1 WLEN VDD VSS awahold_rowdec_row
XR5  WL5  L1 H1 WLEN VDD VSS awahold_rowdec_row
XR6  WL6  L2 H1 WLEN VDD VSS awahold_rowdec_row
XR7  WL7  L3 H1 WLEN VDD VSS awahold_rowdec_row
XR8  WL8  L0 H2 WLEN VDD VSS awahold_rowdec_row
XR9  WL9  L1 H2 WLEN VDD VSS awahold_rowdec_row
XR10 WL10 L2 H2 WLEN VDD VSS awahold_rowdec_row
XR11 WL11 L3 H2 WLEN VDD VSS awahold_rowdec_row
XR12 WL12 L0 H3 WLEN VDD VSS awahold_rowdec_row
XR13 WL13 L1 H3 WLEN VDD VSS awahold_rowdec_row
XR14 WL14 L2 H3 WLEN VDD VSS awahold_rowdec_row
XR15 WL15 L3 H3 WLEN VDD VSS awahold_rowdec_row

* replica wordline
* RWL is buffered off the enable line by two inverters skewed for its rise,
* so it leads the data wordlines by 56 to 77 ps (fs and sf). Tied to WLEN
* itself it led by the whole row path, and the detector tripped before the
* data wordlines were up (design note 54).
XIRWB RWLB WLEN VDD VSS awahold_rowdec_inv wp=1u wn=1.2u
XIRW  RWL  RWLB VDD VSS awahold_rowdec_inv wp=5u wn=1.5u    $ 16 replica access gates and 30 um of wire

.ends awahold_rowdec
