awahold model bench: control, row decoder and replica column on a read
* ==============================================================================
* model_timing.sp : clock to wordline and wordline to SAE
* ==============================================================================
* The control, the row decoder, the header and the replica column as in the
* macro, with the selected row's 16 cells on WL15. The columns are replaced by
* the gates they hang on PREB and WDRV and by their amplifiers on SAE. CLK
* rises at 5 ns with CE low and the address at 0, then at 15 ns with CE high
* and the address at 15 (a read).

* supplies through their source impedance
VSUP  vdd_src  0 {vdd}
RSUP  vdd_src  vdd_pin  0.5
VRSUP vret_src 0 {vret}
RRSUP vret_src vret_pin 20
VIO   vio      0 {vdd}

VCLK clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
VCE  ce_src  0 pwl(0 0 10n 0 10.1n {vdd})
VWE  we_src  0 0
VA   a_src   0 pwl(0 0 10n 0 10.1n {vdd})
VLOW low_src 0 0

* input drivers
XBclk  clk   clk_src vio 0 sg13g2_buf_4
XBce   ce    ce_src  vio 0 sg13g2_buf_4
XBwe   we    we_src  vio 0 sg13g2_buf_4
XBa0   a0    a_src   vio 0 sg13g2_buf_4
XBa1   a1    a_src   vio 0 sg13g2_buf_4
XBa2   a2    a_src   vio 0 sg13g2_buf_4
XBa3   a3    a_src   vio 0 sg13g2_buf_4
XBret  ret   low_src vio 0 sg13g2_buf_4
XBtrim trim  low_src vio 0 sg13g2_buf_4
XBd    dlow  low_src vio 0 sg13g2_buf_4

* control
XCTRL clk ce we a0 a1 a2 a3
+ dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow dlow
+ ret trim rbl aq0 aq1 aq2 aq3
+ dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15
+ wlen preb wdrv sae iso retv retr vdd_pin 0 awahold_ctrl

* row decoder
XDEC aq0 aq1 aq2 aq3 wlen ret
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ rwl vdd_pin 0 awahold_rowdec

* header and array ground trunk
XHDR vdd_pin vret_pin vdda vssah rvdd retv retr 0 awahold_header
XRWVSSA vssa vssah Rparasitic r=2
XCWVSSAH vssah 0 cparasitic c=12f

* replica column, 8 cells pulling RBL
XR0  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR1  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR2  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR3  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR4  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR5  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR6  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR7  rbl rwl rvdd rvdd vssa 0 awahold_rcell
XR8  rbl rwl 0    rvdd vssa 0 awahold_rcell
XR9  rbl rwl 0    rvdd vssa 0 awahold_rcell
XR10 rbl rwl 0    rvdd vssa 0 awahold_rcell
XR11 rbl rwl 0    rvdd vssa 0 awahold_rcell
XR12 rbl rwl 0    rvdd vssa 0 awahold_rcell
XR13 rbl rwl 0    rvdd vssa 0 awahold_rcell
XR14 rbl rwl 0    rvdd vssa 0 awahold_rcell
XR15 rbl rwl 0    rvdd vssa 0 awahold_rcell
XCWRBL rbl 0 cparasitic c=8f
XRPERI rbl rblb preb 0 0 ret rvdd vdd_pin 0 awahold_colperi
XCWRBLB rblb 0 cparasitic c=8f

* Selected row. Its bitlines are held at the supply pin, so the row's read
* current does not droop VDDA, which the replica column also runs from.
XC0  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC1  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC2  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC3  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC4  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC5  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC6  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC7  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC8  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC9  vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC10 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC11 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC12 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC13 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC14 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell
XC15 vdd_pin vdd_pin wl15 vdda vssa 0 awahold_cell

* The row starts held, as the array does in the macro benches (a free cell
* sits at its metastable point in the operating point).
.ic v(xc0.q)={vdd} v(xc0.qb)=0 v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0 v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0 v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0 v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0 v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0 v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0 v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0 v(xc15.q)=0 v(xc15.qb)={vdd}

* wires, as in the macro
XCWWL15 wl15 0 cparasitic c=6f
XCWRWL  rwl  0 cparasitic c=6f
XCWVSSA vssa 0 cparasitic c=96f
XCWPREB preb 0 cparasitic c=8f
XCWWDRV wdrv 0 cparasitic c=8f
XCWSAE  sae  0 cparasitic c=8f
XCWISO  iso  0 cparasitic c=8f

* Gate loads of the 16 columns, each device the sum of one gate per column:
* PREB on the precharge and equaliser PMOS (0.4 + 0.4 + 0.3 um), WDRV on the
* two write enables (2 x 0.6 um).
XLPREB vdda preb vdda vdda sg13_lv_pmos w=17.6u l=0.13u ng=16
XLWDRV vdda wdrv vdda 0    sg13_lv_nmos w=19.2u l=0.13u ng=16
* ISO on the 32 input pass devices (0.8 um each)
XLISO  vdda iso  vdda vdda sg13_lv_pmos w=25.6u l=0.13u ng=32

* SAE drives the 16 amplifiers themselves, so an extracted amplifier brings
* its own wiring. Each decides a full input between the supply pin and the
* array ground, so their input pairs draw nothing from VDDA.
XSA0 vdd_pin vssa sae outp0 outn0 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA1 vdd_pin vssa sae outp1 outn1 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA2 vdd_pin vssa sae outp2 outn2 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA3 vdd_pin vssa sae outp3 outn3 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA4 vdd_pin vssa sae outp4 outn4 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA5 vdd_pin vssa sae outp5 outn5 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA6 vdd_pin vssa sae outp6 outn6 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA7 vdd_pin vssa sae outp7 outn7 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA8 vdd_pin vssa sae outp8 outn8 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA9 vdd_pin vssa sae outp9 outn9 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA10 vdd_pin vssa sae outp10 outn10 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA11 vdd_pin vssa sae outp11 outn11 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA12 vdd_pin vssa sae outp12 outn12 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA13 vdd_pin vssa sae outp13 outn13 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA14 vdd_pin vssa sae outp14 outn14 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa
XSA15 vdd_pin vssa sae outp15 outn15 0 0 0 0 0 0 0 0 vdd_pin 0 awahold_sa

.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 1n 18n 0 5n

.control
save v(clk) v(vio) v(wlen) v(wl15) v(rwl) v(rbl) v(iso) v(sae) v(preb) v(vdda)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_timing.dat all
.endc

.end
