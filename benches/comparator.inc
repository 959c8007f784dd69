* comparator bench: fed as the converter feeds it

* supplies, and the tail bias as a unit device fed from the bench reference
vvdd vdd 0 {vdd}
vvddb vddb 0 {vdd}
iiref vdd ntail 1u
xbias ntail ntail 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vvcm vcm_src 0 {v_cm}
rvcm vcm_src vcm 20k

* auto-zero until the release, then a decision at every rising edge
* Each control is made inverted at the source and passes one kit inverter.
vaz az_n 0 pwl(0 0 {t_release} 0 {t_release + 1n} {vdd})
xiaz az_n 0 0 vddb vddb az sky130_fd_sc_hd__inv_1
xiazb az 0 0 vddb vddb az_b sky130_fd_sc_hd__inv_1
vprst prst_n 0 pulse({vdd} 0 {t_release + 8n} 1n 1n {t_clk / 2 - 1n} {t_clk})
xiprst prst_n 0 0 vddb vddb prst sky130_fd_sc_hd__inv_1
vclk clk_n 0 pulse({vdd} 0 {t_release + t_clk} 1n 1n {t_clk / 2 - 1n} {t_clk})
xiclk clk_n 0 0 vddb vddb latch_clk sky130_fd_sc_hd__inv_1

* DAC side of vs
* The residue steps come from a bench source through a coupling capacitor,
* timed inside the injection window of the first and second firing cycle.
vdrv drv_src 0 pwl(0 0 {t_release + 10n} 0 {t_release + 30n} {v_first}
+ {t_release + t_clk + 10n} {v_first} {t_release + t_clk + 30n} {v_first + v_second})
rdrv drv_src drv 1k
xcc drv vs sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xcg vs 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 m=1

* device under test
xdut vdd 0 vs vr vcm az az_b prst latch_clk cmp ntail cisar_comparator

* sequencer input
xlcmp cmp 0 0 vddb vddb nc_cmp sky130_fd_sc_hd__inv_1
