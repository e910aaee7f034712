noise: sense amplifier input-referred noise at the decision
* ==============================================================================
* noise.sp : sense amplifier input-referred noise estimate
* ==============================================================================
* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* A transient at the same corner gives the integration time T, from SAE at
* 50 % until X has fallen 0.4 V (one latch threshold), and the mean current
* the amplifier draws over T (i_int_ua). For the .noise the amplifier is held
* in a DC state like the start of integration: SAE resting between the rails
* where the reset devices hold X and Y 0.2 V below VDD, with the tail and the
* input pair on. The input-referred density there, averaged from 0.1 to 1 GHz,
* is taken through the noise bandwidth of an integrate-and-dump, 1 / (2 T).
* The pair carries less current in this state than in the real integration
* (i_bias_ua against i_int_ua), and the reset devices conduct and add their
* noise, so the estimate is pessimistic. Latch noise after T is left out.
*   vn_mv = 1000 sqrt(mean density^2 / (2 T))

* supplies
VSUP VDDS 0 dc {vdd}
RSUP VDDS VDD 1
VGND VSS 0 0

* inputs at the precharge level, step source on INP
VCM  CM   0 dc {vdd}
RCM  CM   INM 1
VSIG INP  INM dc 0 ac 1
VREF INN  INM dc 0

* SAE through a series resistor, so it can rest between the rails
VSAE SAEI 0 dc 0 pwl(0 0 1n 0 1.1n {vdd})
RSAE SAEI SAE 100

* amplifier, code 0, with its latch as load
XSA  INP INN SAE OUTP OUTN VSS VSS VSS VSS VSS VSS VSS VDD VSS awahold_sa
XOL  OUTP OUTN Q VDD VSS awahold_outlatch
XCWQ Q VSS cparasitic c=10f    $ Q wire

.csparam vdd_level = {vdd}

.control
* integration time
tran 5p 3n
let half = vdd_level / 2
let drop = vdd_level - 0.4
meas tran t_sae when v(sae) = $&half rise=1
meas tran t_drop when v(xsa.x) = $&drop fall=1
let t_int = t_drop - t_sae

meas tran i_int avg i(vgnd) from=$&t_sae to=$&t_drop

* DC bias: X and Y 0.2 V below VDD
dc vsae 0 $&vdd_level 0.002
let target = vdd_level - 0.2
meas dc sae_bias when v(xsa.x) = $&target fall=1
alter vsae dc = $&sae_bias
op
let i_bias_ua = 1e6 * i(vgnd)
let i_int_ua = 1e6 * tran1.i_int
echo "i_bias_ua = $&i_bias_ua"
echo "i_int_ua = $&i_int_ua"

* input-referred density
noise v(xsa.x, xsa.y) vsig dec 20 1e7 1e10
setplot noise1
let band = (frequency ge 1e8) * (frequency le 1e9)
let density = mean(band * inoise_spectrum * inoise_spectrum) / mean(band)
let vn_v = sqrt(density / (2 * tran1.t_int))
let vn_mv = 1000 * vn_v
let t_int_ps = 1e12 * tran1.t_int
echo "t_int_ps = $&t_int_ps"
echo "vn_mv = $&vn_mv"
.endc
.end
