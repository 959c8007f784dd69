cisar sampling switch on-resistance, settling and charge injection

* parameters
.param vdd=1.8
.param v_reset=1.1
.param v_low=0.46
.param r_pix=20k
.param c_col=2p
.param t_clk=125n
* sample window: TG on at t_on for 12 cycles, pixel edge one cycle later
.param t_on=0.5u
.param t_off={t_on + 12 * t_clk}
.param v_start=1.1
.param v_end=0.46

* supplies
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}

* bench pixel and column line
vpix pixsrc 0 pwl(0 {v_start} {t_on + t_clk} {v_start} {t_on + t_clk + 100n} {v_end})
rpix pixsrc col {r_pix}
ccol col 0 {c_col}

* TG strobe through kit inverters
vtg tg_n 0 pwl(0 {vdd} {t_on} {vdd} {t_on + 1n} 0 {t_off} 0 {t_off + 1n} {vdd})
xitg tg_n 0 0 vddb vddb tg sky130_fd_sc_hd__inv_2
xitgb tg 0 0 vddb vddb tg_b sky130_fd_sc_hd__inv_2

* switch under test and the sampled node
* C_H and the share of the DAC array seen from pix, as MIM capacitors
xtg vdd 0 col pix tg tg_b cisar_tgate
xch pix 0 sky130_fd_pr__cap_mim_m3_1 W=22.3 L=22.3 MF=1 m=1
xcs pix 0 sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1

* static copy for the on-resistance, 1 mV across it
vdc_in rin 0 {v_reset}
vdc_probe rin tgin dc -1m
xtgdc vdd 0 tgin rout vddb 0 cisar_tgate
edc_out rout 0 rin 0 1

.control
set num_threads=1
let t_end = 0.5u + 12 * 125n - 2n
let t_after = 0.5u + 12 * 125n + 200n

* on-resistance over the signal range
dc vdc_in 0.46 1.1 0.01
let r_kohm = 1e-3 / abs(i(vdc_probe)) / 1000
meas dc r_worst max r_kohm
set ron_max_kohm = "$&r_worst"

* settling of the largest signal step
save pix col pixsrc
tran 0.5n 2.2u
meas tran pix_end find v(pix) at=$&t_end
let settle_lsb = abs(pix_end - 0.46) / 0.625m
set settle_lsb = "$&settle_lsb"

* signal-dependent charge injection
alterparam v_start = 1.1
alterparam v_end = 1.1
reset
tran 0.5n 2.2u
meas tran pix_high find v(pix) at=$&t_after
let inj_high_mv = (pix_high - 1.1) * 1000
set inj_high_mv = "$&inj_high_mv"
alterparam v_start = 0.46
alterparam v_end = 0.46
reset
tran 0.5n 2.2u
meas tran pix_low find v(pix) at=$&t_after
let inj_low_mv = (pix_low - 0.46) * 1000
set inj_low_mv = "$&inj_low_mv"
let inj_lsb = abs($inj_high_mv - $inj_low_mv) / 0.625

echo "ron_max_kohm = $ron_max_kohm"
echo "settle_lsb = $settle_lsb"
echo "inj_high_mv = $inj_high_mv"
echo "inj_low_mv = $inj_low_mv"
echo "inj_lsb = $&inj_lsb"
.endc
.end
