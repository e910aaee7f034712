awahold model bench: column reads, a 1 and a 0 at two splits
* ==============================================================================
* model_sense.sp : split at SAE, amplifier decision and output latch
* ==============================================================================
* Three columns with the precharge, amplifier, output latch and Q load of the
* macro read twice, 10 ns apart, as the macro bench does: row 0 with the
* opposite data off wordline wlp, then row 15. In the second read columns a
* (a 1) and b (a 0) share wordline wla, whose source leads SAE's by wl_lead,
* the control bench's wordline to SAE time; column c (a 1) has wordline wlc,
* half of that later, for a smaller split. The bench sets wl_lead.

.include $ROOT/cells/awahold_col.spice

* supplies through their source impedance
VSUP  vdd_src  0 {vdd}
RSUP  vdd_src  vdd_pin  0.5
VRSUP vret_src 0 {vret}
RRSUP vret_src vret_pin 20
VIO   vio      0 {vdd}

* Stimulus: precharge off, wordline up, SAE for 1.5 ns, then precharge on
* again. The wordline falls half a nanosecond after SAE's source, so after SAE
* itself, as SAE ends it in the macro.
.param t1=2.1n t2=12.1n
VPRE pre_src 0 pwl(0 0 {t1 - 0.6n} 0 {t1 - 0.5n} {vdd} {t1 + wl_lead + 1.6n} {vdd} {t1 + wl_lead + 1.7n} 0
+ {t2 - 0.6n} 0 {t2 - 0.5n} {vdd})
VWLP wlp_src 0 pwl(0 0 {t1} 0 {t1 + 0.1n} {vdd} {t1 + wl_lead + 0.5n} {vdd} {t1 + wl_lead + 0.6n} 0)
VWLA wla_src 0 pwl(0 0 {t2} 0 {t2 + 0.1n} {vdd} {t2 + wl_lead + 0.5n} {vdd} {t2 + wl_lead + 0.6n} 0)
VWLC wlc_src 0 pwl(0 0 {t2 + 0.5 * wl_lead} 0 {t2 + 0.5 * wl_lead + 0.1n} {vdd} {t2 + wl_lead + 0.5n} {vdd}
+ {t2 + wl_lead + 0.6n} 0)
VSAE sae_src 0 pwl(0 {vdd} {t1 + wl_lead} {vdd} {t1 + wl_lead + 0.1n} 0 {t1 + wl_lead + 1.5n} 0
+ {t1 + wl_lead + 1.6n} {vdd} {t2 + wl_lead} {vdd} {t2 + wl_lead + 0.1n} 0)
* ISO isolates the amplifier inputs from 0.15 ns before SAE's source until
* the precharge is back on, as the control does.
VISO iso_src 0 pwl(0 0 {t1 + wl_lead - 0.15n} 0 {t1 + wl_lead - 0.05n} {vdd} {t1 + wl_lead + 1.8n} {vdd}
+ {t1 + wl_lead + 1.9n} 0 {t2 + wl_lead - 0.15n} 0 {t2 + wl_lead - 0.05n} {vdd})
VLOW low_src 0 0
VHI  hi_src  0 {vdd}

* drivers
XBpre  preb    pre_src vio 0 sg13g2_buf_4
XBwlp  enp     wlp_src vio 0 sg13g2_buf_4
XBwla  ena     wla_src vio 0 sg13g2_buf_4
XBwlc  enc     wlc_src vio 0 sg13g2_buf_4
XBsae  saeb    sae_src vio 0 sg13g2_buf_4
XBiso  iso     iso_src vio 0 sg13g2_buf_4
XCWISO iso 0 cparasitic c=8f
XBlow  low     low_src vio 0 sg13g2_buf_4
XBretr retr    hi_src  vio 0 sg13g2_buf_4

* header, active, and array ground
XHDR vdd_pin vret_pin vdda vssah rvdd low retr 0 awahold_header
XRWVSSA vssa vssah Rparasitic r=2
XCWVSSAH vssah 0 cparasitic c=12f
XCWVSSA vssa 0 cparasitic c=96f

* SAE driver, the last three stages of the control's
XIRQ req  saeb      vdd_pin 0 awahold_ctrl_inv wp=1u wn=0.5u
XNSP saen req vdd_pin vdd_pin 0 awahold_ctrl_nand2 wp=3u wn=3u
XISA sae  saen      vdd_pin 0 awahold_ctrl_inv wp=10u wn=4u
XCWSAE sae 0 cparasitic c=8f

* the other 13 amplifiers on SAE, each deciding a full input between the
* supply pin and the array ground, so their input pairs draw nothing from VDDA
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

* wordline drivers, each row gate with both predecoder lines high
XRWP wlp vdd_pin vdd_pin enp vdd_pin 0 awahold_rowdec_row
XRWA wla vdd_pin vdd_pin ena vdd_pin 0 awahold_rowdec_row
XRWC wlc vdd_pin vdd_pin enc vdd_pin 0 awahold_rowdec_row
XCWWLP wlp 0 cparasitic c=6f
XCWWLA wla 0 cparasitic c=6f
XCWWLC wlc 0 cparasitic c=6f
* access gates of the rest of each row, 0.2 um each
XLWLP vdd_pin wlp vdd_pin 0 sg13_lv_nmos w=5.2u l=0.13u ng=26
XLWLA vdd_pin wla vdd_pin 0 sg13_lv_nmos w=5.6u l=0.13u ng=28
XLWLC vdd_pin wlc vdd_pin 0 sg13_lv_nmos w=6.0u l=0.13u ng=30

* columns, trim codes at 0
XCOLA bla blba preb low low low sae iso 0 0 0 0 0 0 0 0 qa vdda vdd_pin 0 awahold_col
XCOLB blb blbb preb low low low sae iso 0 0 0 0 0 0 0 0 qb vdda vdd_pin 0 awahold_col
XCOLC blc blbc preb low low low sae iso 0 0 0 0 0 0 0 0 qc vdda vdd_pin 0 awahold_col

* bitlines: rows 0 and 15 read, fourteen held cells, 40 um of wire
XCa0  bla blba wlp vdda vssa 0 awahold_cell
XCa15 bla blba wla vdda vssa 0 awahold_cell
XCa1   bla blba 0 vdda vssa 0 awahold_cell
XCa2   bla blba 0 vdda vssa 0 awahold_cell
XCa3   bla blba 0 vdda vssa 0 awahold_cell
XCa4   bla blba 0 vdda vssa 0 awahold_cell
XCa5   bla blba 0 vdda vssa 0 awahold_cell
XCa6   bla blba 0 vdda vssa 0 awahold_cell
XCa7   bla blba 0 vdda vssa 0 awahold_cell
XCa8   bla blba 0 vdda vssa 0 awahold_cell
XCa9   bla blba 0 vdda vssa 0 awahold_cell
XCa10  bla blba 0 vdda vssa 0 awahold_cell
XCa11  bla blba 0 vdda vssa 0 awahold_cell
XCa12  bla blba 0 vdda vssa 0 awahold_cell
XCa13  bla blba 0 vdda vssa 0 awahold_cell
XCa14  bla blba 0 vdda vssa 0 awahold_cell
XCWBLA  bla  0 cparasitic c=8f
XCWBLBA blba 0 cparasitic c=8f
XCb0  blb blbb wlp vdda vssa 0 awahold_cell
XCb15 blb blbb wla vdda vssa 0 awahold_cell
XCb1   blb blbb 0 vdda vssa 0 awahold_cell
XCb2   blb blbb 0 vdda vssa 0 awahold_cell
XCb3   blb blbb 0 vdda vssa 0 awahold_cell
XCb4   blb blbb 0 vdda vssa 0 awahold_cell
XCb5   blb blbb 0 vdda vssa 0 awahold_cell
XCb6   blb blbb 0 vdda vssa 0 awahold_cell
XCb7   blb blbb 0 vdda vssa 0 awahold_cell
XCb8   blb blbb 0 vdda vssa 0 awahold_cell
XCb9   blb blbb 0 vdda vssa 0 awahold_cell
XCb10  blb blbb 0 vdda vssa 0 awahold_cell
XCb11  blb blbb 0 vdda vssa 0 awahold_cell
XCb12  blb blbb 0 vdda vssa 0 awahold_cell
XCb13  blb blbb 0 vdda vssa 0 awahold_cell
XCb14  blb blbb 0 vdda vssa 0 awahold_cell
XCWBLB  blb  0 cparasitic c=8f
XCWBLBB blbb 0 cparasitic c=8f
XCc0  blc blbc wlp vdda vssa 0 awahold_cell
XCc15 blc blbc wlc vdda vssa 0 awahold_cell
XCc1   blc blbc 0 vdda vssa 0 awahold_cell
XCc2   blc blbc 0 vdda vssa 0 awahold_cell
XCc3   blc blbc 0 vdda vssa 0 awahold_cell
XCc4   blc blbc 0 vdda vssa 0 awahold_cell
XCc5   blc blbc 0 vdda vssa 0 awahold_cell
XCc6   blc blbc 0 vdda vssa 0 awahold_cell
XCc7   blc blbc 0 vdda vssa 0 awahold_cell
XCc8   blc blbc 0 vdda vssa 0 awahold_cell
XCc9   blc blbc 0 vdda vssa 0 awahold_cell
XCc10  blc blbc 0 vdda vssa 0 awahold_cell
XCc11  blc blbc 0 vdda vssa 0 awahold_cell
XCc12  blc blbc 0 vdda vssa 0 awahold_cell
XCc13  blc blbc 0 vdda vssa 0 awahold_cell
XCc14  blc blbc 0 vdda vssa 0 awahold_cell
XCWBLC  blc  0 cparasitic c=8f
XCWBLBC blbc 0 cparasitic c=8f

* Q loads, a flip-flop D input and 10 fF each
XLQA qloada qa vio 0 sg13g2_dlygate4sd1_1
XCWQA qa 0 cparasitic c=10f
XLQB qloadb qb vio 0 sg13g2_dlygate4sd1_1
XCWQB qb 0 cparasitic c=10f
XLQC qloadc qc vio 0 sg13g2_dlygate4sd1_1
XCWQC qc 0 cparasitic c=10f

* Cells start held, as in the macro benches (a free cell sits at its
* metastable point in the operating point).
.ic v(xca0.q)=0 v(xca0.qb)={vdd} v(xca15.q)={vdd} v(xca15.qb)=0
.ic v(xca1.q)={vdd} v(xca1.qb)=0 v(xca2.q)=0 v(xca2.qb)={vdd}
.ic v(xca3.q)={vdd} v(xca3.qb)=0 v(xca4.q)=0 v(xca4.qb)={vdd}
.ic v(xca5.q)={vdd} v(xca5.qb)=0 v(xca6.q)=0 v(xca6.qb)={vdd}
.ic v(xca7.q)={vdd} v(xca7.qb)=0 v(xca8.q)=0 v(xca8.qb)={vdd}
.ic v(xca9.q)={vdd} v(xca9.qb)=0 v(xca10.q)=0 v(xca10.qb)={vdd}
.ic v(xca11.q)={vdd} v(xca11.qb)=0 v(xca12.q)=0 v(xca12.qb)={vdd}
.ic v(xca13.q)={vdd} v(xca13.qb)=0 v(xca14.q)=0 v(xca14.qb)={vdd}
.ic v(xcb0.q)={vdd} v(xcb0.qb)=0 v(xcb15.q)=0 v(xcb15.qb)={vdd}
.ic v(xcb1.q)={vdd} v(xcb1.qb)=0 v(xcb2.q)=0 v(xcb2.qb)={vdd}
.ic v(xcb3.q)={vdd} v(xcb3.qb)=0 v(xcb4.q)=0 v(xcb4.qb)={vdd}
.ic v(xcb5.q)={vdd} v(xcb5.qb)=0 v(xcb6.q)=0 v(xcb6.qb)={vdd}
.ic v(xcb7.q)={vdd} v(xcb7.qb)=0 v(xcb8.q)=0 v(xcb8.qb)={vdd}
.ic v(xcb9.q)={vdd} v(xcb9.qb)=0 v(xcb10.q)=0 v(xcb10.qb)={vdd}
.ic v(xcb11.q)={vdd} v(xcb11.qb)=0 v(xcb12.q)=0 v(xcb12.qb)={vdd}
.ic v(xcb13.q)={vdd} v(xcb13.qb)=0 v(xcb14.q)=0 v(xcb14.qb)={vdd}
.ic v(xcc0.q)=0 v(xcc0.qb)={vdd} v(xcc15.q)={vdd} v(xcc15.qb)=0
.ic v(xcc1.q)={vdd} v(xcc1.qb)=0 v(xcc2.q)=0 v(xcc2.qb)={vdd}
.ic v(xcc3.q)={vdd} v(xcc3.qb)=0 v(xcc4.q)=0 v(xcc4.qb)={vdd}
.ic v(xcc5.q)={vdd} v(xcc5.qb)=0 v(xcc6.q)=0 v(xcc6.qb)={vdd}
.ic v(xcc7.q)={vdd} v(xcc7.qb)=0 v(xcc8.q)=0 v(xcc8.qb)={vdd}
.ic v(xcc9.q)={vdd} v(xcc9.qb)=0 v(xcc10.q)=0 v(xcc10.qb)={vdd}
.ic v(xcc11.q)={vdd} v(xcc11.qb)=0 v(xcc12.q)=0 v(xcc12.qb)={vdd}
.ic v(xcc13.q)={vdd} v(xcc13.qb)=0 v(xcc14.q)=0 v(xcc14.qb)={vdd}

.options method=gear reltol=1e-3 klu rshunt=1e12
.tran 1n 16n 0 5n

.control
save v(vio) v(sae) v(wla) v(wlc) v(bla) v(blba) v(blb) v(blbb) v(blc) v(blbc)
+ v(xcola.outp) v(xcola.outn) v(xcolb.outp) v(xcolb.outn) v(xcolc.outp) v(xcolc.outn)
+ v(qa) v(qb) v(qc)
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata model_sense.dat all
.endc

.end
