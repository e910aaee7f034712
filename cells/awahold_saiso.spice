* ==============================================================================
* awahold_saiso.spice : sense amplifier input isolation
* ==============================================================================
* ISO rises once the wordline has fallen and ahead of SAE, and falls once the
* precharge has restored the replica bitline, so the input pair takes its
* channel charge at SAE from the isolated gate nodes and returns it there at
* reset, never from the bitlines. With only the pair's gate and its wire on it,
* an isolated gate node follows the tail down by about half a volt and is
* dragged by the pair's gate-drain capacitance as X and Y part, which undoes
* most of the trim bank's imbalance, so each gate node carries a fixed
* capacitor. A common-mode lift from SAE took the higher gate node above
* VDD + 0.1 V at ff even at the smallest MIM capacitor, so there is none.

.subckt awahold_saiso BL BLB ISO SAE INP INN VDD VSS

* pass devices
XPL  INP  ISO  BL   VDD  sg13_lv_pmos w=0.80u l=0.13u    $ turn-off lifts both sides; 1 um took an unloaded gate 92 mV over VDD at ff
XPR  INN  ISO  BLB  VDD  sg13_lv_pmos w=0.80u l=0.13u

* gate node load
XCGL INP  VSS  cap_cmim w=3.60u l=3.60u                  $ 20 fF: bank range 26 mV at ss, 6 to 9 mV with the wire alone
XCGR INN  VSS  cap_cmim w=3.60u l=3.60u

* gate wires, 5 um each
XCWL INP  VSS  cparasitic c=1f
XCWR INN  VSS  cparasitic c=1f

.ends awahold_saiso
