cisar preamp stability in the auto-zero loop

* parameters
.param vdd=1.8
.param v_cm=0.85
* effective capacitance of vs seen from the comparator
.param c_vs_w=16.6

* supplies, and the tail bias as a unit device fed from the bench reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref vdd ntail 1u
xbias ntail ntail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvcm vcm_src 0 {v_cm}
rvcm vcm_src vcm 100k
cvcm vcm 0 1p

* controls through kit inverters: auto-zero on, reset and latch idle
vaz az_n 0 0
xiaz az_n 0 0 vddb vddb az sky130_fd_sc_hd__inv_1
xiazb az 0 0 vddb vddb az_b sky130_fd_sc_hd__inv_1
vprst prst_n 0 {vdd}
xiprst prst_n 0 0 vddb vddb prst sky130_fd_sc_hd__inv_1
vclk clk_n 0 {vdd}
xiclk clk_n 0 0 vddb vddb latch_clk sky130_fd_sc_hd__inv_1

* comparator netlist repeated with its loop opened at the preamp input
* The injection source drives only the gate of the input device, so the loop
* gain reads directly as v(vs) over v(inn).
xpre vdd 0 vr inn pout ntail pref cisar_preamp
vinj inn vs dc 0 ac 1
xlat vdd 0 pref pout clk_b cmp cisar_latch
xclk prst latch_clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__nand2b_1
ckick clk_b pout 0.2f
xaz vdd 0 pout vs az az_b vcm cisar_tswitch
xvr vdd 0 pref vr az az_b vcm cisar_tswitch
xcr vr 0 sky130_fd_pr__cap_mim_m3_1 W=16.6 L=16.6 MF=1 m=1
xinvr prst 0 0 vdd vdd prst_b sky130_fd_sc_hd__inv_1
xrst vdd 0 pref pout prst prst_b cisar_tgate
xcout pout 0 sky130_fd_pr__cap_mim_m3_1 W=3.9 L=3.9 MF=1 m=1
xlcmp cmp 0 0 vddb vddb nc_cmp sky130_fd_sc_hd__inv_1

* DAC side of vs
xcvs vs 0 sky130_fd_pr__cap_mim_m3_1 W={c_vs_w} L={c_vs_w} MF=1 m=1

.control
set num_threads=1
save vs inn pout pref xpre.tail
op
print v(vs) v(pout) v(pref) v(xpre.tail)
ac dec 50 1k 1g
let loop = -v(vs) / v(inn)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac a0_db find loop_db at=1k
meas ac f_unity when loop_db=0
meas ac ph_unity find loop_ph when loop_db=0
let pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity / 1e6
echo "a0_db = $&a0_db"
echo "f_unity_mhz = $&f_unity_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
