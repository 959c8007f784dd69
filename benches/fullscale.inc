* DAC full-scale replica on its own supply
* A second bias, TG, DAC and comparator, idle but for 16 coarse firings, give
* the DAC full scale in the same run. The gain from pix to vs comes from a
* 640 mV pixel step with the TG on, and the 16 PUC steps are fired with pix
* and the DAC nodes floating, as in a search.
vvddr vddr 0 {vdd}
iirefr irefr 0 1u
vcolr colsrcr 0 pwl(0 {v_reset} 2u {v_reset} 2.1u {v_reset - 0.64})
rpixr colsrcr colr {r_pix}
ccolr colr 0 {c_col}

* replica controls, inverted at the source
vtgr tgr_n 0 pwl(0 0 3.5u 0 3.501u {vdd})
vazr azr_n 0 pwl(0 0 1.5u 0 1.501u {vdd})
vprer prer_n 0 pwl(0 0 1.55u 0 1.551u {vdd})
vprstr prstr_n 0 pwl(0 {vdd} 1.6u {vdd} 1.601u 0)
vidle idle_n 0 {vdd}
vbusy busy_n 0 0
vinjr injr_puc_n 0 pwl(
+ 0 {vdd}
+ 3702n {vdd} 3703n 0 3764n 0 3765n {vdd}
+ 3827n {vdd} 3828n 0 3889n 0 3890n {vdd}
+ 3952n {vdd} 3953n 0 4014n 0 4015n {vdd}
+ 4077n {vdd} 4078n 0 4139n 0 4140n {vdd}
+ 4202n {vdd} 4203n 0 4264n 0 4265n {vdd}
+ 4327n {vdd} 4328n 0 4389n 0 4390n {vdd}
+ 4452n {vdd} 4453n 0 4514n 0 4515n {vdd}
+ 4577n {vdd} 4578n 0 4639n 0 4640n {vdd}
+ 4702n {vdd} 4703n 0 4764n 0 4765n {vdd}
+ 4827n {vdd} 4828n 0 4889n 0 4890n {vdd}
+ 4952n {vdd} 4953n 0 5014n 0 5015n {vdd}
+ 5077n {vdd} 5078n 0 5139n 0 5140n {vdd}
+ 5202n {vdd} 5203n 0 5264n 0 5265n {vdd}
+ 5327n {vdd} 5328n 0 5389n 0 5390n {vdd}
+ 5452n {vdd} 5453n 0 5514n 0 5515n {vdd}
+ 5577n {vdd} 5578n 0 5639n 0 5640n {vdd})
xitgr tgr_n 0 0 vddb vddb tgr sky130_fd_sc_hd__inv_2
xitgrb tgr 0 0 vddb vddb tgr_b sky130_fd_sc_hd__inv_2
xiazr azr_n 0 0 vddb vddb azr sky130_fd_sc_hd__inv_2
xiazrb azr 0 0 vddb vddb azr_b sky130_fd_sc_hd__inv_2
xiprer prer_n 0 0 vddb vddb prer sky130_fd_sc_hd__inv_2
xiprerb prer 0 0 vddb vddb prer_b sky130_fd_sc_hd__inv_2
xiprstr prstr_n 0 0 vddb vddb prstr sky130_fd_sc_hd__inv_1
xiidle idle_n 0 0 vddb vddb lo sky130_fd_sc_hd__inv_1
xibusy busy_n 0 0 vddb vddb hi sky130_fd_sc_hd__inv_1
xiinjr injr_puc_n 0 0 vddb vddb injr_puc sky130_fd_sc_hd__inv_2

* replica blocks
xbiasr vddr 0 irefr ntailr vbnr vbpr vcmr vpcr cisar_bias
xtgr vddr 0 colr pixr tgr tgr_b cisar_tgate
xdacr vddr 0 vsr pixr injr_puc lo lo
+ hi hi hi hi lo lo lo lo lo lo lo lo
+ prer prer_b prer prer_b
+ cpuc0 cpuc1 cpuc2 cpuc3 cpuc4 cpuc5 cpuc6
+ cpuf0 cpuf1 cpuf2 cpuf3 cpuf4 cpuf5 cpuf6
+ cpdf0 cpdf1 cpdf2 cpdf3 cpdf4 cpdf5 cpdf6
+ vbnr vbpr vpcr vcmr cisar_dac
xcmpr vddr 0 vsr vrr vcmr azr azr_b prstr lo cmpr ntailr cisar_comparator
