cisar cell charge per firing at -40, 27 and 125 C

* parameters
.param vdd=1.8
.param v_pu=0.5
.param v_pd={vdd - 0.31}

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* 8 MHz firing strobe, high from 8 ns to 70 ns, through kit inverters
vinj inj_n 0 pulse({vdd} 0 8n 1n 1n 61n 125n)
xiinj inj_n 0 0 vddb vddb inj sky130_fd_sc_hd__inv_2
vsel sel_n 0 0
xisel sel_n 0 0 vddb vddb sel sky130_fd_sc_hd__inv_1

* bias, park and cells, outputs held by sources at mid-range
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias
xpark vdd 0 vbp vpku vpkd cisar_park
vpu pu 0 {v_pu}
vpd pd 0 {v_pd}

* one-cell select groups with 0.6 fF of wire
xsu vdd 0 inj sel rstu rstu_b gtu gdu cisar_steer_up
cwrstu rstu 0 0.6f
cwrstu_b rstu_b 0 0.6f
cwgtu gtu 0 0.6f
cwgdu gdu 0 0.6f
xup vdd 0 pu 0 rstu rstu_b gtu gdu vbp vpku cisar_cell_up
xsd vdd 0 inj sel rstd gtd gdd cisar_steer_dn
cwrstd rstd 0 0.6f
cwgtd gtd 0 0.6f
cwgdd gdd 0 0.6f
xdn vdd 0 pd vdd rstd gtd gdd vbn vpkd cisar_cell_dn

.control
set num_threads=1
save i(vpu) i(vpd)

* third firing at each temperature
foreach t 27 -40 125
  option temp=$t
  tran 0.1n 500n
  meas tran qu integ i(vpu) from=375n to=500n
  meas tran qd integ i(vpd) from=375n to=500n
  let qp = 1e15 * qu
  let qn = -1e15 * qd
  echo "temp $t q_pu_fc $&qp q_pd_fc $&qn"
  if $t = 27
    set qpu27 = "$&qp"
    set qpd27 = "$&qn"
  else
    let pu_change = 100 * (qp / $qpu27 - 1)
    let pd_change = 100 * (qn / $qpd27 - 1)
    if $t = -40
      set pu_cold = "$&pu_change"
      set pd_cold = "$&pd_change"
    else
      set pu_hot = "$&pu_change"
      set pd_hot = "$&pd_change"
    end
  end
end

* change from 27 C
let q_pu_27_fc = $qpu27
let q_pd_27_fc = $qpd27
let pu_cold_pct = $pu_cold
let pu_hot_pct = $pu_hot
let pd_cold_pct = $pd_cold
let pd_hot_pct = $pd_hot
let pu_temp = (abs(pu_cold_pct) + abs(pu_hot_pct) + abs(abs(pu_cold_pct) - abs(pu_hot_pct))) / 2
let pd_temp = (abs(pd_cold_pct) + abs(pd_hot_pct) + abs(abs(pd_cold_pct) - abs(pd_hot_pct))) / 2
echo "q_pu_27_fc = $&q_pu_27_fc"
echo "q_pd_27_fc = $&q_pd_27_fc"
echo "pu_cold_pct = $&pu_cold_pct"
echo "pu_hot_pct = $&pu_hot_pct"
echo "pd_cold_pct = $&pd_cold_pct"
echo "pd_hot_pct = $&pd_hot_pct"
echo "pu_temp_pct = $&pu_temp"
echo "pd_temp_pct = $&pd_temp"
.endc
.end
