noise: sense amplifier input-referred noise at the decision
* ==============================================================================
* noise.sp : sense amplifier input-referred noise at the integration bias
* ==============================================================================
* XST runs a transient at the corner for the integration time T, from SAE at
* 50 % until X has fallen 0.4 V, and for the levels of X, Y, OUTP and OUTN
* halfway (X 0.2 V down) and at the end. XSA is the same amplifier held in that
* state for the .noise: SAE at VDD (tail on, reset off), X and Y pinned at
* DC through 1 kH bench inductors from sources set to the transient's levels,
* OUTP and OUTN likewise. Its SAE stays low during the transient. The inductors carry the pair current at DC and are
* open above 1 kHz, so the small-signal circuit is the amplifier itself. They
* are bench elements, because no circuit of the macro has such a DC state.
* The noise is taken at the halfway and the end state, the latch devices
* included, and referred to the input by the .noise gain. Each input-referred
* density S(f) is weighted by the integrate-and-dump response sinc^2(pi f T),
* from 10 MHz (the clock rate) to 10 / T, which gives S / (2 T) for white
* noise:
*   vn_mv = 1000 sqrt(integral of S(f) sinc^2(pi f T) df), the larger state

* supplies
VSUP VDDS 0 dc {vdd}
RSUP VDDS VDD 1
VGND VSS 0 0

* inputs at the precharge level, signal source on INP
VCM  CM   0 dc {vdd}
RCM  CM   INM 1
VSIG INP  INM dc 0 ac 1
VREF INN  INM dc 0

* transient copy, SAE through a kit buffer
VCLK CLKI 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
XBS  SAET CLKI VDD VSS sg13g2_buf_4
XST  INP INN SAET OUTPT OUTNT VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS awahold_sa
XOLT OUTPT OUTNT QT VDD VSS awahold_outlatch
XCWT QT VSS cparasitic c=10f

* noise copy, held at its integration state; SAE is raised after the transient
VSAE SAE  0 dc 0
XSA  INP INN SAE OUTP OUTN VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS awahold_sa
XOL  OUTP OUTN Q VDD VSS awahold_outlatch
XCWQ Q VSS cparasitic c=10f
VHX  HX   0 dc {vdd}
VHO  HO   0 dc {vdd}
LHX  HX   xsa.x 1k
LHY  HX   xsa.y 1k
LHP  HO   OUTP  1k
LHN  HO   OUTN  1k

.csparam vdd_level = {vdd}

.control
* integration time and states
* The holding inductors are 1 uH during the transient: at 1 kH their
* companion resistance at the first tiny time step broke the matrix, and the
* extracted amplifier stopped at 5e-18 s at tt (time step too small).
save v(saet) v(xst.x) v(xst.y) v(outpt) v(outnt) i(vgnd)
alter lhx = 1e-6
alter lhy = 1e-6
alter lhp = 1e-6
alter lhn = 1e-6
tran 2p 2.5n
let half = vdd_level / 2
let mid = vdd_level - 0.2
let drop = vdd_level - 0.4
meas tran t_sae when v(saet) = $&half rise=1
meas tran t_mid when v(xst.x) = $&mid fall=1
meas tran t_drop when v(xst.x) = $&drop fall=1
meas tran out_mid find v(outpt) at=$&t_mid
meas tran out_drop find v(outpt) at=$&t_drop
meas tran i_int avg i(vgnd) from=$&t_sae to=$&t_drop
let t_int = t_drop - t_sae
let t_int_ps = 1e12 * t_int
let i_int_ua = 1e6 * i_int
echo "t_int_ps = $&t_int_ps"
echo "i_int_ua = $&i_int_ua"

* mid-integration state, plots op1, noise1 and noise2
delete all
alter lhx = 1e3
alter lhy = 1e3
alter lhp = 1e3
alter lhn = 1e3
alter vsae dc = $&vdd_level
alter vhx dc = $&mid
alter vho dc = $&out_mid
op
let i_mid_ua = -1e6 * i(vhx)
echo "i_mid_ua = $&i_mid_ua"
noise v(xsa.x, xsa.y) vsig dec 40 1e7 1e12

* end-of-integration state, plots op2, noise3 and noise4
setplot tran1
alter vhx dc = $&drop
alter vho dc = $&out_drop
op
let i_end_ua = -1e6 * i(vhx)
echo "i_end_ua = $&i_end_ua"
noise v(xsa.x, xsa.y) vsig dec 40 1e7 1e12

* noise method: sinc^2-weighted integral of the input-referred density
setplot noise1
let t_int = tran1.t_int
if t_int > 0
  let f = frequency
  let n = length(f)
  let x = pi * f * t_int
  let weight = (sin(x) / x) ^ 2 * (f le 10 / t_int)
  let df = f[1,n-1] - f[0,n-2]
  let power = inoise_spectrum ^ 2 * weight
  let vn_mid = sqrt(mean((power[1,n-1] + power[0,n-2]) * df / 2) * (n - 1))
  let power = noise3.inoise_spectrum ^ 2 * weight
  let vn_end = sqrt(mean((power[1,n-1] + power[0,n-2]) * df / 2) * (n - 1))
  let vn_mid_mv = 1000 * vn_mid
  let vn_end_mv = 1000 * vn_end
  let vn_mv = 1000 * ((vn_mid ge vn_end) * vn_mid + (vn_mid lt vn_end) * vn_end)
  echo "vn_mid_mv = $&vn_mid_mv"
  echo "vn_end_mv = $&vn_end_mv"
  echo "vn_mv = $&vn_mv"
else
  echo "noise: no integration time, no figure"
end
* end of noise method
.endc
.end
