cisar cell charge after an idle period and after the firing

* parameters
.param vdd=1.8
.param v_pu=0.6
.param v_pd=1.5

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* ten firings at 8 MHz from 1 us, 5 us idle, then one more at 7.25 us
vinj inj_n 0 pwl(0 {vdd}
+ 1.008u {vdd} 1.009u 0 1.070u 0 1.071u {vdd}
+ 1.133u {vdd} 1.134u 0 1.195u 0 1.196u {vdd}
+ 1.258u {vdd} 1.259u 0 1.320u 0 1.321u {vdd}
+ 1.383u {vdd} 1.384u 0 1.445u 0 1.446u {vdd}
+ 1.508u {vdd} 1.509u 0 1.570u 0 1.571u {vdd}
+ 1.633u {vdd} 1.634u 0 1.695u 0 1.696u {vdd}
+ 1.758u {vdd} 1.759u 0 1.820u 0 1.821u {vdd}
+ 1.883u {vdd} 1.884u 0 1.945u 0 1.946u {vdd}
+ 2.008u {vdd} 2.009u 0 2.070u 0 2.071u {vdd}
+ 2.133u {vdd} 2.134u 0 2.195u 0 2.196u {vdd}
+ 7.258u {vdd} 7.259u 0 7.320u 0 7.321u {vdd})
xiinj inj_n 0 0 vddb vddb inj sky130_fd_sc_hd__inv_4
vsel sel_n 0 0
xisel sel_n 0 0 vddb vddb sel sky130_fd_sc_hd__inv_1

* bias and one full set of each kind on shared lines, outputs held by sources
* vibp carries the supply current of the bias and the park alone
vibp vdd vddbp 0
xbias vddbp 0 iref ntail vbn vbp vcm vpc cisar_bias
xpark vddbp 0 vbp vpku vpkd cisar_park
vpu pu 0 {v_pu}
vpd pd 0 {v_pd}
* select groups of 1, 1, 2 and 4 cells as in the DAC, steering gates scaled by m, 0.6 fF of wire per cell
xsu0 vdd 0 inj sel rstu0 rstu0_b gtu0 gdu0 cisar_steer_up
cwrstu0 rstu0 0 0.6f
cwrstu0_b rstu0_b 0 0.6f
cwgtu0 gtu0 0 0.6f
cwgdu0 gdu0 0 0.6f
xup0 vdd 0 pu 0 rstu0 rstu0_b gtu0 gdu0 vbp vpku cisar_cell_up
xsu1 vdd 0 inj sel rstu1 rstu1_b gtu1 gdu1 cisar_steer_up
cwrstu1 rstu1 0 0.6f
cwrstu1_b rstu1_b 0 0.6f
cwgtu1 gtu1 0 0.6f
cwgdu1 gdu1 0 0.6f
xup1 vdd 0 pu 0 rstu1 rstu1_b gtu1 gdu1 vbp vpku cisar_cell_up
xsu2 vdd 0 inj sel rstu2 rstu2_b gtu2 gdu2 cisar_steer_up m=2
cwrstu2 rstu2 0 1.2f
cwrstu2_b rstu2_b 0 1.2f
cwgtu2 gtu2 0 1.2f
cwgdu2 gdu2 0 1.2f
xup2 vdd 0 pu 0 rstu2 rstu2_b gtu2 gdu2 vbp vpku cisar_cell_up
xup3 vdd 0 pu 0 rstu2 rstu2_b gtu2 gdu2 vbp vpku cisar_cell_up
xsu3 vdd 0 inj sel rstu3 rstu3_b gtu3 gdu3 cisar_steer_up m=4
cwrstu3 rstu3 0 2.4f
cwrstu3_b rstu3_b 0 2.4f
cwgtu3 gtu3 0 2.4f
cwgdu3 gdu3 0 2.4f
xup4 vdd 0 pu 0 rstu3 rstu3_b gtu3 gdu3 vbp vpku cisar_cell_up
xup5 vdd 0 pu 0 rstu3 rstu3_b gtu3 gdu3 vbp vpku cisar_cell_up
xup6 vdd 0 pu 0 rstu3 rstu3_b gtu3 gdu3 vbp vpku cisar_cell_up
xup7 vdd 0 pu 0 rstu3 rstu3_b gtu3 gdu3 vbp vpku cisar_cell_up
xsd0 vdd 0 inj sel rstd0 gtd0 gdd0 cisar_steer_dn
cwrstd0 rstd0 0 0.6f
cwgtd0 gtd0 0 0.6f
cwgdd0 gdd0 0 0.6f
xdn0 vdd 0 pd vdd rstd0 gtd0 gdd0 vbn vpkd cisar_cell_dn
xsd1 vdd 0 inj sel rstd1 gtd1 gdd1 cisar_steer_dn
cwrstd1 rstd1 0 0.6f
cwgtd1 gtd1 0 0.6f
cwgdd1 gdd1 0 0.6f
xdn1 vdd 0 pd vdd rstd1 gtd1 gdd1 vbn vpkd cisar_cell_dn
xsd2 vdd 0 inj sel rstd2 gtd2 gdd2 cisar_steer_dn m=2
cwrstd2 rstd2 0 1.2f
cwgtd2 gtd2 0 1.2f
cwgdd2 gdd2 0 1.2f
xdn2 vdd 0 pd vdd rstd2 gtd2 gdd2 vbn vpkd cisar_cell_dn
xdn3 vdd 0 pd vdd rstd2 gtd2 gdd2 vbn vpkd cisar_cell_dn
xsd3 vdd 0 inj sel rstd3 gtd3 gdd3 cisar_steer_dn m=4
cwrstd3 rstd3 0 2.4f
cwgtd3 gtd3 0 2.4f
cwgdd3 gdd3 0 2.4f
xdn4 vdd 0 pd vdd rstd3 gtd3 gdd3 vbn vpkd cisar_cell_dn
xdn5 vdd 0 pd vdd rstd3 gtd3 gdd3 vbn vpkd cisar_cell_dn
xdn6 vdd 0 pd vdd rstd3 gtd3 gdd3 vbn vpkd cisar_cell_dn
xdn7 vdd 0 pd vdd rstd3 gtd3 gdd3 vbn vpkd cisar_cell_dn

.control
set num_threads=1
save i(vpu) i(vpd) i(vibp)
tran 0.2n 7.5u

* tenth firing of the run, and the first after the idle period
meas tran q10u integ i(vpu) from=2.133u to=2.258u
meas tran qfu integ i(vpu) from=7.258u to=7.383u
meas tran q10d integ i(vpd) from=2.133u to=2.258u
meas tran qfd integ i(vpd) from=7.258u to=7.383u

* charge after 60 ns past the falling strobe, until the next firing
meas tran qearlyu integ i(vpu) from=2.133u to=2.256u
meas tran qallu integ i(vpu) from=2.133u to=7.25u
meas tran qearlyd integ i(vpd) from=2.133u to=2.256u
meas tran qalld integ i(vpd) from=2.133u to=7.25u

* junction leakage into the held outputs before the first firing, over the same length
meas tran qleaku integ i(vpu) from=0.2u to=1u
meas tran qleakd integ i(vpd) from=0.2u to=1u
let leaku = qleaku * (7.25 - 2.256) / 0.8
let leakd = qleakd * (7.25 - 2.256) / 0.8

let first_pu_pct = abs(100 * (qfu / q10u - 1))
let first_pd_pct = abs(100 * (qfd / q10d - 1))
let late_pu_pct = abs(100 * (qallu - qearlyu - leaku) / q10u)
let late_pd_pct = abs(100 * (qalld - qearlyd - leakd) / q10d)
let leak_pu_pct = 100 * leaku / q10u
let leak_pd_pct = 100 * leakd / q10d
* supply current of the bias and the park over the run and the idle period
meas tran ibp avg i(vibp) from=1u to=7.5u
let i_bias_park_ua = 1e6 * ibp
let q_set_pu_fc = 1e15 * q10u
let q_set_pd_fc = -1e15 * q10d
echo "q_set_pu_fc = $&q_set_pu_fc"
echo "q_set_pd_fc = $&q_set_pd_fc"
echo "first_pu_pct = $&first_pu_pct"
echo "first_pd_pct = $&first_pd_pct"
echo "late_pu_pct = $&late_pu_pct"
echo "late_pd_pct = $&late_pd_pct"
echo "leak_pu_pct = $&leak_pu_pct"
echo "leak_pd_pct = $&leak_pd_pct"
echo "i_bias_park_ua = $&i_bias_park_ua"
.endc
.end
