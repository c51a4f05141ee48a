output noise of the feedback path at 8 v
.param vdd=1.8 vddio=3.3
.include ../cells/sprig_divider.spice
.include ../cells/sprig_buffer.spice
.include ../cells/sprig_bias.spice

* supplies
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}

* output held at 8 V through 1 kohm, the noise input
vhold vsrc 0 dc 8 ac 1
rsrc vsrc vout 1k

* code 8
vtrim0 trim0 0 dc 0
vtrim1 trim1 0 dc 0
vtrim2 trim2 0 dc 0
vtrim3 trim3 0 dc {vdd}

xdiv vout vdd 0 trim0 trim1 trim2 trim3 vtap sprig_divider
xbias vdd vddio 0 vdd ok vcm vlimh vliml iota ibbuf sprig_bias
xmota iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xbuf vddio 0 vtap vfb ibbuf sprig_buffer
cfb vfb 0 200f

.control
* the whole circuit's KLU option breaks .noise, so this deck runs under the sparse solver
option sparse
noise v(vfb) vhold dec 20 1k 100meg 1
setplot noise2
let vfb_uv = onoise_total * 1e6
let vout_mv = 10 * onoise_total * 1e3
echo "vfb_noise_uv = $&vfb_uv"
echo "vout_noise_mv = $&vout_mv"
setplot noise1
* densities at 10 kHz, 100 kHz, 1 MHz and 10 MHz, 20 points a decade from 1 kHz
let density_10k_nv = onoise_spectrum[20] * 1e9
let density_100k_nv = onoise_spectrum[40] * 1e9
let density_1meg_nv = onoise_spectrum[60] * 1e9
let density_10meg_nv = onoise_spectrum[80] * 1e9
echo "vfb_density_10k_nv = $&density_10k_nv"
echo "vfb_density_100k_nv = $&density_100k_nv"
echo "vfb_density_1meg_nv = $&density_1meg_nv"
echo "vfb_density_10meg_nv = $&density_10meg_nv"
.endc
.end
