cisar cell charge per firing against the output voltage

* parameters
.param vdd=1.8
.param v_pu=0.3
.param v_pd=1.8

* supplies and reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref iref 0 1u

* 8 MHz firing strobe, high from 8 ns to 70 ns, through kit inverters
vinj inj_n 0 pulse({vdd} 0 8n 1n 1n 61n 125n)
xiinj inj_n 0 0 vddb vddb inj sky130_fd_sc_hd__inv_2
vsel sel_n 0 0
xisel sel_n 0 0 vddb vddb sel sky130_fd_sc_hd__inv_1

* bias and cells, outputs held by sources
xbias vdd 0 iref ntail vbn vbp vcm vpc cisar_bias
vpu pu 0 {v_pu}
vpd pd 0 {v_pd}
xpark vdd 0 vbp vpku vpkd cisar_park

* one-cell select groups, each with its steering gates and 0.6 fF of wire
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
save i(vpu) i(vpd) vpc vdd vcm
op
let vpc0 = v(vpc)
let vdd0 = v(vdd)
set vpcs = "$&vpc0"
set vdds = "$&vdd0"
echo "vpc_v = $vpcs"
let vcm0 = v(vcm)
echo "vcm_v = $&vcm0"
set qpumax = 0
set qpumin = 1
set qpdmax = 0
set qpdmin = 1

* sweep PU from 0.27 V below vpc to 0.62 V above it, PD over 0.62 V below vdd
foreach k 0 1 2 3 4 5 6
  let vo = $vpcs - 0.27 + 0.89 * $k / 6
  let vo2 = $vdds - 0.62 * $k / 6
  alterparam v_pu = $&vo
  alterparam v_pd = $&vo2
  reset
  tran 0.1n 500n
  meas tran qu integ i(vpu) from=375n to=500n
  meas tran qd integ i(vpd) from=375n to=500n
  let qp = qu
  let qn = -qd
  echo "point $k q_pu $&qp q_pd $&qn"
  if qp > $qpumax
    set qpumax = "$&qp"
  end
  if qp < $qpumin
    set qpumin = "$&qp"
  end
  if qn > $qpdmax
    set qpdmax = "$&qn"
  end
  if qn < $qpdmin
    set qpdmin = "$&qn"
  end
  if $k = 3
    set qpumid = "$&qp"
    set qpdmid = "$&qn"
  end
end

* worst relative change over each range
let pu_flat = 100 * ($qpumax - $qpumin) / $qpumid
let pd_flat = 100 * ($qpdmax - $qpdmin) / $qpdmid
let q_pu_fc = $qpumid * 1e15
let q_pd_fc = $qpdmid * 1e15
echo "q_pu_fc = $&q_pu_fc"
echo "q_pd_fc = $&q_pd_fc"
echo "pu_flat_pct = $&pu_flat"
echo "pd_flat_pct = $&pd_flat"
.endc
.end
