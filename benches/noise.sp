cisar input-referred noise: comparator, sampling and cell charge

* include
.include ../spice/cisar_comparator.spice
.include ../spice/cisar_dac.spice

* parameters
.param vdd=1.8
.param v_reset=1.1
.param r_pix=20k
.param c_col=2p

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias

* static controls from kit inverters: every strobe low, trim at mid code
vlow_n low_n 0 {vdd}
xilow low_n 0 0 vddb vddb low sky130_fd_sc_hd__inv_2
vhigh_n high_n 0 0
xihigh high_n 0 0 vddb vddb high sky130_fd_sc_hd__inv_2

* bench pixel behind the open sampling switch
vpixel pixsrc 0 {v_reset}
rpix pixsrc col {r_pix}
ccol col 0 {c_col}
xtg vdd 0 col pix low high cisar_tgate

* DAC idle, vs floating on it as during a search
xdac vdd 0 vs pix low low low
+ low low low low low low low low low low low low
+ low high low high
+ low low low low low low high
+ low low low low low low high
+ low low low low low low high
+ vbn vbp vpc vcm cisar_dac

* comparator in its decision state, its input driven on the vr side
vvr vr 0 dc 0.85 ac 0
xdut vdd 0 vs vr vcm low high low low cmp ntail cisar_comparator
xlcmp cmp 0 0 vddb vddb nc_cmp sky130_fd_sc_hd__inv_1

* probe current into pix for its capacitance and the gain to vs
ipix 0 pix dc 0 ac 0

* temperature in kelvin
btemp kelvin 0 v = temper + 273.15
rtemp kelvin 0 1meg

.control
set num_threads=1
let k_boltzmann = 1.380649e-23
* closing decision: released from prst 70 ns into its first cycle, decided 4 cycles on
let t_win = 4 * 125n - 70n

* balance the preamp: pout at pref with vs where the DAC holds it
op
let vs_level = v(vs)
let high_start = vs_level + 0.02
let low_start = vs_level - 0.02
set low = "$&low_start"
set high = "$&high_start"
repeat 24
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vvr dc = $middle
  op
  let unbalance = v(xdut.pout) - v(xdut.pref)
  if unbalance gt 0
    set high = $middle
  else
    set low = $middle
  end
end
op
let kelvin = v(kelvin)
set kelvin = "$&kelvin"
let offset_mv = (v(vr) - v(vs)) * 1000
set offset_mv = "$&offset_mv"

* output pole in the decision state
alter vvr acmag = 1
ac dec 50 1k 1g
let gain = v(xdut.pout, xdut.pref) / v(vr)
let gain_db = db(gain)
meas ac a0_db find gain_db at=1k
let a3 = a0_db - 3
meas ac f_pole when gain_db=a3
let tau = 1 / (2 * pi * f_pole)
set tau = "$&tau"
set a0_db = "$&a0_db"

* preamp noise over the window of the closing decision
noise v(xdut.pout, xdut.pref) vvr dec 50 1k 1g
setplot previous
let f = frequency
let density_10k = inoise_spectrum[50] * 1e9
let density_1meg = inoise_spectrum[150] * 1e9
set density_10k = "$&density_10k"
set density_1meg = "$&density_1meg"
let density = inoise_spectrum^2
let decay = exp(-t_win / $tau)
let window = (1 - 2 * decay * cos(2 * pi * f * t_win) + decay^2) / ((1 + (2 * pi * f * $tau)^2) * (1 - decay)^2)
let band = f * ln(10) / 50
let variance = mean(density * window * band) * length(f)
let vn_vs = sqrt(variance)
set vn_vs = "$&vn_vs"

* pix capacitance and gain to vs, vs floating
alter vvr acmag = 0
alter ipix acmag = 1
ac lin 1 1meg 1meg
let c_pix = 1 / (2 * pi * 1meg * abs(v(pix)))
let gain_pix_vs = abs(v(vs) / v(pix))
set c_pix = "$&c_pix"
set gain_pix_vs = "$&gain_pix_vs"

* input-referred totals
let kt = k_boltzmann * $kelvin
let vn_ktc = sqrt(2 * kt / $c_pix)
let vn_cmp = sqrt(2) * $vn_vs / $gain_pix_vs
* Cell reset noise, an estimate: kT/C of an 8 fF integrating capacitor against its
* 0.3 V swing, for the cells that reach vs in a full-scale conversion (16 coarse
* firings of 8 cells at 8 LSB each, about 150 fine cells at 1 LSB).
let sigma_q = sqrt(kt * 8f)
let q_cell = 8f * 0.3
let vn_cell = 0.625m * sqrt(128 * 64 + 150) * sigma_q / q_cell
let vn_in = sqrt(vn_ktc^2 + vn_cmp^2 + vn_cell^2)

let vn_in_uv = vn_in * 1e6
let vn_ktc_uv = vn_ktc * 1e6
let vn_cmp_uv = vn_cmp * 1e6
let vn_vs_uv = $vn_vs * 1e6
let vn_cell_estimate_uv = vn_cell * 1e6
let c_pix_pf = $c_pix * 1e12
let tau_ns = $tau * 1e9
echo "The cell term is an estimate from the reset noise of C_icap, not a simulation."
echo "preamp_a0_db = $a0_db"
echo "tau_ns = $&tau_ns"
echo "balance_offset_mv = $offset_mv"
echo "c_pix_pf = $&c_pix_pf"
echo "gain_pix_vs = $gain_pix_vs"
echo "density_10k_nv = $density_10k"
echo "density_1meg_nv = $density_1meg"
echo "vn_vs_uv = $&vn_vs_uv"
echo "vn_cmp_uv = $&vn_cmp_uv"
echo "vn_ktc_uv = $&vn_ktc_uv"
echo "vn_cell_estimate_uv = $&vn_cell_estimate_uv"
echo "vn_in_uv = $&vn_in_uv"
.endc
.end
